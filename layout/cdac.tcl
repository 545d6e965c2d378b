# Capacitor array of one side (cell cdac), run by Magic in batch from the folder that gets cdac.gds

drc off
load cdac -silent

source [file join [file dirname [info script]] primitives.tcl]

# ---------------------------------------------------------------------------
# Grid

set columns 16
set rows 32
set pitch_x 4.5
set pitch_y 4.8
set via_drop 0.25       ;# via2 centre below capm: its cut stays 0.15 um clear of capm

# Unrelated met3 stays 1.34 um from capm (Magic's capm.11): 1.36 across a
# column gap (4.5 - 3 - 0.14) and 1.35 across a row gap (4.8 - 3 - 0.45).

proc site_x {c} {global pitch_x; expr {($c - 7.5) * $pitch_x}}
proc site_y {r} {global pitch_y; expr {($r - 15.5) * $pitch_y}}

# Net of the bottom plate at inner site (c, r). Columns 0 to 6 hold one bit
# each (8 7 8 6 8 7 8), mirrored in columns 15 to 9. Column 7 holds bits 5 to 0
# spread by the trailing zeros of (r + 16) mod 32, and column 8 is its mirror,
# but for the centre pair: bot0 at (7, 16) and the dummy on vcm at (8, 15).
proc site_net {c r} {
    if {$c == 7 && $r == 16} {return bot0}
    if {$c == 8 && $r == 15} {return vcm}
    if {$c >= 8} {return [site_net [expr {15 - $c}] [expr {31 - $r}]]}
    if {$c < 7} {return bot[lindex {8 7 8 6 8 7 8} $c]}
    set s [expr {($r + 16) % 32}]
    if {$s == 16} {return bot1}
    if {$s % 2} {return bot5}
    if {$s % 4} {return bot4}
    if {$s % 8} {return bot3}
    return bot2
}

set nets {bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vcm}

source [file join [file dirname [info script]] cdac_unit.tcl]

# ---------------------------------------------------------------------------
# Inner units

# Nets of each column, from the highest bit down, and each net's top row there
array set count {}
foreach net $nets {set count($net) 0}
for {set c 0} {$c < $columns} {incr c} {
    set present {}
    for {set r 0} {$r < $rows} {incr r} {
        set net [site_net $c $r]
        incr count($net)
        if {$net ni $present} {lappend present $net}
        set top_row($c,$net) $r
    }
    set column_nets($c) [lmap net $nets {expr {$net in $present ? $net : [continue]}}]
}

set expected {bot8 256 bot7 128 bot6 64 bot5 32 bot4 16 bot3 8 bot2 4 bot1 2 bot0 1 vcm 1}
foreach {net units} $expected {
    if {$count($net) != $units} {error "cdac.tcl: $net has $count($net) units, not $units"}
}

for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        set x [site_x $c]
        set y [site_y $r]
        unit $x $y
        via2 $x [expr {$y - $half_cap - $via_drop}]
    }
}

# ---------------------------------------------------------------------------
# Ring of dummy units, plates on vss. Its met3 is one frame, whose inner edges
# lie where the units' own plates would; its met4 joins the units' contacts and
# drops to the frame by a via3 in each gap but where the top plate leaves.

set ring_left [expr {[site_x -1] - $half_cap - $plate_side}]
set ring_right [expr {[site_x $columns] + $half_cap + $plate_side}]
set ring_bottom [expr {[site_y -1] - $half_cap - $plate_tab}]
set ring_top [expr {[site_y $rows] + $half_cap + $plate_side}]
set exit_x 0.0

for {set c -1} {$c <= $columns} {incr c} {
    foreach r [list -1 $rows] {unit [site_x $c] [site_y $r]}
}
for {set r 0} {$r < $rows} {incr r} {
    foreach c [list -1 $columns] {unit [site_x $c] [site_y $r]}
}
foreach r [list -1 $rows] {
    set y [site_y $r]
    rect m3 $ring_left [expr {$y - $half_cap - $plate_tab}] $ring_right [expr {$y + $half_cap + $plate_side}]
}
foreach c [list -1 $columns] {
    set x [site_x $c]
    rect m3 [expr {$x - $half_cap - $plate_side}] $ring_bottom [expr {$x + $half_cap + $plate_side}] $ring_top
}

# met4 along the ring, broken at the top plate's exit, with a via3 in each gap
set left [site_x -1]
set right [site_x $columns]
set low [site_y -1]
set high [site_y $rows]
path m4 1.0 $left $low $right $low
path m4 1.0 $left $low $left $high
path m4 1.0 $right $low $right $high
set exit_clear [expr {$pitch_x / 2.0 - 1.305}]
path m4 1.0 $left $high [expr {$exit_x - $exit_clear - 0.5}] $high
path m4 1.0 [expr {$exit_x + $exit_clear + 0.5}] $high $right $high
for {set c -1} {$c < $columns} {incr c} {
    set x [expr {[site_x $c] + $pitch_x / 2.0}]
    via3 $x $low
    if {abs($x - $exit_x) > 0.01} {via3 $x $high}
}
for {set r -1} {$r < $rows} {incr r} {
    set y [expr {[site_y $r] + $pitch_y / 2.0}]
    via3 $left $y
    via3 $right $y
}

# Substrate tie under the top ring row, up to the frame in the gaps, below
# the via3s
set tie_y [expr {$high - 0.9}]
tie p [expr {$left - 1.0}] $tie_y [expr {$right + 1.0}] $tie_y
for {set c -1} {$c < $columns} {incr c} {
    set x [expr {[site_x $c] + $pitch_x / 2.0}]
    if {abs($x - $exit_x) > 0.01} {via12 $x $tie_y}
}

# ---------------------------------------------------------------------------
# Top plate: a strap down each column, a bar across the top row, and the exit
# up through the ring's middle gap

for {set c 0} {$c < $columns} {incr c} {
    path m4 $strap [site_x $c] [site_y 0] [site_x $c] [site_y [expr {$rows - 1}]]
}
set bar_y [site_y [expr {$rows - 1}]]
path m4 $strap [site_x 0] $bar_y [site_x [expr {$columns - 1}]] $bar_y
set exit_top [expr {$ring_top + 1.0}]
path m4 0.5 $exit_x $bar_y $exit_x $exit_top

# ---------------------------------------------------------------------------
# Bottom tracks down to one met1 bus a net, below the ring

set bus_pitch 0.7
set bus_first [expr {$ring_bottom - 0.8}]
set bus_left [expr {$ring_left - 1.0}]
set i 0
foreach net $nets {
    set bus_y($net) [expr {$bus_first - $i * $bus_pitch}]
    path m1 0.36 $bus_left $bus_y($net) $ring_right $bus_y($net)
    incr i
}

# A column that holds one net gets one met2 track, 0.3 um narrower than the
# pitch, the height of the array. Besides joining the plates, it covers the
# gaps between units, so that the top plate's met4 sees bottom nodes there
# rather than the substrate. In a column of several nets, each unit gets a met2
# tile of the same width over its plate and the gap below it, and the tiles
# reach their nets' met1 lanes beneath them by a via1 in that gap. The tiles are
# 0.28 um apart (wide met2), under the top edge of the plate below. So each unit
# of every bit has the same shield, and no lane lies open to the top plate.
# The outer columns' met2 reaches on under the gap to the ring. Below the ring
# a narrower met2 line takes each track or lane down to its bus.
set track_span [expr {$pitch_x - 0.3}]
set lane_pitch 0.6
set array_low [expr {[site_y -1] + $half_cap + $plate_side}]
set array_high [expr {[site_y $rows] - $half_cap - $plate_tab}]
set lane_end [expr {$ring_bottom - 0.25}]
for {set c 0} {$c < $columns} {incr c} {
    set x [site_x $c]
    set x_low [expr {$x - $track_span / 2.0 - ($c == 0 ? 0.8 : 0.0)}]
    set x_high [expr {$x + $track_span / 2.0 + ($c == $columns - 1 ? 0.8 : 0.0)}]
    set n [llength $column_nets($c)]
    if {$n == 1} {
        set net [lindex $column_nets($c) 0]
        rect m2 $x_low $array_low $x_high $array_high
        path m2 1.0 $x $array_low $x $bus_y($net)
        via1 $x $bus_y($net)
        continue
    }
    set i 0
    foreach net $column_nets($c) {
        set lane($net) [expr {$x + ($i - ($n - 1) / 2.0) * $lane_pitch}]
        path m1 0.3 $lane($net) [expr {[site_y $top_row($c,$net)] - 2.4}] $lane($net) $lane_end
        via1 $lane($net) $lane_end
        path m2 0.26 $lane($net) $lane_end $lane($net) $bus_y($net)
        via1 $lane($net) $bus_y($net)
        incr i
    }
    for {set r 0} {$r < $rows} {incr r} {
        set y [site_y $r]
        rect m2 $x_low [expr {$y - $pitch_y + $half_cap + $plate_side}] \
            $x_high [expr {$y + $half_cap + $plate_side - 0.28}]
        via1 $lane([site_net $c $r]) [expr {$y - 2.4}]
    }
}

# ---------------------------------------------------------------------------
# Ports, in the order of spice/cdac.spice

label_port top m4 $exit_x [expr {$exit_top - 0.25}]
foreach net $nets {
    label_port $net m1 [expr {$bus_left + 0.3}] $bus_y($net)
}
label_port vss m3 [site_x -1] [site_y 0]

select top cell
gds write cdac.gds
quit -noprompt
