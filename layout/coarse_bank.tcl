# ============================================================================
# coarse_bank.tcl : coarse bank drawn from the kit's device generators
# ============================================================================

# Coordinates are in um, with y = 0 on the line between the two unit rows.
# The upper half is drawn in the cells below and the lower half is the same
# cells turned upside down, so every unit has the same wiring.

snap internal

set pitch      11.8
set grid       10
set mim_x      2.72
set mim_y      7.7
set ring_y     12.3
set unit_top   9.87
set plate_x    1.2
set head_x     3.735
set tie_x      1.7
set head_y     15.2
set ct_down_y  14.58
set inv_y      51.5
set level_rail 50.635
set field_top  52.7
set track_y    53.3
set track_step 0.7
set bus_y      9.75
set bus_half   0.8
set strap_x    [expr {$mim_x + 0.73}]
set out        build/gds/coarse_bank.gds

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc span {layer xa ya xb yb} {
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# via2 on a narrow m2 wire, landing long instead of wide
proc via2_inline {x y} {
    rect metal2 [expr {$x - 0.14}]  [expr {$y - 0.185}] [expr {$x + 0.14}]  [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

# two cuts on the plate's path, which carries the unit's RF current
proc via1_pair {x y} {
    rect metal1 [expr {$x - 0.33}] [expr {$y - 0.16}] [expr {$x + 0.33}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.33}] [expr {$y - 0.16}] [expr {$x + 0.33}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.3}]  [expr {$y - 0.13}] [expr {$x + 0.3}]  [expr {$y + 0.13}]
}

proc via2_pair {x y} {
    rect metal2 [expr {$x - 0.14}]  [expr {$y - 0.385}] [expr {$x + 0.14}]  [expr {$y + 0.385}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.365}] [expr {$x + 0.165}] [expr {$y + 0.365}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.34}]  [expr {$x + 0.14}]  [expr {$y + 0.34}]
}

# m1 to m3 in one place
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc place_turned {cell name x y orient} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Every device has its own guard ring as body tap. The two bias resistors of
# a unit are one array of ten 30 um segments, joined in series in metal. All
# devices are generated before the first load, because a generator run after
# it came out without its guard ring.

set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2.96 l 2.96]
set level_mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 16 l 16]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4.5 l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1 viagb 100]
set pull_down [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1]
set inverter_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1 viagt 100]
set inverter_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1 viagb 100]
set bias_array [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 30 nx 10 guard 1 viagt 100]
set divider_top [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 9 nx 1 guard 1 viagt 100]
set divider_bot [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 11 nx 1 guard 1 viagt 100]

# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------
# The switch stands on the unit's axis with the plate pull-downs at its
# sides, and the MIM pair sits above them with the bottom plates' contacts
# facing the axis. Side -1 is tankp's, side +1 tankn's, drawn as mirror
# images. Each plate wire leaves the axis under its own bottom plate, which
# shields it, and climbs to its resistor's outer segment. Kept near the axis
# it coupled to the thermometer line and to the other plate.

set switch_y 2.88
set down_x   2.45
set down_y   4.92
set gate_y   5.25
set link_y   4.70

load coarse_bank_unit
place $switch switch 0 $switch_y
place $pull_down downp [expr {-$down_x}] $down_y
place $pull_down downn $down_x $down_y 1
place $mim mimp [expr {-$mim_x}] $mim_y
place $mim mimn $mim_x $mim_y 1

# vss rail on the switch ring
rect metal1 [expr {-$pitch / 2}] -0.15 [expr {$pitch / 2}] 0.15

# switch gate and pull-down gates
rect metal1 [expr {-$down_x - 0.145}] [expr {$gate_y - 0.115}] [expr {$down_x + 0.145}] [expr {$gate_y + 0.115}]

# The line lands on a tab above the gates, because the switch's drain and
# source leave no room for a via pad on the gate itself.
rect metal1 -0.16 $gate_y 0.16 [expr {$gate_y + 0.46}]
via1 0 [expr {$gate_y + 0.3}]
rect metal2 -0.07 [expr {$gate_y + 0.3}] 0.07 $unit_top

foreach side {-1 1} {
    # pull-down source and ring to vss
    span locali [expr {$side * ($down_x + 0.135)}] [expr {$down_y - 0.29}] \
        [expr {$side * ($down_x + 0.875)}] [expr {$down_y - 0.09}]
    span locali [expr {$side * 0.705}] 4.05 [expr {$side * ($down_x - 0.705)}] 4.35

    # plate: switch, pull-down and bottom plate
    span metal1 [expr {$side * 0.105}] [expr {$link_y - 0.16}] \
        [expr {$side * ($down_x - 0.105)}] [expr {$link_y + 0.16}]
    via1_pair [expr {$side * $plate_x}] $link_y
    span metal2 [expr {$side * ($plate_x - 0.1)}] [expr {$link_y - 0.16}] \
        [expr {$side * ($plate_x + 0.1)}] 6.65
    via2_pair [expr {$side * $plate_x}] 6.65

    # plate to the resistor, minimum width
    span metal2 [expr {$side * ($plate_x - 0.07)}] 6.65 \
        [expr {$side * ($plate_x + 0.07)}] [expr {$mim_y + 0.07}]
    span metal2 [expr {$side * ($plate_x - 0.07)}] [expr {$mim_y - 0.07}] \
        [expr {$side * ($head_x + 0.07)}] [expr {$mim_y + 0.07}]
    span metal2 [expr {$side * ($head_x - 0.07)}] [expr {$mim_y - 0.07}] \
        [expr {$side * ($head_x + 0.07)}] $unit_top
}

# ----------------------------------------------------------------------------
# Dummy MIM pair
# ----------------------------------------------------------------------------
# Both plates of both MIMs are tied together and to vss through (+-tie_x, 0).

load coarse_bank_dummy
place $mim mimp [expr {-$mim_x}] 0
place $mim mimn $mim_x 0 1
rect metal3 [expr {2.31 - $mim_x}] -1.68 [expr {$mim_x - 2.31}] 1.68
foreach side {-1 1} {
    span metal4 [expr {$side * ($mim_x - 0.2)}] 0.9 [expr {$side * ($mim_x - 2.39)}] 1.62
    stack [expr {$side * $tie_x}] 0
}

# ----------------------------------------------------------------------------
# Bias slot
# ----------------------------------------------------------------------------
# One slot of the resistor field above a unit. Each plate enters its
# resistor at the lower head of the outer segment, and the bias inverter on
# top drives both inner ends, so the two plates' heads sit far apart. The
# thermometer line climbs the axis in met3 to the inverter.

set array_y  31.855
set segment  0.83
set head_bot 16.6
set head_top 47.1
set bias_via 48.5

proc segment_x {index} {
    global segment
    return [expr {($index - 4.5) * $segment}]
}

proc join_heads {a b y} {
    rect metal1 [expr {min([segment_x $a], [segment_x $b]) - 0.125}] [expr {$y - 0.15}] \
        [expr {max([segment_x $a], [segment_x $b]) + 0.125}] [expr {$y + 0.15}]
}

load coarse_bank_slot
place $bias_array bias_array 0 $array_y

# plates and line through the dummy row
foreach side {-1 1} {
    set x [expr {$side * $head_x}]
    span metal2 [expr {$x - 0.07}] $unit_top [expr {$x + 0.07}] $head_y
    via1 $x $head_y
}

# Grounded met2 at the column edges screens each plate wire from the
# neighbouring unit's. That coupling made a unit's step depend on whether
# its neighbours were already on.
foreach side {-1 1} {
    set x [expr {$side * $pitch / 2}]
    rect metal2 [expr {$x - 0.1}] 5.5 [expr {$x + 0.1}] 17.2
    via1 $x $ring_y
}
rect metal2 -0.07 $unit_top 0.07 $ct_down_y
via2_inline 0 $ct_down_y
rect metal3 -0.15 $ct_down_y 0.15 $field_top

# segments in series, plate at 0 and 9, bias at 4 and 5
foreach {a b y} [list 0 1 $head_top 1 2 $head_bot 2 3 $head_top 3 4 $head_bot \
                      9 8 $head_top 8 7 $head_bot 7 6 $head_top 6 5 $head_bot] {
    join_heads $a $b $y
}

# bias inverter
set inverter_x 1.4
place $inverter_p pullup   [expr {-$inverter_x}] $inv_y
place $inverter_n pulldown $inverter_x $inv_y
rect locali [expr {-$inverter_x - 0.875}] [expr {$inv_y - 0.3}] [expr {-$inverter_x - 0.135}] [expr {$inv_y - 0.1}]
rect locali [expr {$inverter_x + 0.135}] [expr {$inv_y - 0.3}] [expr {$inverter_x + 0.875}] [expr {$inv_y - 0.1}]
rect metal1 [expr {-$inverter_x + 0.105}] [expr {$inv_y - 0.3}] [expr {$inverter_x - 0.105}] [expr {$inv_y - 0.07}]
rect metal1 [expr {-$inverter_x - 0.145}] [expr {$inv_y + 0.235}] [expr {$inverter_x + 0.145}] [expr {$inv_y + 0.445}]
stack 0 [expr {$inv_y + 0.34}]

# bias net from the inverter to both inner segments
set drain_y [expr {$inv_y - 0.185}]
via1 0 $drain_y
rect metal1 [expr {[segment_x 4] - 0.125}] [expr {$bias_via - 0.16}] \
    [expr {[segment_x 5] + 0.125}] [expr {$bias_via + 0.16}]
via1 0 $bias_via
rect metal2 -0.1 $bias_via 0.1 $drain_y

# ----------------------------------------------------------------------------
# Divider slot
# ----------------------------------------------------------------------------
# The off-level divider takes the slot of the spare unit. Both resistors
# meet the level rail at their upper heads.

set divider_x 2.0

load coarse_bank_divider
place $divider_top divider_top [expr {-$divider_x}] 42.355
place $divider_bot divider_bot $divider_x 41.355
foreach side {-1 1} {
    set x [expr {$side * $divider_x}]
    via1 $x $bias_via
    rect metal2 [expr {$x - 0.1}] $bias_via [expr {$x + 0.1}] $level_rail
    via1 $x $level_rail
}

# lower head of the vss side to its own ring
rect locali [expr {$divider_x + 0.175}] 34.2 [expr {$divider_x + 0.825}] 34.5

# lower head of the vdd side
stack [expr {-$divider_x}] 36.5

# ----------------------------------------------------------------------------
# Thermometer order
# ----------------------------------------------------------------------------
# The inner grid is 2 x 8, row 1 above the axis. Code 2k takes a place in
# the upper row, nearest the centre first, and code 2k + 1 its point
# reflection. Code 14 has the last upper place, and its reflection is the
# spare, a dummy.

set order {}
for {set column 0} {$column < 8} {incr column} {
    set dx [expr {$column - 3.5}]
    lappend order [list [expr {abs($dx)}] [expr {$dx > 0}] $column]
}
set order [lsort -real -index 0 [lsort -integer -index 1 $order]]

for {set pair 0} {$pair < 8} {incr pair} {
    set column [lindex $order $pair 2]
    set code_at(1,$column) [expr {2 * $pair}]
    if {$pair < 7} {
        set code_at(0,[expr {7 - $column}]) [expr {2 * $pair + 1}]
    }
}

# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------

load coarse_bank

proc column_x {column} {
    global pitch
    return [expr {($column + 0.5) * $pitch}]
}

# units, dummies and slots; the lower half is turned over
foreach {row sign orient} {1 1 0 0 -1 v} {
    for {set column 0} {$column < $grid} {incr column} {
        set x [column_x $column]
        place_turned coarse_bank_dummy ring_${row}_$column $x [expr {$sign * $ring_y}] $orient
        set inner [expr {$column > 0 && $column < $grid - 1}]
        if {$inner && [info exists code_at($row,[expr {$column - 1}])]} {
            set code $code_at($row,[expr {$column - 1}])
            place_turned coarse_bank_unit unit$code $x 0 $orient
            place_turned coarse_bank_slot slot$code $x 0 $orient
            continue
        }
        place_turned coarse_bank_dummy dummy_${row}_$column $x [expr {$sign * $mim_y}] $orient
        foreach side {-1 1} {
            span metal1 [expr {$x + $side * $tie_x - 0.15}] 0 [expr {$x + $side * $tie_x + 0.15}] [expr {$sign * $mim_y}]
        }
        if {$inner} {
            place_turned coarse_bank_divider divider $x 0 $orient
            set spare_x $x
        }
    }
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# The level MIM fills the upper right corner beside the field. vss rails run
# the full width onto an m2 strap at each side, the right one under the
# MIM's bottom-plate contact. The level rails end on the level strap just
# inside it, which passes under the MIM.

set level_x     [expr {[column_x [expr {$grid - 2}]] + 14.0}]
set level_y     32.0
set left_strap  -0.5
set right_strap [expr {$level_x + 8.1}]
set level_strap [expr {$level_x + 6.7}]
set strap_top   [expr {$field_top - 0.2}]

set vss_rails [list 0 $ring_y [expr {-$ring_y}] 49.5 -49.5 52.335 -52.335]
foreach y $vss_rails {
    rect metal1 [expr {$left_strap - 0.25}] [expr {$y - 0.15}] [expr {$right_strap + 0.25}] [expr {$y + 0.15}]
    via1 $left_strap $y
    via1 $right_strap $y
}
foreach x [list $left_strap $right_strap] {
    rect metal2 [expr {$x - 0.25}] [expr {-$strap_top}] [expr {$x + 0.25}] $strap_top
}
pin vss metal2 [expr {$left_strap - 0.25}] -1.0 [expr {$left_strap + 0.25}] 1.0

foreach y [list $level_rail [expr {-$level_rail}]] {
    rect metal1 [expr {$left_strap - 0.25}] [expr {$y - 0.15}] [expr {$level_strap + 0.25}] [expr {$y + 0.15}]
    via1 $level_strap $y
}
rect metal2 [expr {$level_strap - 0.25}] [expr {-$level_rail - 0.16}] [expr {$level_strap + 0.25}] [expr {$level_rail + 0.16}]

# vdd from the divider to the left side in met3
set vdd_y -36.5
rect metal3 -1.5 [expr {$vdd_y - 0.15}] [expr {$spare_x - $divider_x + 0.165}] [expr {$vdd_y + 0.15}]
pin vdd metal3 -1.5 [expr {$vdd_y - 0.15}] -0.5 [expr {$vdd_y + 0.15}]

# ----------------------------------------------------------------------------
# Level MIM
# ----------------------------------------------------------------------------
# The top plate leaves in met4 below the MIM and drops to the level strap
# where met3 keeps the unrelated-metal3 spacing from the MIM.

place $level_mim level_mim $level_x $level_y
set level_via_y [expr {$level_y - 10.1}]
rect metal4 [expr {$level_strap - 0.3}] [expr {$level_via_y - 0.2}] [expr {$level_x + 7.0}] [expr {$level_y - 7.0}]
via3 $level_strap $level_via_y
via2 $level_strap $level_via_y
via2 $right_strap $level_y

# ----------------------------------------------------------------------------
# Tank buses
# ----------------------------------------------------------------------------
# tankp runs in met5 between the upper row and its dummies, tankn likewise
# below, and each column's met4 straps join the two rows' MIMs of one side
# to its bus. No bus crosses a strap of the other side, and the tank wiring
# is its own point reflection with tankp and tankn exchanged, except at the
# spare. There tankn leaves in met5 over the spare's MIM, so tankp gets the
# same piece over a dummy MIM of the right column, and a strap of the same
# length.

set strap_end [expr {$bus_y + 0.59}]
set drop_y    5.3
foreach {net sign} {tankp 1 tankn -1} {
    set y [expr {$sign * $bus_y}]
    rect metal5 -1.5 [expr {$y - $bus_half}] [expr {[column_x [expr {$grid - 1}]] - $strap_x + 0.8}] [expr {$y + $bus_half}]
    pin $net metal5 -1.5 [expr {$y - $bus_half}] -0.5 [expr {$y + $bus_half}]
}
for {set column 1} {$column < $grid - 1} {incr column} {
    set x [column_x $column]
    if {[info exists code_at(0,[expr {$column - 1}])]} {
        set n_low [expr {-$strap_end}]
        set p_low -8.0
        via4 [expr {$x + $strap_x}] [expr {-$bus_y}]
    } else {
        set n_low [expr {-$drop_y - 0.59}]
        set p_low [expr {$strap_end - (8.0 - $n_low)}]
        via4 [expr {$x + $strap_x}] [expr {-$drop_y}]
        rect metal5 [expr {$x + $strap_x - 0.8}] [expr {-$bus_y}] [expr {$x + $strap_x + 0.8}] [expr {-$drop_y}]
        set balance [expr {[column_x [expr {$grid - 1}]] - $strap_x}]
        via4 $balance $drop_y
        rect metal5 [expr {$balance - 0.8}] $drop_y [expr {$balance + 0.8}] $bus_y
    }
    rect metal4 [expr {$x - $strap_x - 0.6}] $p_low [expr {$x - $strap_x + 0.6}] $strap_end
    rect metal4 [expr {$x + $strap_x - 0.6}] $n_low [expr {$x + $strap_x + 0.6}] 8.0
    via4 [expr {$x - $strap_x}] $bus_y
}

# ----------------------------------------------------------------------------
# Thermometer lines
# ----------------------------------------------------------------------------
# Each half has its own tracks above its field, the rightmost column
# nearest, so that no line crosses another's drop.

set right_edge [expr {$level_x + 9.8}]
foreach {row sign} {1 1 0 -1} {
    for {set column [expr {$grid - 2}]} {$column > 0} {incr column -1} {
        if {![info exists code_at($row,[expr {$column - 1}])]} {
            continue
        }
        set code $code_at($row,[expr {$column - 1}])
        set x [column_x $column]
        set y [expr {$sign * ($track_y + ($grid - 2 - $column) * $track_step)}]
        span metal3 [expr {$x - 0.15}] [expr {$sign * $field_top}] [expr {$x + 0.15}] $y
        via2 $x $y
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] $right_edge [expr {$y + 0.14}]
        pin ct$code metal2 [expr {$right_edge - 1.0}] [expr {$y - 0.14}] $right_edge [expr {$y + 0.14}]
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
units microns
puts "coarse_bank: [join [box size] { x }] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
