# ============================================================================
# dco_core.tcl : cross-coupled core drawn from the kit's device generators
# ============================================================================

# Coordinates are in um. Each row is one diffusion of single-finger devices
# at the contact pitch, so that neighbours share their source and drain
# columns. Bands are measured outward from a row's diffusion edge.

snap internal

set pitch       0.44
set groups      26
set fingers     [expr {2 * $groups + 4}]
set half_width  2.5
set well_gap    0.55
set well_over   0.265
set first_gate  1.69
set rail_top    0.5
set well_floor  2.5
set bus_half    0.8
set bus_gap     1.0
set spine_half  1.0
set spine_gap   2.6
set vss_half    0.9
set tail_half   0.9
set out         build/gds/dco_core.gds

# Tracks are sized for the usual estimate of 0.65 mA/um in met2. On average
# a tank track carries half the tail current in the NMOS row and a quarter
# in a PMOS row, and the NMOS source track the whole of it.
set track_width(n)  1.2
set track_width(p)  0.7
set source_width(n) 2.0
set source_width(p) 1.4

foreach type {n p} {
    set reach($type) [expr {$half_width + 0.205 + $track_width($type) + 0.295}]
}
set row_step   [expr {$reach(n) + $well_gap + $reach(p)}]
set well_reach [expr {$reach(p) + $well_over}]
set core_y     [expr {$well_floor + $well_reach + $row_step}]

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The fingers are drawn without gate contacts, because two contacts side by
# side do not clear at this pitch. The gate bars below join them instead.

set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5.0 l 0.15 nf 1 guard 0 topc 0 botc 0 full_metal 1]
set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 5.0 l 0.15 nf 1 guard 0 topc 0 botc 0 full_metal 1]

load dco_core

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------

proc gate_x {finger} {
    global first_gate pitch
    return [expr {$first_gate + $finger * $pitch}]
}

proc column_x {column} {
    global pitch
    return [expr {[gate_x $column] - $pitch / 2}]
}

# side 1 is above the row, -1 below it
proc band {layer x1 x2 row_y side near far} {
    global half_width
    set y1 [expr {$row_y + $side * ($half_width + $near)}]
    set y2 [expr {$row_y + $side * ($half_width + $far)}]
    rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# Poly contacts keep 0.235 um from the diffusion (licon.9 with psdm.5a).
proc gate_bar {first last row_y side wired} {
    set x1 [gate_x $first]
    set x2 [gate_x $last]
    for {set finger $first} {$finger <= $last} {incr finger} {
        set x [gate_x $finger]
        band poly [expr {$x - 0.075}] [expr {$x + 0.075}] $row_y $side 0 0.2
    }
    band poly [expr {$x1 - 0.155}] [expr {$x2 + 0.155}] $row_y $side 0.155 0.485
    band pc   [expr {$x1 - 0.1}]   [expr {$x2 + 0.1}]   $row_y $side 0.235 0.405
    band li   [expr {$x1 - 0.18}]  [expr {$x2 + 0.18}]  $row_y $side 0.235 0.405
    if {$wired} {
        band mcon   [expr {$x1 - 0.1}]  [expr {$x2 + 0.1}]  $row_y $side 0.235 0.405
        band metal1 [expr {$x1 - 0.16}] [expr {$x2 + 0.16}] $row_y $side 0.205 0.525
        band via1   [expr {$x1 - 0.1}]  [expr {$x2 + 0.1}]  $row_y $side 0.235 0.495
    }
}

proc drain_exit {x row_y side} {
    band metal1 [expr {$x - 0.115}] [expr {$x + 0.115}] $row_y $side 0     0.205
    band metal1 [expr {$x - 0.16}]  [expr {$x + 0.16}]  $row_y $side 0.205 0.905
    band via1   [expr {$x - 0.13}]  [expr {$x + 0.13}]  $row_y $side 0.235 0.875
}

proc source_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.38}] [expr {$x + 0.16}] [expr {$y + 0.38}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.35}] [expr {$x + 0.13}] [expr {$y + 0.35}]
}

# tap ring about its contacts' centre line, as the kit draws guard rings
proc tap_ring {x1 y1 x2 y2 contact diffusion} {
    foreach {a1 b1 a2 b2 horizontal} [list \
            $x1 $y1 $x1 $y2 0  $x2 $y1 $x2 $y2 0 \
            $x1 $y1 $x2 $y1 1  $x1 $y2 $x2 $y2 1] {
        set strip [list [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]]
        set wire  [list [expr {$a1 - 0.115}] [expr {$b1 - 0.115}] [expr {$a2 + 0.115}] [expr {$b2 + 0.115}]]
        if {$horizontal} {
            set cut [list [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]]
        } else {
            set cut [list [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]]
        }
        rect $diffusion {*}$strip
        rect li         {*}$strip
        rect $contact   {*}$cut
        rect mcon       {*}$cut
        rect metal1     {*}$wire
    }
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# The NMOS row stands between the two PMOS rows. Groups of two fingers share
# a drain. A group's gates are contacted above the row when its index mod 4
# is 0 or 3 (ABBA), and its drain leaves below, or the other way round.
# Under a half turn the pattern maps onto itself with the roles exchanged,
# which gives tankp and tankn the same wire load. The two devices of a pair
# have centroids 1/13 of a group pitch apart, as close as 13 groups each
# allow. Two dummy fingers end each row with every terminal on its source.

set ring_left  [expr {[gate_x 0] - 0.79}]
set ring_right [expr {[gate_x [expr {$fingers - 1}]] + 0.79}]

proc top_gated {group} {
    return [expr {($group % 4) == 0 || ($group % 4) == 3}]
}

proc draw_row {name type row_y} {
    global fingers groups half_width ring_left ring_right pitch
    global nfet pfet track_width source_width reach
    set cell [expr {$type eq "n" ? $nfet : $pfet}]

    # fingers
    for {set finger 0} {$finger < $fingers} {incr finger} {
        place $cell ${name}_$finger [gate_x $finger] $row_y
    }

    # gate bars, one for each run of groups on the same side
    set start 0
    for {set group 1} {$group <= $groups} {incr group} {
        if {$group == $groups || [top_gated $group] != [top_gated $start]} {
            set side [expr {[top_gated $start] ? 1 : -1}]
            gate_bar [expr {2 * $start + 2}] [expr {2 * $group + 1}] $row_y $side 1
            set start $group
        }
    }

    # drains
    for {set group 0} {$group < $groups} {incr group} {
        set side [expr {[top_gated $group] ? -1 : 1}]
        drain_exit [column_x [expr {2 * $group + 3}]] $row_y $side
    }

    # sources, with each dummy's three columns joined
    for {set column 0} {$column <= $fingers} {incr column 2} {
        source_via [column_x $column] $row_y
    }
    foreach column [list 0 [expr {$fingers - 2}]] {
        rect metal1 [expr {[column_x $column] - 0.16}] [expr {$row_y - 0.38}] \
            [expr {[column_x [expr {$column + 2}]] + 0.16}] [expr {$row_y + 0.38}]
    }
    set half [expr {$source_width($type) / 2}]
    rect metal2 [expr {$ring_left - 0.7}] [expr {$row_y - $half}] \
        [expr {$ring_right + 0.7}] [expr {$row_y + $half}]
    source_via $ring_left  $row_y
    source_via $ring_right $row_y

    # dummy gates, tied to the ring on the side that their neighbour leaves free
    gate_bar 0 1 $row_y -1 0
    gate_bar [expr {$fingers - 2}] [expr {$fingers - 1}] $row_y 1 0
    band li $ring_left [expr {[gate_x 0] - 0.18}] $row_y -1 0.235 0.405
    band li [expr {[gate_x [expr {$fingers - 1}]] + 0.18}] $ring_right $row_y 1 0.235 0.405

    # tank tracks over the gate bars
    set x1 [expr {[gate_x 2] - 0.2}]
    set x2 [expr {[gate_x [expr {$fingers - 3}]] + 0.2}]
    set far [expr {0.205 + $track_width($type)}]
    band metal2 $x1 $x2 $row_y  1 0.205 $far
    band metal2 $x1 $x2 $row_y -1 0.205 $far

    # tap ring
    set y1 [expr {$row_y - $reach($type)}]
    set y2 [expr {$row_y + $reach($type)}]
    if {$type eq "n"} {
        tap_ring $ring_left $y1 $ring_right $y2 psc psd
    } else {
        tap_ring $ring_left $y1 $ring_right $y2 nsc nsd
    }
}

set bottom_row [expr {$core_y - $row_step}]
set top_row    [expr {$core_y + $row_step}]

draw_row pbottom p $bottom_row
draw_row ncore   n $core_y
draw_row ptop    p $top_row

# ----------------------------------------------------------------------------
# Wells and tail
# ----------------------------------------------------------------------------
# Each PMOS row has its own n-well on tail. The sides of its ring carry tail
# up to a strap on third metal, so that both rows draw from both straps.

set floor    [expr {$bottom_row - $well_reach}]
set ceiling  [expr {$top_row + $well_reach}]
set top_edge [expr {$ceiling + $bus_gap + $bus_half}]
set width    [expr {$ring_right + $tail_half}]

foreach row_y [list $bottom_row $top_row] {
    rect nwell [expr {$ring_left - $well_over}] [expr {$row_y - $well_reach}] \
        [expr {$ring_right + $well_over}] [expr {$row_y + $well_reach}]
    foreach ring_x [list $ring_left $ring_right] outward {-1 1} {
        set inner [expr {$ring_x - $outward * 0.16}]
        set outer [expr {$ring_x + $outward * 0.7}]
        rect metal1 [expr {$ring_x - 0.16}] [expr {$row_y - 2.63}] \
            [expr {$ring_x + 0.16}] [expr {$row_y + 2.63}]
        rect via1 [expr {$ring_x - 0.13}] [expr {$row_y - 2.6}] \
            [expr {$ring_x + 0.13}] [expr {$row_y + 2.6}]
        rect metal2 [expr {min($inner, $outer)}] [expr {$row_y - 2.8}] \
            [expr {max($inner, $outer)}] [expr {$row_y + 2.8}]
        set x [expr {$ring_x + $outward * 0.42}]
        rect via2 [expr {$x - 0.2}] [expr {$row_y - 2.6}] [expr {$x + 0.2}] [expr {$row_y + 2.6}]
    }
}

foreach ring_x [list $ring_left $ring_right] {
    rect metal3 [expr {$ring_x - $tail_half}] 0 [expr {$ring_x + $tail_half}] $top_edge
}
pin tail metal3 [expr {$ring_left - $tail_half}] 0 [expr {$ring_left + $tail_half}] 0.6

# ----------------------------------------------------------------------------
# Tank buses and vss
# ----------------------------------------------------------------------------
# tankp runs in met5 over the block and tankn under it, as in the banks. A
# spine on third metal joins each bus to its net's three tracks, tankp's left
# of the centre and tankn's right of it, with vss between them. The wiring is
# its own half-turn image with tankp and tankn exchanged.

set centre_x [expr {([gate_x 0] + [gate_x [expr {$fingers - 1}]]) / 2}]

proc track_y {type row_y side} {
    global half_width track_width
    return [expr {$row_y + $side * ($half_width + 0.205 + $track_width($type) / 2)}]
}

# net, bus, spine centre, and the row and side of each of its tracks
set spines [list \
    tankp [expr {$ceiling + $bus_gap}] [expr {$centre_x - $spine_gap}] \
        [list p $top_row 1 n $core_y -1 p $bottom_row 1] \
    tankn [expr {$floor - $bus_gap}] [expr {$centre_x + $spine_gap}] \
        [list p $bottom_row -1 n $core_y 1 p $top_row -1]]

foreach {net bus_y spine_x tracks} $spines {
    rect metal5 0 [expr {$bus_y - $bus_half}] $width [expr {$bus_y + $bus_half}]
    pin $net metal5 0 [expr {$bus_y - $bus_half}] 1.0 [expr {$bus_y + $bus_half}]

    set x1 [expr {$spine_x - $spine_half}]
    set x2 [expr {$spine_x + $spine_half}]
    set far [track_y {*}[lrange $tracks end-2 end]]
    set sign [expr {$bus_y > $far ? 1 : -1}]
    rect metal3 $x1 [expr {min($bus_y + $sign * $bus_half, $far - $sign * 0.35)}] \
        $x2 [expr {max($bus_y + $sign * $bus_half, $far - $sign * 0.35)}]
    foreach {type row_y side} $tracks {
        set y [track_y $type $row_y $side]
        rect via2 [expr {$x1 + 0.1}] [expr {$y - 0.14}] [expr {$x2 - 0.1}] [expr {$y + 0.14}]
    }

    # up to the bus, with two cuts of via4
    rect via3   [expr {$x1 + 0.1}] [expr {$bus_y - 0.6}] [expr {$x2 - 0.1}] [expr {$bus_y + 0.6}]
    rect metal4 [expr {$spine_x - 1.4}] [expr {$bus_y - 0.75}] [expr {$spine_x + 1.4}] [expr {$bus_y + 0.75}]
    rect via4   [expr {$spine_x - 1.39}] [expr {$bus_y - 0.59}] [expr {$spine_x + 1.39}] [expr {$bus_y + 0.59}]
}

set x1 [expr {$centre_x - $vss_half}]
set x2 [expr {$centre_x + $vss_half}]
rect metal3 $x1 0 $x2 $top_edge
rect via2 [expr {$x1 + 0.1}] [expr {$core_y - 0.8}] [expr {$x2 - 0.1}] [expr {$core_y + 0.8}]
pin vss metal3 $x1 0 $x2 0.6

# vdd reaches no device here. Its rail runs along the lower edge for the
# tail mirror.
rect metal1 0 0 $width $rail_top
pin vdd metal1 [expr {$width - 1.0}] 0 $width $rail_top

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
units microns
puts "dco_core: [join [box size] { x }] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
