# ============================================================================
# channel_bank.tcl : channel bank drawn from the kit's device generators
# ============================================================================

# Coordinates are in um. A unit is drawn about its own vertical axis, with y
# running up from its lower edge. The bias resistors run out of the MIM grid
# in the channels between its columns, and the bias inverters and the off
# level lie at the bottom.

snap internal

set pitch_y    9.83
set grid       10
set mim_x      4.5
set mim_y      7.795
set down_x     2.15
set down_y     1.105
set switch_y   4.395
set lane_in    [expr {$mim_x + 2.9}]
set lane_step  0.83
set ch_y0      1.33
set ch_step    0.62
set bias_l     150
set bias_top   -9.0
set out        build/gds/channel_bank.gds

source layout/draw.tcl

proc via4 {x1 y1 x2 y2} {
    rect metal4 $x1 $y1 $x2 $y2
    rect via4   $x1 $y1 $x2 $y2
    rect metal5 [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
}

# first metal up to third metal
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc hwire {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Every transistor has its own guard ring, which is its body tap. The switch's
# and the pull-downs' rings carry first metal on their lower side only, which
# lies on the row's vss rail. The bias resistors are drawn without a ring, so
# that neighbouring lanes share their implants at the generator's own pitch.

set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.75 l 3.75]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 7 l 0.15 nf 1 guard 1 topc 0 botc 1 full_metal 1 viagb 100]
set pull_down [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1 full_metal 1 viagb 100]
set inverter_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1 viagb 100]
set inverter_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 1 l 0.15 nf 1 guard 1 topc 0 botc 1 full_metal 1 viagt 100]

# Each bias resistor is folded once into a plate segment, which runs from its
# unit down the channel, and a bias segment, which comes back up under the
# column and ends just below the grid. Both lengths depend on the distance,
# the number of rows between the unit and the field. The plate segment is cut
# to a 10 nm step, so that both segments are centred on the 5 nm grid.
for {set distance 1} {$distance <= 4} {incr distance} {
    set head [expr {$distance * $pitch_y + $mim_y}]
    set down_l($distance) [format %.2f [expr {floor(50 * ($head - $bias_top + $bias_l)) / 100}]]
    set up_l($distance)   [format %.2f [expr {$bias_l - $down_l($distance)}]]
    foreach segment {down up} {
        set length [set ${segment}_l($distance)]
        set ${segment}_res($distance) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
            w 0.35 l $length nx 1 guard 0]
    }
}
set level_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 16 l 16]
set level_top [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 9 nx 1 viagl 100]
set level_bot [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 11 nx 1 viagl 100]

# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------
# The tankp capacitor is on the left, mirrored by the tankn one about the
# unit's axis. Each plate drops from its bottom plate onto the switch's own
# side, and its resistor wire leaves from the outer edge.

proc draw_mims {} {
    global mim mim_x mim_y
    place $mim mimp [expr {-$mim_x}] $mim_y
    place $mim mimn $mim_x           $mim_y 1
}

load channel_bank_unit
draw_mims
place $switch    switch 0 $switch_y
place $pull_down downp  [expr {-$down_x}] $down_y
place $pull_down downn  $down_x           $down_y

# The tankn plate meets the switch 1.2 um lower than the tankp plate, so
# that the two second-metal links do not face each other across the switch.
foreach side {-1 1} {
    # bottom plate to the switch, two cuts a via for the switch's current
    set plate_x [expr {$side * ($mim_x - 1.7)}]
    set link_y  [expr {$side < 0 ? $mim_y : $mim_y - 1.2}]
    foreach y [list [expr {$link_y - 0.4}] [expr {$link_y + 0.1}]] {
        via2 $plate_x $y
        via1 [expr {$side * 0.28}] $y
    }
    rect metal2 [expr {min($plate_x, $side * 0.28) - 0.185}] [expr {$link_y - 0.585}] \
        [expr {max($plate_x, $side * 0.28) + 0.185}] [expr {$link_y + 0.285}]

    # pull-down drain to the switch, source to its ring
    set x [expr {$side * $down_x}]
    rect metal1 [expr {min($x - $side * 0.105, $side * 0.105)}] 1.05 \
        [expr {max($x - $side * 0.105, $side * 0.105)}] 1.28
    rect locali [expr {min($x + $side * 0.875, $x + $side * 0.135)}] [expr {$down_y + 0.09}] \
        [expr {max($x + $side * 0.875, $x + $side * 0.135)}] [expr {$down_y + 0.29}]
    via1 $x 0.72
}

# gates
via1 0 0.72
rect metal2 [expr {-$down_x - 0.16}] 0.56 [expr {$down_x + 0.16}] 0.88

load channel_bank_dummy
draw_mims

# Both plates of a dummy are held at vss, so that LVS drops it as a shorted
# device. The fourth-metal bridge only abuts the top plate, because paint
# over the capacitor's own contacts breaks Magic's contact rules.
foreach side {-1 1} {
    set x [expr {$side * ($mim_x - 1.7)}]
    rect metal4 [expr {min($side * ($mim_x - 0.925), $side * ($mim_x - 2.365))}] [expr {$mim_y - 1.0}] \
        [expr {max($side * ($mim_x - 0.925), $side * ($mim_x - 2.365))}] [expr {$mim_y + 1.0}]
    via2 $x $mim_y
    vwire metal2 $x 0.265 $mim_y 0.1
    via1 $x 0.265
}

# ----------------------------------------------------------------------------
# Common-centroid order
# ----------------------------------------------------------------------------
# Slots of the inner 8 x 8 are (row, column) from the lower left. Bit 5 takes
# the odd squares of a checkerboard. The even squares pair up about the
# centre, nearest first: the central pair holds bit 0 and the spare, and the
# other pairs follow the ruler sequence, so that bits 4 to 1 are each spread
# over all distances.

set pairs {}
for {set row 4} {$row < 8} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        if {($row + $column) % 2} {
            set bit_at($row,$column) 5
            set bit_at([expr {7 - $row}],[expr {7 - $column}]) 5
            continue
        }
        set dx [expr {$column - 3.5}]
        set dy [expr {$row - 3.5}]
        lappend pairs [list [expr {$dx * $dx + $dy * $dy}] [expr {atan2($dy, $dx)}] $row $column]
    }
}
set pairs [lsort -real -index 0 [lsort -real -index 1 $pairs]]

set index 0
foreach pair $pairs {
    lassign $pair radius angle row column
    set mirror_row    [expr {7 - $row}]
    set mirror_column [expr {7 - $column}]
    if {$index == 0} {
        set bit_at($row,$column) 0
        set bit_at($mirror_row,$mirror_column) spare
    } else {
        set count $index
        set bit 4
        while {$count % 2 == 0} {
            set count [expr {$count / 2}]
            incr bit -1
        }
        set bit_at($row,$column) $bit
        set bit_at($mirror_row,$mirror_column) $bit
    }
    incr index
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# A flipped unit has its tankp capacitor on the right, so that neighbouring
# columns face each other with plates of one side. Every plate takes its bias
# resistor's head straight beside its capacitor, and the resistor runs down
# the channel into the field under the grid, or up into the mirrored field
# over it for the upper half, where it folds back under its column. A plate
# wire is then a few micrometres long and meets no other plate, and only the
# quiet bias end of a resistor reaches the bias lines. A resistor's lane is
# set by its distance, the nearest innermost. A plate wire then crosses no
# other resistor, because every lane inside its own starts in a row nearer
# the field.

set lane_out     [expr {$lane_in + 3 * $lane_step}]
set lane_edge    [expr {$lane_out + 0.635}]
set dummy_edge   [expr {$mim_x + 2.78}]
set half         [expr {$grid / 2}]

proc real_column {column} {
    global grid
    return [expr {$column > 0 && $column < $grid - 1}]
}

proc distance {row} {
    global grid half
    return [expr {$row < $half ? $row : $grid - 1 - $row}]
}

set x 0
for {set column 0} {$column < $grid} {incr column} {
    if {$column > 0} {
        if {[real_column [expr {$column - 1}]] && [real_column $column]} {
            set x [expr {$x + 2 * $lane_out + $lane_step}]
        } else {
            set x [expr {$x + $lane_edge + 1.15 + $dummy_edge}]
        }
    }
    set column_x($column) $x
}
set grid_left  [expr {$column_x(0) - $dummy_edge}]
set grid_right [expr {$column_x([expr {$grid - 1}]) + $dummy_edge}]
set grid_top   [expr {$grid * $pitch_y}]

# The upper field mirrors the lower one about the middle of the tank vias.
# Both heads of a resistor carry a via, and the one on the plate lies at the
# plate wire's height.
set mirror_y [expr {($grid - 1) * $pitch_y + 2 * $mim_y}]

proc field_y {field y} {
    global mirror_y
    return [expr {$field eq "lower" ? $y : $mirror_y - $y}]
}

proc field_rect {layer field x1 y1 x2 y2} {
    set y1 [field_y $field $y1]
    set y2 [field_y $field $y2]
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# bias lines, level with the resistors' bias ends
proc bias_y {bit} {
    return [expr {-8.0 - $bit * 0.62}]
}

# fold of a resistor, head to head
proc fold_y {distance} {
    global pitch_y mim_y down_l
    return [expr {$distance * $pitch_y + $mim_y - $down_l($distance) - 2.0}]
}

load channel_bank
array set ch_left {}

for {set column 0} {$column < $grid} {incr column} {
    set flip [expr {$column % 2}]
    set x $column_x($column)

    for {set row 0} {$row < $grid} {incr row} {
        set y [expr {$row * $pitch_y}]
        set inner [expr {$row > 0 && $row < $grid - 1 && [real_column $column]}]
        set bit [expr {$inner ? $bit_at([expr {$row - 1}],[expr {$column - 1}]) : "spare"}]
        if {$bit eq "spare"} {
            place channel_bank_dummy dummy_${row}_$column $x $y $flip
            continue
        }
        place channel_bank_unit unit_${row}_$column $x $y $flip
        set unit_bit($row,$column) $bit
        set field [expr {$row < $half ? "lower" : "upper"}]

        # bias resistors beside the plates, folded back under the column
        set distance [distance $row]
        foreach side {-1 1} {
            set lane_x [expr {$x + $side * ($lane_in + ($distance - 1) * $lane_step)}]
            set up_x   [expr {$x + $side * ($lane_in - $distance * $lane_step)}]
            set wire_y [expr {$y + $mim_y}]
            hwire metal3 [expr {$x + $side * ($mim_x + 2.7)}] $lane_x $wire_y 0.165
            stack $lane_x $wire_y
            set head [field_y $field $wire_y]
            set fold [fold_y $distance]
            set name ${row}_${column}_$side
            place $down_res($distance) plate_$name $lane_x [field_y $field [expr {$head - $down_l($distance) / 2 - 1.0}]]
            place $up_res($distance)   bias_$name  $up_x   [field_y $field [expr {$fold + $up_l($distance) / 2 + 1.0}]]
            via1 $lane_x [field_y $field $fold]
            via1 $up_x   [field_y $field $fold]
            hwire metal2 $lane_x $up_x [field_y $field $fold] 0.1

            # bias end to the bit's line
            set end [expr {$fold + $up_l($distance) + 2.0}]
            via1 $up_x [field_y $field $end]
            field_rect metal2 $field [expr {$up_x - 0.185}] [bias_y $bit] [expr {$up_x + 0.185}] $end
            via2 $up_x [field_y $field [bias_y $bit]]
            lappend bias_ends($field,$bit) $up_x
        }

        # gate riser to the bit's line
        set line_y [expr {$y + $ch_y0 + $bit * $ch_step}]
        rect metal2 [expr {$x - 0.1}] [expr {$y + 0.72}] [expr {$x + 0.1}] $line_y
        via2 $x $line_y
        set key $row,$bit
        if {![info exists ch_left($key)] || $x < $ch_left($key)} {
            set ch_left($key) $x
        }
    }
}

# ----------------------------------------------------------------------------
# Channel lines, bias lines and supply straps
# ----------------------------------------------------------------------------
# The ch lines cross every row on third metal under the capacitors and drop
# down the right side to the inverters and their pins. The bias lines rise on
# the right side from the inverters to both resistor fields.

set field_low  [expr {[fold_y 1] - 2.5}]
set vss_left   [expr {$grid_left - 1.0}]
set vss_right  [expr {$grid_right + 1.0}]
set bottom     [expr {$field_low - 23.1}]

proc bias_bus {bit} {
    global vss_right
    return [expr {$vss_right + 1.2 + $bit * 0.6}]
}

proc ch_bus {bit} {
    return [expr {[bias_bus 5] + 1.2 + $bit * 0.6}]
}

for {set row 0} {$row < $grid} {incr row} {
    set y [expr {$row * $pitch_y}]
    for {set bit 0} {$bit < 6} {incr bit} {
        if {![info exists ch_left($row,$bit)]} {
            continue
        }
        set line_y [expr {$y + $ch_y0 + $bit * $ch_step}]
        hwire metal3 $ch_left($row,$bit) [ch_bus $bit] $line_y 0.15
        via2 [ch_bus $bit] $line_y
    }

    # row rail to both straps
    rect metal1 [expr {$vss_left - 0.16}] [expr {$y + 0.15}] [expr {$vss_right + 0.16}] [expr {$y + 0.38}]
    via1 $vss_left  [expr {$y + 0.265}]
    via1 $vss_right [expr {$y + 0.265}]
}

set strap_y -6.805
rect metal2 [expr {$vss_left - 0.25}]  [expr {$strap_y - 0.25}] [expr {$vss_left + 0.25}]  [field_y upper [expr {$strap_y - 0.25}]]
rect metal2 [expr {$vss_right - 0.25}] $bottom                  [expr {$vss_right + 0.25}] [field_y upper [expr {$strap_y - 0.25}]]
pin vss metal2 [expr {$vss_right - 0.25}] $bottom [expr {$vss_right + 0.25}] [expr {$bottom + 0.5}]
for {set bit 0} {$bit < 6} {incr bit} {
    rect metal2 [expr {[ch_bus $bit] - 0.15}] $bottom [expr {[ch_bus $bit] + 0.15}] $grid_top
    pin ch$bit metal2 [expr {[ch_bus $bit] - 0.15}] $bottom [expr {[ch_bus $bit] + 0.15}] [expr {$bottom + 0.5}]
}

# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------
# Every capacitor column has its own strip on fifth metal. Each top plate is
# taken up just beyond its capacitor's edge, because a fourth-via cut may not
# stand on the capacitor's own contacts. The lower half of the grid takes its
# plates up below them and the upper half above them, and the two buses mirror
# each other, so tankp's strips and tankn's have equal length.

set tank_left [expr {$vss_left - 1.0}]

# tankn's bus lies just under the bottom row's vss rail
set bus(tankn) [list -1.7 -0.1]
set bus(tankp) [list [field_y upper -0.1] [field_y upper -1.7]]

for {set column 1} {$column < $grid - 1} {incr column} {
    set flip [expr {$column % 2}]
    foreach side {-1 1} {
        set net [expr {($side < 0) == ($flip == 0) ? "tankp" : "tankn"}]
        set pad_x [expr {$column_x($column) + $side * ($mim_x + 0.73)}]
        set low  1e9
        set high -1e9
        for {set row 1} {$row < $grid - 1} {incr row} {
            if {![info exists unit_bit($row,$column)]} {
                continue
            }
            set pad_y [expr {$row * $pitch_y + $mim_y}]
            set up [expr {$row < $half ? -1 : 1}]
            set edge [expr {$pad_y + $up * 1.59}]
            set near [expr {$pad_y + $up * 1.865}]
            set far  [expr {$pad_y + $up * 3.045}]
            rect metal4 [expr {$pad_x - 0.59}] [expr {min($edge, $near)}] [expr {$pad_x + 0.59}] [expr {max($edge, $near)}]
            via4 [expr {$pad_x - 0.59}] [expr {min($near, $far)}] [expr {$pad_x + 0.59}] [expr {max($near, $far)}]
            set low  [expr {min($low, $far - 0.12)}]
            set high [expr {max($high, $far + 0.12)}]
        }
        lassign $bus($net) bus_low bus_high
        if {$net eq "tankp"} {
            rect metal5 [expr {$pad_x - 0.8}] $low [expr {$pad_x + 0.8}] $bus_high
        } else {
            rect metal5 [expr {$pad_x - 0.8}] $bus_low [expr {$pad_x + 0.8}] $high
        }
        set strip_right [expr {$pad_x + 0.8}]
    }
}
foreach net {tankp tankn} {
    lassign $bus($net) bus_low bus_high
    rect metal5 $tank_left $bus_low $strip_right $bus_high
    pin $net metal5 $tank_left $bus_low [expr {$tank_left + 1.6}] $bus_high
}

# ----------------------------------------------------------------------------
# Bias lines
# ----------------------------------------------------------------------------
# Each field's bias lines cross the resistors' bias ends on third metal,
# between the grid and the folds, and run out to the bias buses on the right.

foreach field {lower upper} {
    for {set bit 0} {$bit < 6} {incr bit} {
        if {![info exists bias_ends($field,$bit)]} {
            continue
        }
        set line_y [field_y $field [bias_y $bit]]
        set ends [lsort -real $bias_ends($field,$bit)]
        hwire metal3 [lindex $ends 0] [bias_bus $bit] $line_y 0.15
        via2 [bias_bus $bit] $line_y
    }

    # rail to both straps
    set y [field_y $field $strap_y]
    rect metal1 [expr {$vss_left - 0.16}] [expr {$y - 0.115}] [expr {$vss_right + 0.16}] [expr {$y + 0.115}]
    via1 $vss_left  $y
    via1 $vss_right $y
}

# ----------------------------------------------------------------------------
# Bias inverters
# ----------------------------------------------------------------------------
# Each inverter takes its ch line on third metal at its own height. Its
# drains rise on third metal and turn right to the bit's bias line, the
# leftmost inverter highest, so that no riser crosses another line. The PMOS
# rings lie on the level rail and the NMOS rings on the vss rail.

set up_y      [expr {$field_low - 5.96}]
set down_low  [expr {$field_low - 12.89}]
set level_y   [expr {$field_low - 4.805}]
set vss_y     [expr {$field_low - 13.73}]

proc inverter_x {bit} {
    global grid_right
    return [expr {$grid_right - 24.0 + $bit * 3.6}]
}

for {set bit 0} {$bit < 6} {incr bit} {
    set x [inverter_x $bit]
    place $inverter_n inverter_n$bit $x $down_low
    place $inverter_p inverter_p$bit $x $up_y

    # sources to their rings
    rect locali [expr {$x - 0.875}] [expr {$down_low - 0.29}] [expr {$x - 0.135}] [expr {$down_low - 0.09}]
    rect locali [expr {$x - 0.875}] [expr {$up_y + 0.35}]     [expr {$x - 0.135}] [expr {$up_y + 0.55}]

    # gates and input
    rect metal1 [expr {$x - 0.145}] [expr {$down_low + 0.215}] [expr {$x + 0.145}] [expr {$up_y - 0.525}]
    set input_y [expr {$field_low - 7.69 - $bit * 0.65}]
    stack $x $input_y
    hwire metal3 $x [ch_bus $bit] $input_y 0.15
    via2 [ch_bus $bit] $input_y

    # drains out to the bias line
    set drain_x [expr {$x + 0.22}]
    set link_x  [expr {$x + 0.65}]
    set out_y   [expr {$field_low - 0.8 - $bit * 0.62}]
    via1 $drain_x [expr {$down_low - 0.155}]
    via1 $drain_x [expr {$up_y + 0.18}]
    hwire metal2 $drain_x $link_x [expr {$down_low - 0.155}] 0.16
    hwire metal2 $drain_x $link_x [expr {$up_y + 0.18}] 0.16
    rect metal2 [expr {$link_x - 0.1}] [expr {$down_low - 0.155}] [expr {$link_x + 0.1}] [expr {$up_y + 0.18}]
    via2 $link_x [expr {$up_y + 0.18}]
    vwire metal3 $link_x [expr {$up_y + 0.18}] $out_y 0.15
    hwire metal3 $link_x [bias_bus $bit] $out_y 0.15
    via2 [bias_bus $bit] $out_y
    rect metal2 [expr {[bias_bus $bit] - 0.15}] $out_y [expr {[bias_bus $bit] + 0.15}] [field_y upper [bias_y $bit]]
}

# ----------------------------------------------------------------------------
# Off level
# ----------------------------------------------------------------------------
# The divider's level ends drop from the level rail, the lower resistor's
# far end goes to its own ring, and the capacitor's top plate is taken up
# over its own edge, clear of the plate by the kit's spacing to unrelated
# third metal.

set cap_x       [expr {$grid_left + 8.93}]
set cap_y       [expr {$field_low - 14.59}]
set divider_top [expr {$field_low - 5.39}]
set divider_x   [expr {$cap_x + 10.93}]
place $level_cap level_cap $cap_x $cap_y
place $level_top level_top $divider_x [expr {$divider_top - 7.41}]
place $level_bot level_bot [expr {$divider_x + 2.6}] [expr {$divider_top - 8.41}]

# rails
rect metal1 $cap_x [expr {$level_y - 0.115}] [expr {[inverter_x 5] + 1.0}] [expr {$level_y + 0.115}]
rect metal1 [expr {$cap_x + 7.44}] [expr {$vss_y - 0.115}] [expr {$vss_right + 0.16}] [expr {$vss_y + 0.115}]
via1 $vss_right $vss_y

# capacitor plates
stack [expr {$cap_x + 7.6}] $vss_y
rect metal4 [expr {$cap_x - 0.5}] [expr {$cap_y + 7.805}] [expr {$cap_x + 0.5}] [expr {$level_y + 0.2}]
via3 $cap_x $level_y
stack $cap_x $level_y

# divider
set top_y [expr {$divider_top - 7.41}]
vwire metal1 $divider_x [expr {$top_y + 5.5}] $level_y 0.125
via1 $divider_x [expr {$top_y - 5.5}]
rect metal2 [expr {$divider_x - 0.25}] $bottom [expr {$divider_x + 0.25}] [expr {$top_y - 5.5}]
pin vdd metal2 [expr {$divider_x - 0.25}] $bottom [expr {$divider_x + 0.25}] [expr {$bottom + 0.5}]

set bot_x [expr {$divider_x + 2.6}]
set bot_y [expr {$divider_top - 8.41}]
vwire metal1 $bot_x [expr {$bot_y + 6.5}] $level_y 0.125
rect metal1 [expr {$bot_x - 0.855}] [expr {$bot_y - 6.6 - 0.115}] [expr {$bot_x + 0.125}] [expr {$bot_y - 6.6 + 0.115}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
units microns
puts "channel_bank: [join [box size] { x }] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
