# ============================================================================
# dco_logic.sdc : clocks, ports and crossings of the DCO logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# ckv is DCO/8, whose highest carrier (channel 0, modulation 0, low MIM) gives
# 331 MHz, so the logic is timed at 340 MHz.

set ckv_period 2.941
set ref_period 38.462

create_clock -name ckv -period $ckv_period [get_ports ckv]
create_clock -name ref -period $ref_period [get_ports refclk]
set_clock_uncertainty 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# The TSPC divider's last inverter (2 um n, 4 um p) lies between inv_2 and
# inv_4, so the weaker is taken for ckv. Gate loads are the kit's Cgg with the
# gate high at tt: a coarse line drives a 4.5 um switch and three small gates,
# a fine line one inverter, and channel bit k drives 2^k units of a 7 um switch
# and the unit's bias inverter. Every line adds an estimated 100 um of met2.

set ckv_driver   sky130_fd_sc_hd__inv_2
set port_driver  sky130_fd_sc_hd__buf_2
set wire_load    0.014
set coarse_gate  0.0057
set fine_gate    0.0009
set channel_unit 0.0070
set channel_bias 0.0013
set status_load  0.010

set asynchronous [get_ports {rst_n en cal_start ch_user[*]}]
set status       [get_ports {cal_done cal_error scale_low[*] scale_mid[*] scale_high[*]}]

set_driving_cell -lib_cell $ckv_driver  -pin Y [get_ports ckv]
set_driving_cell -lib_cell $port_driver -pin X [get_ports {refclk mod[*]}]
set_driving_cell -lib_cell $port_driver -pin X $asynchronous
set_load [expr {$coarse_gate + $wire_load}] [get_ports {ct[*]}]
set_load [expr {$fine_gate + $wire_load}]   [get_ports {ft[*]}]
for {set bit 0} {$bit < 6} {incr bit} {
  set_load [expr {(1 << $bit) * $channel_unit + $channel_bias + $wire_load}] [get_ports "ch\[$bit\]"]
}
set_load $status_load $status

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# The neighbours' clocks are taken as balanced with this block's, so each
# budget counts from the mean clock arrival at the registers once the tree is
# built (from the clock port before).

source /opt/signoff/sdc.tcl
set on_ckv [at_mean_arrival ckv]
set on_ref [at_mean_arrival ref]

# mod comes from registers on ckv outside, a third of a period after the edge
# at the latest. The banks capture nothing, so the thermometer lines need only
# settle within the period, less the 0.5 ns that the coarse plates take.
set_input_delay  {*}$on_ckv -max [expr {$ckv_period / 3}] [get_ports {mod[*]}]
set_input_delay  {*}$on_ckv -min 0.0                      [get_ports {mod[*]}]
set_output_delay {*}$on_ckv -max 0.5 [get_ports {ct[*] ft[*]}]
set_output_delay {*}$on_ckv -min 0.0 [get_ports {ct[*] ft[*]}]

# The status words are read by logic on the reference outside, which is left
# half a period. ch goes to the channel bank, which captures nothing.
set_output_delay {*}$on_ref -max [expr {$ref_period / 2}] $status
set_output_delay {*}$on_ref -min 0.0                      $status
set_output_delay {*}$on_ref -max 0.0 [get_ports {ch[*]}]
set_output_delay {*}$on_ref -min 0.0 [get_ports {ch[*]}]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# rst_n, en, cal_start and ch_user change at any time and are synchronised
# inside (ch_user also passes straight to ch). Each path from them is held to
# one ckv period of logic and wire, with no hold check, because a first stage
# that samples one edge late only delays the input by a period.

set_input_delay 0.0 -clock ref [get_ports {rst_n en cal_start}]
set_input_delay 0.0 -clock ckv [get_ports {ch_user[*]}]
set_max_delay $ckv_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Every path between ckv and ref ends on a synchroniser's first stage, on a
# register that a synchronised toggle enables two or more periods later, on
# the reference's copy of the window count, which is read only once the
# synchronised gate shows the counter stopped, or on the mapper's first two
# stages, which read the threshold set as it stands. The data path is held to
# one ckv period, so a bundle always lands before its toggle is seen. Hold is
# not checked, because a bundle or set is held stable from well before its
# toggle until the toggle comes back, and the count from the gate's close
# until it opens again.

set_max_delay $ckv_period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks ckv]
set_max_delay $ckv_period -ignore_clock_latency -from [get_clocks ckv] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks ckv]
set_false_path -hold -from [get_clocks ckv] -to [get_clocks ref]

# The threshold set reaches the mapper's first two stages within two ckv
# periods: the mapper marks every sample that the first two ckv edges after a
# change can spoil, once the set's toggle, held to one period above, has
# crossed, and keeps its last output in their place (mod_mapper.sv).
set_max_delay [expr {2 * $ckv_period}] -ignore_clock_latency \
  -from [get_cells {calibration.set_offset*}] -to [get_clocks ckv]
