# ============================================================================
# post_cts.tcl : port budgets on the built tree, then timing repair
# ============================================================================

# The SDC is read again now that the tree exists, so that the port delays
# count from the registers' mean clock arrival. The flow has dropped SDC_FILE
# by this step, so the path comes under a name of its own.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

# The platform lets repair swap a gate only for one of the same footprint,
# which rules out another drive strength; an a31oi_1 then drove 24 fF with a
# 1.25 ns edge at the slow corner. Here any size may be taken, and detailed
# placement legalises the rows after.
unset -nocomplain ::env(MATCH_CELL_FOOTPRINT)
repair_timing_helper
detailed_placement
check_placement -verbose
