# ============================================================================
# config.mk : stock OpenROAD flow settings for the DCO logic
# ============================================================================

PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RCX     := $(PDK_ROOT)/sky130A/libs.tech/openlane

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = dco_logic
export DESIGN_NICKNAME    = dco_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(addprefix $(PROJECT)/rtl/,cal_fsm.sv mod_mapper.sv dco_logic.sv)
export SDC_FILE           = $(PROJECT)/flow/dco_logic.sdc
export LOGIC_SDC          = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# Adders are left to ABC, which mapped the threshold engine's adds about 2 ns
# faster at the slow corner than the platform's full-adder cells.
export ADDER_MAP_FILE =

# Synthesis maps against the slow library (flow/run.sh passes it as
# LIB_FILES), where the timing is tight. Against the typical one, ABC chose
# ripple carries and chains of maj3 cells, which took about 1 ns each at the
# slow corner. The flow's ABC script has no delay target, so the period
# itself does not steer it.

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Both libraries bound the design's corners (1.71 to 1.89 V, -20 to 85 C).
# The cold slow one is taken, because at 1.60 V it timed the mapper about 20%
# slower than ss_100C_1v60.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_RCX_RULES    = $(RCX)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES    = $(RCX)/rules.openrcx.sky130A.min.calibre
export HOLD_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# With a 1 um margin, met3 pins on the die edge came within spacing of the
# power grid's via stacks, which detailed routing cannot clear.
# Placement at 0.65 density keeps the mapper's stages closer together: at
# 0.55 the same logic missed by 0.29 ns at the slow corner through wires of
# 30 to 40 fF between its stages, and at 0.65 it met.
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.65

# A site of padding each side keeps neighbouring cells' pins apart.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# These gates drew one to six violations each in the first detailed routing
# pass, against 0.3 for the other cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__a222oi_1 sky130_fd_sc_hd__a221oi_1 \
  sky130_fd_sc_hd__a221o_1 sky130_fd_sc_hd__a22oi_1 sky130_fd_sc_hd__o221ai_1 \
  sky130_fd_sc_hd__o311ai_0

# Mapped against the typical library, ABC chained three maj3 cells through
# each 4-bit comparison of the mapper's first stage. At the slow corner each
# took 0.93 to 1.05 ns, against 0.3 to 0.5 ns for the and-or gates that take
# their place.
export DONT_USE_CELLS += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT)/flow/post_cts.tcl

# Repair aims 0.1 ns past zero, which routing then takes up in part.
export SETUP_SLACK_MARGIN     = 0.1

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# The router reuses the access points found before global routing, which the
# global router keeps up to date, instead of computing them a second time.
# Antennas are repaired with a margin after global routing, and again after
# detailed routing only if one is left.
export FASTROUTE_TCL                = $(PROJECT)/flow/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL        = $(PROJECT)/flow/post_grt.tcl
export DETAILED_ROUTE_ARGS          = -no_pin_access -droute_end_iter 16 -verbose 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(PROJECT)/flow/post_drt.tcl
