# ============================================================================
# fine_array.tcl : fine array drawn from the kit's device generators
# ============================================================================

# Coordinates are in um. A unit is drawn about its own vertical axis, with y
# running up from its lower edge.

snap internal

set pitch_x    6.6
set pitch_y    4.8
set grid       10
set gap        2.0
set slots      {1.40 2.05 2.70 3.35}
set ft_via_y   2.30
set track_half 0.165
set rail_x     3.0
set rail_half  0.10
set out        build/gds/fine_array.gds

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Every device has its own guard ring, which is its body tap. The rings carry
# first metal on one side only, so that wiring can cross the others.

set cap [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 2.0 l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1 viagb 100]
set pull_down [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1 viagb 100]
set pull_up [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1 full_metal 1 viagt 100]

# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------
# The two capacitors sit at +-2.25 um with their wiring mirrored about the
# unit's axis. The driver stands between them, pull-down under pull-up.

set cap_x  2.25
set cap_y  1.98
set down_y 1.19
set up_y   3.45

proc draw_unit {name dummy} {
    global cap pull_down pull_up cap_x cap_y down_y up_y pitch_x pitch_y rail_x rail_half ft_via_y
    load $name

    place $cap       capp  [expr {-$cap_x}] $cap_y
    place $cap       capn  $cap_x           $cap_y
    place $pull_down driven 0               $down_y
    place $pull_up   drivep 0               $up_y

    # supply rails
    rect metal1 [expr {-$pitch_x / 2}] 0.15 [expr {$pitch_x / 2}] 0.45
    rect metal1 [expr {-$pitch_x / 2}] 4.15 [expr {$pitch_x / 2}] 4.45

    # tank rails and capacitor gates
    foreach side {-1 1} {
        set x [expr {$side * $cap_x}]
        set rail [expr {$side * $rail_x}]
        rect metal2 [expr {$rail - $rail_half}] 0 [expr {$rail + $rail_half}] $pitch_y
        rect metal1 [expr {min($x, $rail) - 0.16}] [expr {$cap_y + 1.005}] \
            [expr {max($x, $rail) + 0.16}] [expr {$cap_y + 1.325}]
        via1 $rail [expr {$cap_y + 1.165}]
    }

    # shared node
    foreach side {-1 1} {
        set x [expr {$side * $cap_x}]
        rect metal1 [expr {$x - 0.335}] 0.61 [expr {$x + 0.335}] 0.93
        via1 $x 0.77
    }
    rect metal1 0.31 0.61 0.51 [expr {$up_y + 0.39}]
    via1 0.41 0.77
    rect metal2 [expr {-$cap_x}] 0.61 $cap_x 0.93

    # driver sources to their rings
    rect locali -0.875 [expr {$down_y - 0.29}] -0.135 [expr {$down_y - 0.09}]
    rect locali -0.875 [expr {$up_y + 0.08}]   -0.135 [expr {$up_y + 0.28}]

    # driver gates
    rect metal1 -0.145 [expr {$down_y + 0.215}] 0.145 [expr {$up_y - 0.235}]
    if {$dummy} {
        # held at vss through the pull-down's ring
        rect locali -0.875 [expr {$down_y + 0.245}] -0.1 [expr {$down_y + 0.415}]
    } else {
        via1 0 $ft_via_y
    }
}

draw_unit fine_array_unit  0
draw_unit fine_array_dummy 1

# ----------------------------------------------------------------------------
# Thermometer order
# ----------------------------------------------------------------------------
# Positions of the inner 8 x 8 are (row, column) from the lower left. Code 2k
# takes a place in the upper half, nearest the centre first, and code 2k + 1
# its point reflection, so every pair has its centroid at the centre.

set places {}
for {set row 4} {$row < 8} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        set dx [expr {$column - 3.5}]
        set dy [expr {$row - 3.5}]
        lappend places [list [expr {$dx * $dx + $dy * $dy}] [expr {atan2($dy, $dx)}] $row $column]
    }
}
set places [lsort -real -index 0 [lsort -real -index 1 $places]]

set code 0
foreach place $places {
    lassign $place distance angle row column
    set code_at($row,$column) $code
    set code_at([expr {7 - $row}],[expr {7 - $column}]) [expr {$code + 1}]
    incr code 2
}

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

load fine_array
set width  [expr {$grid * $pitch_x + $gap}]
set height [expr {$grid * $pitch_y}]

proc column_x {column} {
    global grid pitch_x gap
    return [expr {($column + 0.5) * $pitch_x + ($column >= $grid / 2 ? $gap : 0)}]
}

# A flipped unit has its tankp capacitor on the right. Neighbouring columns
# face each other with rails of one net, and the right half mirrors the left
# with tankp and tankn exchanged.
proc flipped {column} {
    global grid
    return [expr {($column % 2) == ($column < $grid / 2 ? 0 : 1)}]
}

for {set row 0} {$row < $grid} {incr row} {
    for {set column 0} {$column < $grid} {incr column} {
        set x [column_x $column]
        set y [expr {$row * $pitch_y}]
        set flip [flipped $column]
        set inner [expr {$row > 0 && $row < $grid - 1 && $column > 0 && $column < $grid - 1}]
        if {!$inner} {
            place fine_array_dummy dummy_${row}_$column $x $y $flip
            continue
        }
        set code $code_at([expr {$row - 1}],[expr {$column - 1}])
        place fine_array_unit unit$code $x $y $flip

        # thermometer line out to the nearer side on its own track
        if {$column < $grid / 2} {
            set slot [expr {$column - 1}]
            set end -2.5
        } else {
            set slot [expr {$grid - 2 - $column}]
            set end [expr {$width + 2.5}]
        }
        set track_y [expr {$y + [lindex $slots $slot]}]
        set via_y [expr {$y + $ft_via_y}]
        rect metal2 [expr {$x - 0.185}] [expr {min($track_y, $via_y) - 0.185}] \
            [expr {$x + 0.185}] [expr {max($track_y, $via_y) + 0.185}]
        via2 $x $track_y
        rect metal3 [expr {min($x, $end)}] [expr {$track_y - $track_half}] \
            [expr {max($x, $end)}] [expr {$track_y + $track_half}]
        set tip [expr {$end < 0 ? $end + 0.5 : $end - 0.5}]
        pin ft$code metal3 [expr {min($tip, $end)}] [expr {$track_y - $track_half}] \
            [expr {max($tip, $end)}] [expr {$track_y + $track_half}]
    }
}

# supply straps, joined to every row's rails
foreach {net offset} {vdd 0.65 vss 1.55} {
    set rail_y [expr {$net eq "vdd" ? 4.30 : 0.30}]
    foreach x [list [expr {-$offset}] [expr {$width + $offset}]] {
        rect metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $height
        for {set row 0} {$row < $grid} {incr row} {
            set y [expr {$row * $pitch_y}]
            rect metal1 [expr {min($x, 0) - 0.25}] [expr {$y + $rail_y - 0.15}] \
                [expr {max($x, $width) + 0.25}] [expr {$y + $rail_y + 0.15}]
            via1 $x [expr {$y + $rail_y}]
        }
    }
    pin $net metal2 [expr {-$offset - 0.25}] 0 [expr {-$offset + 0.25}] 0.5
}

# tank rails, joined by tankp's bus over the top and tankn's under the bottom
for {set column 0} {$column < $grid} {incr column} {
    foreach side {-1 1} {
        set rail [expr {[column_x $column] + $side * $rail_x}]
        if {($side > 0) == [flipped $column]} {
            rect metal2 [expr {$rail - $rail_half}] 0 [expr {$rail + $rail_half}] [expr {$height + 1.5}]
            via2 $rail [expr {$height + 1.1}]
        } else {
            rect metal2 [expr {$rail - $rail_half}] -1.5 [expr {$rail + $rail_half}] $height
            via2 $rail -1.1
        }
    }
}
foreach {net bus_y} [list tankp [expr {$height + 1.1}] tankn -1.1] {
    rect metal3 0.15 [expr {$bus_y - 0.4}] [expr {$width - 0.15}] [expr {$bus_y + 0.4}]
    pin $net metal3 0.15 [expr {$bus_y - 0.4}] 1.15 [expr {$bus_y + 0.4}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
units microns
puts "fine_array: [join [box size] { x }] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
