# Comparator layout, run by Magic in batch from the folder that gets comparator.gds

drc off
load comparator -silent

source [file join [file dirname [info script]] primitives.tcl]

# Kit devices
#
# Every MOS gets its gate contacts on one side (top or bottom) and is placed
# by the centre of its diffusion. The generator centres the whole cell, so the
# cell is shifted by half the contact overhang. The strip and gate positions
# go in dev(NAME,strips) and dev(NAME,gates) from the drain end, so a flipped
# device lists them right to left.

array set made {}
array set dev {}

proc mos {name type x y w l nf {side top} {flip 0}} {
    global made dev
    set key [list $type $w $l $nf $side]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf m 1 guard 0 topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]
        load comparator -silent
    }
    set shift [expr {$type eq "pfet_01v8" ? 0.18 : 0.155}]
    set origin_y [expr {$side eq "top" ? $y + $shift : $y - $shift}]
    box values [u $x] [u $origin_y] [u $x] [u $origin_y]
    if {$flip} {getcell $made($key) h child 0 0} else {getcell $made($key) child 0 0}
    set pitch [expr {$l + 0.29}]
    set sign [expr {$flip ? -1 : 1}]
    set dev($name,strips) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend dev($name,strips) [expr {$x + $sign * ($i - $nf / 2.0) * $pitch}]
    }
    set dev($name,gates) {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend dev($name,gates) [expr {$x + $sign * ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    set contact [expr {$type eq "pfet_01v8" ? 0.32 : 0.275}]
    set dev($name,pad) [expr {$side eq "top" ? $y + $w / 2.0 + $contact : $y - $w / 2.0 - $contact}]
    set dev($name,top) [expr {$y + $w / 2.0}]
    set dev($name,bottom) [expr {$y - $w / 2.0}]
}

proc strip {name i} {global dev; lindex $dev($name,strips) $i}
proc gate {name i} {global dev; lindex $dev($name,gates) $i}

# m1 bar over all gate contacts of a device
proc gate_bar {name} {
    global dev
    m1 [lindex $dev($name,gates) 0] $dev($name,pad) [lindex $dev($name,gates) end] $dev($name,pad)
}

# ---------------------------------------------------------------------------
# Preamplifier, centred on x = 0

# Tail mirror: the diode in the middle, four units of its size around it, a
# dummy at each end. The gate bar and the buses span the whole row.
set tail_units {M6 -2 M7 -1 M8 1 M9 2}
set tail_y 0.0
set unit_pitch 6.49
set tail_end [expr {2 * $unit_pitch + 2.6}]
mos M5 nfet_01v8 0 $tail_y 2 0.75 5 top
foreach {name offset} $tail_units {
    mos $name nfet_01v8 [expr {$offset * $unit_pitch}] $tail_y 2 0.75 5 top [expr {$offset > 0}]
    foreach i {0 2 4} {via1 [strip $name $i] $tail_y}
}
mos tail_dummy_left nfet_01v8 -17.4 $tail_y 2 0.75 1 top
mos tail_dummy_right nfet_01v8 17.4 $tail_y 2 0.75 1 top

m1 [expr {0.52 - $tail_end}] $dev(M5,pad) [expr {$tail_end - 0.52}] $dev(M5,pad)
foreach i {0 2 4} {m1 [strip M5 $i] 0 [strip M5 $i] $dev(M5,pad)}
m2 -$tail_end $tail_y $tail_end $tail_y
foreach {name offset} [concat M5 0 $tail_units] {
    foreach i {1 3 5} {via1 [strip $name $i] [expr {$tail_y - 0.6}]}
}
foreach name {tail_dummy_left tail_dummy_right} {
    foreach i {0 1} {via1 [strip $name $i] [expr {$tail_y - 0.6}]}
}
m2 -18.7 [expr {$tail_y - 0.6}] 18.7 [expr {$tail_y - 0.6}]
m1 -18.7 $dev(tail_dummy_left,pad) [gate tail_dummy_left 0] $dev(tail_dummy_left,pad)
m1 18.7 $dev(tail_dummy_right,pad) [gate tail_dummy_right 0] $dev(tail_dummy_right,pad)
foreach x {-18.7 18.7} {via1 $x [expr {$tail_y - 0.6}]}

tie p -18.7 -1.9 18.7 -1.9
tie p -18.7 2.2 18.7 2.2
tie p -18.7 -1.9 -18.7 2.2
tie p 18.7 -1.9 18.7 2.2

# Tail switch, four fingers of 2 um, and the pfet that holds the pair's sources at vdd
set switch_y 4.0
foreach {name x flip} {M3a -2.25 0 M3b -0.75 0 M3c 0.75 1 M3d 2.25 1} {
    mos $name nfet_01v8 $x $switch_y 2 0.15 1 top $flip
    via1 [strip $name 0] [expr {$switch_y + 0.5}]
    via1 [strip $name 1] [expr {$switch_y - 0.5}]
}
mos M4 pfet_01v8 6.0 [expr {$dev(M3a,pad) - 0.32 - 0.5}] 1 0.15 1 top
m1 [gate M3a 0] $dev(M3a,pad) [gate M4 0] $dev(M3a,pad)
m2 [strip M3a 0] [expr {$switch_y + 0.5}] [strip M4 0] [expr {$switch_y + 0.5}]
via1 [strip M4 0] [expr {$switch_y + 0.5}]
m2 [strip M3a 1] [expr {$switch_y - 0.5}] [strip M3d 1] [expr {$switch_y - 0.5}]
rect nwell 5.0 2.75 7.4 5.8
tie n 5.5 3.2 7.0 3.2
m1 [strip M4 1] $dev(M4,bottom) [strip M4 1] 3.2

# tail and common between the rows
via2 0 $tail_y
m3 0 $tail_y 0 [expr {$switch_y - 0.5}]
via2 0 [expr {$switch_y - 0.5}]

# Input pair: two rows of 12 fingers of 4 x 0.5 um in a cross-coupled ABBA, a
# dummy finger at each row end. The upper row runs A B B A, the lower one
# B A A B, where A is M1 on inp. Each row has its pre_n bus above the centre,
# common on it and pre_p below, 1.2 um apart to keep the buses' coupling low.
# The dummies' gates and outer strips go to vss (M51, M52), because a dummy
# shorted to its drain put about 19 fF more on each preamp output and slowed
# its recovery from a large input.
set pair_fingers 12
set bus 1.2
set row_y(1) 15.6
set row_y(2) 10.0
set row_tie 12.8
set row_end [expr {$pair_fingers + 2}]
mos pair1 nfet_01v8 0 $row_y(1) 4 0.5 $row_end top
mos pair2 nfet_01v8 0 $row_y(2) 4 0.5 $row_end bottom

proc pair_side {row finger} {
    # A or B for finger 1..12 of a row
    set inner [expr {($finger - 1) % 4 == 0 || ($finger - 1) % 4 == 3}]
    if {$row == 1} {return [expr {$inner ? "A" : "B"}]}
    return [expr {$inner ? "B" : "A"}]
}

foreach row {1 2} {
    set y $row_y($row)
    set name pair$row
    for {set s 1} {$s < $row_end} {incr s} {
        if {$s % 2 == 0} {
            set side common
        } else {
            set side [pair_side $row $s]
        }
        set offset [dict get [list A $bus common 0 B -$bus] $side]
        via1 [strip $name $s] [expr {$y + $offset}]
    }
    m2 -14.5 [expr {$y + $bus}] [strip $name $row_end] [expr {$y + $bus}]
    m2 [strip $name 0] $y [strip $name $row_end] $y
    m2 [strip $name 0] [expr {$y - $bus}] 14.5 [expr {$y - $bus}]
    via2 0 $y

    # Gates: the near track on the contacts, the far one 0.6 beyond
    set direction [expr {$row == 1 ? 1 : -1}]
    set near $dev($name,pad)
    set far [expr {$near + 0.6 * $direction}]
    set near_side [expr {$row == 1 ? "A" : "B"}]
    for {set g 1} {$g <= $pair_fingers} {incr g} {
        set x [gate $name $g]
        if {[pair_side $row $g] eq $near_side} {
            via1 $x $near h
        } else {
            m1 $x $near $x $far
            via1 $x $far h
        }
    }
    set inp_y [expr {$row == 1 ? $near : $far}]
    set inn_y [expr {$row == 1 ? $far : $near}]
    m2 -16.5 $inp_y [gate $name $pair_fingers] $inp_y
    m2 [gate $name 1] $inn_y 16.5 $inn_y

    # Dummy fingers: gate and outer strip to the tie between the rows
    foreach {g s} [list 0 0 [expr {$row_end - 1}] $row_end] {
        m1 [gate $name $g] $near [strip $name $s] $near [strip $name $s] $row_tie
    }
}

set pair_top [expr {$row_y(1) + 3.5}]
tie p -12.0 6.5 12.0 6.5
tie p -12.0 $row_tie 12.0 $row_tie
tie p -12.0 $pair_top 12.0 $pair_top
tie p -12.0 2.2 -12.0 $pair_top
tie p 12.0 2.2 12.0 $pair_top

# pair nets to the sides, the inputs 2 um outside the outputs
m3 0 $row_y(1) 0 [expr {$switch_y + 0.5}]
via2 0 [expr {$switch_y + 0.5}]
set inp_low [expr {$dev(pair2,pad) - 0.6}]
set inn_high [expr {$dev(pair1,pad) + 0.6}]
foreach {x y} [list -14.5 [expr {$row_y(1) + $bus}] -14.5 [expr {$row_y(2) + $bus}] \
    14.5 [expr {$row_y(1) - $bus}] 14.5 [expr {$row_y(2) - $bus}] \
    -16.5 $dev(pair1,pad) -16.5 $inp_low 16.5 $inn_high 16.5 $dev(pair2,pad)] {
    via2 $x $y
}
m3 -16.5 $inp_low -16.5 $dev(pair1,pad)
m3 16.5 $dev(pair2,pad) 16.5 $inn_high

# A vss track between each row's near gate track and the output bus beside it.
# The preamplifier's gain multiplies that coupling about eleven times on the
# top plates while converting.
foreach {row x1 x2 tie_x} {1 -14.9 5.9 -12.0 2 -5.9 14.9 12.0} {
    set direction [expr {$row == 1 ? 1 : -1}]
    # A via centred on the half grid loses its cut in the GDS, so the track
    # goes to the 10 nm grid.
    set shield_y [expr {round(($row_y($row) + $direction * $bus + $dev(pair$row,pad)) * 50.0) / 100.0}]
    m2 $x1 $shield_y $x2 $shield_y
    via1 $tie_x $shield_y
}

# ---------------------------------------------------------------------------
# Load resistors: 14 stripes of 17.56 um, D A B B A A B B A A B B A D, where A
# is R1 (pre_n) and B is R2 (pre_p), each six stripes in series. The rows
# above follow the stripes' top ends.

set res_length 17.56
set res_half [expr {$res_length / 2.0}]
set res_y [expr {21.75 + $res_half + 1.0}]
set res_pitch 1.89
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $res_length nx 14 guard 1]
load comparator -silent
box values 0 [u $res_y] 0 [u $res_y]
getcell $res_cell child 0 0

proc stripe {k} {global res_pitch; expr {($k - 6.5) * $res_pitch}}
set res_top [expr {$res_y + $res_half + 1.0}]
set res_bottom [expr {$res_y - $res_half - 1.0}]

# stripe ends: m1 between neighbours, m2 over two stripes
foreach {a b} {4 5 8 9} {m1 [stripe $a] $res_top [stripe $b] $res_top}
foreach {a b} {2 3 6 7 10 11} {m1 [stripe $a] $res_bottom [stripe $b] $res_bottom}
foreach {a b} {3 6 7 10} {
    via1 [stripe $a] $res_top; via1 [stripe $b] $res_top
    m2 [stripe $a] $res_top [stripe $b] $res_top
}
foreach {a b} {1 4 5 8 9 12} {
    via1 [stripe $a] $res_bottom; via1 [stripe $b] $res_bottom
    m2 [stripe $a] $res_bottom [stripe $b] $res_bottom
}

# ring ties on m1, dummies to the ring
set ring_x 13.555
foreach x [list -$ring_x $ring_x] {
    path mcon 0.17 $x [expr {$res_bottom - 0.65}] $x [expr {$res_top + 0.65}]
    m1 $x [expr {$res_bottom - 0.75}] $x [expr {$res_top + 0.75}]
}
foreach y [list $res_top $res_bottom] {
    m1 -$ring_x $y [stripe 0] $y
    m1 $ring_x $y [stripe 13] $y
}
m1 -$ring_x [expr {$res_bottom - 0.75}] -$ring_x $pair_top
m1 $ring_x [expr {$res_bottom - 0.75}] $ring_x $pair_top
m1 -$ring_x $pair_top -12.0 $pair_top
m1 $ring_x $pair_top 12.0 $pair_top

# Top ends: pre_n at stripe 1, pre_p at 11, vdd at 2 and 12. The two outputs
# leave on m2 of the same length, each over one vdd stub, and the vdd strap
# runs 1.6 um above both. vdd comes up both sides alike, so that pre_p and
# pre_n see the same neighbours.
set pre_exit [expr {$res_top + 2.55}]
set vdd_top [expr {$res_top + 4.15}]
foreach {k y} [list 1 $pre_exit 11 $pre_exit 2 $vdd_top 12 $vdd_top] {
    m1 [stripe $k] $res_top [stripe $k] $y
    via1 [stripe $k] $y
}
m2 -14.5 $pre_exit -8.0 $pre_exit
m2 8.0 $pre_exit 14.5 $pre_exit
m2 -17.5 $vdd_top 17.5 $vdd_top
foreach x {-14.5 14.5} {via2 $x $pre_exit}

# vdd up both sides, from the pfet's tie on the right
via1 7.0 3.2
m2 7.0 3.2 17.5 3.2
via2 17.5 3.2
foreach x {-17.5 17.5} {
    via2 $x $vdd_top
    m3 $x 3.2 $x $vdd_top
}

# ---------------------------------------------------------------------------
# Latch and logic, above the resistors and mirrored about x = 0 like the
# preamplifier: the n side (pre_p, mid_n, latch_n, set) on the right, the p side
# on the left. Everything that touches the latch nodes is mirrored, because a
# fraction of a femtofarad of unequal coupling to the clock decides a 10 mV
# input in the latch. The clock buffers sit at the left end, and the clock
# comes down the axis on m4.

# StrongARM tail and input pair, below the logic row
set clock_y [expr {$res_top + 8.25}]
set arm_y [expr {$clock_y + 4.0}]
mos M10a nfet_01v8 -0.8 $clock_y 2 0.15 1 bottom 1
mos M10b nfet_01v8 0.8 $clock_y 2 0.15 1 bottom
mos M12 nfet_01v8 -1.5 $arm_y 4 0.5 1 top
mos M11 nfet_01v8 1.5 $arm_y 4 0.5 1 top 1
foreach name {M10a M10b} {
    via1 [strip $name 0] [expr {$clock_y + 0.5}]
    via1 [strip $name 1] [expr {$clock_y - 0.5}]
}
m2 [strip M10a 0] [expr {$clock_y + 0.5}] [strip M10b 0] [expr {$clock_y + 0.5}]
m2 -3.5 [expr {$clock_y - 0.5}] 3.5 [expr {$clock_y - 0.5}]
foreach x {-3.5 3.5} {via1 $x [expr {$clock_y - 0.5}]}
m1 [gate M10a 0] $dev(M10a,pad) [gate M10b 0] $dev(M10b,pad)
via1 0 $dev(M10a,pad) h
via23 0 $dev(M10a,pad)
foreach name {M11 M12} {
    gate_bar $name
    via1 [strip $name 0] [expr {$arm_y + 0.5}]
    via1 [strip $name 1] [expr {$arm_y - 0.5}]
}
m2 [strip M12 1] [expr {$arm_y - 0.5}] [strip M11 1] [expr {$arm_y - 0.5}]
m2 0 [expr {$arm_y - 0.5}] 0 [expr {$clock_y + 0.5}]
set tie_y [expr {$clock_y - 2.2}]

# preamp outputs in from the sides, pre_p to M11 on the right
set pre_y [expr {$dev(M11,pad) + 0.7}]
foreach {name x from} [list M11 [gate M11 0] 14.5 M12 [gate M12 0] -14.5] {
    via1 $x $dev($name,pad) h
    m2 $x $dev($name,pad) $x $pre_y
    via2 $x $pre_y
    m3 $from $pre_y $x $pre_y
}
foreach x {-14.5 14.5} {m3 $x [expr {$row_y(2) - $bus}] $x $pre_y}

# Logic row: pfets over nfets, one gate a column. Gates meet in the gap, where
# m3 tracks run from column to column, and each input leaves its gate on a tab
# towards the source. Columns left of the axis have the drain on the left.
set logic_y [expr {$pre_y + 4.725}]
set pfet_bottom [expr {$logic_y + 5.595}]
set vdd_y [expr {$logic_y + 9.395}]
set vss_y [expr {$logic_y - 3.8}]
proc track {k} {global logic_y; expr {$logic_y + 0.275 + 0.7 * $k}}

proc column {name x pw nw input {nl 0.15}} {
    global dev logic_y pfet_bottom vdd_y
    set flip [expr {$x > 0}]
    set top [track $input]
    set bottom [track $input]
    if {$pw > 0} {
        mos ${name}p pfet_01v8 $x [expr {$pfet_bottom + $pw / 2.0}] $pw 0.15 1 bottom $flip
        m1 [strip ${name}p 1] $dev(${name}p,top) [strip ${name}p 1] $vdd_y
        set top $dev(${name}p,pad)
    }
    if {$nw > 0} {
        mos ${name}n nfet_01v8 $x [expr {$logic_y - $nw / 2.0}] $nw $nl 1 top $flip
        set bottom $dev(${name}n,pad)
    }
    m1 $x $bottom $x $top
    set tab [expr {$flip ? $x - 0.5 : $x + 0.5}]
    m1 $x [track $input] $tab [track $input]
    via1 $tab [track $input] h
    via2 $tab [track $input]
}

proc drain {name} {strip ${name}p 0}

# pfet drain, down to the nfet drain (join) or to tracks. A longer nfet has its
# drain further out, so the join ends in a short jog.
proc output {name join args} {
    global pfet_bottom logic_y
    set x [drain $name]
    via1 $x [expr {$pfet_bottom + 0.25}]
    if {$join} {
        set low [strip ${name}n 0]
        via1 $low [expr {$logic_y - 0.25}]
        m2 $x [expr {$pfet_bottom + 0.25}] $x [expr {$logic_y - 0.25}] $low [expr {$logic_y - 0.25}]
    } elseif {[llength $args]} {
        m2 $x [expr {$pfet_bottom + 0.25}] $x [track [lindex [lsort -integer $args] 0]]
    }
    foreach k $args {via2 $x [track $k]}
}

proc to_vss {name} {
    global dev vss_y
    m1 [strip ${name}n 1] $dev(${name}n,bottom) [strip ${name}n 1] $vss_y
}

proc net {k x1 x2} {m3 $x1 [track $k] $x2 [track $k]}

# StrongARM latch. The latch nodes cross the axis on tracks 3 and 5 with the
# clock between them on track 4, and set and reset pass on the outer tracks 1
# and 7, so that each node sees the same neighbours.
column M16 -1 2 2 5 0.5
column M15 1 2 2 3 0.5
column M18 -3 1 0 4
column M17 3 1 0 4
column M20 -5 1 0 4
column M19 5 1 0 4
output M16 1 2 3
output M15 1 2 5
output M18 0 2
output M17 0 2
foreach {pfet nfet} {M20 M16 M19 M15} {
    output $pfet 0
    set x [drain $pfet]
    m2 $x [expr {$pfet_bottom + 0.25}] $x [expr {$arm_y + 0.5}]
    set source [strip ${nfet}n 1]
    via1 $source [expr {$logic_y - 1.5}]
    m2 $source [expr {$logic_y - 1.5}] $source [expr {$arm_y + 0.5}]
}
m2 [drain M20] [expr {$arm_y + 0.5}] [strip M16n 1] [expr {$arm_y + 0.5}]
m2 [drain M19] [expr {$arm_y + 0.5}] [strip M15n 1] [expr {$arm_y + 0.5}]
net 4 -4.5 4.5
net 2 -6.5 [drain M16]
net 2 [drain M15] 6.5
# latch_p's crossing runs 0.5 um past its drain, which evens out the clock's
# coupling to the two crossings and the nodes' totals (offset 0.006 mV with
# mismatch off, against 0.194 mV without the stub).
net 3 [expr {[drain M16] - 0.5}] 0.5
net 5 -0.5 [drain M15]

# Set-reset latch, its input buffers and the output buffer. set and reset cross
# the axis on tracks 1 and 7, and the buffered latch nodes use track 6 beside
# the StrongARM.
foreach {name x pw nw input} {c7 -7 1 0.5 2 c8 -9 1 0.5 6 c12 -11 1 1 1 c11 -13 1 1 6 c15 -15 1 0.5 7
        c5 7 1 0.5 2 c6 9 1 0.5 6 c10 11 1 1 7 c9 13 1 1 6 c13 15 1 0.5 1 c14 17 2 1 2} {
    column $name $x $pw $nw $input
}
foreach {name k} {c7 6 c8 6 c11 7 c15 2 c5 6 c6 6 c9 1 c13 2 c14 3} {output $name 1 $k}
output c12 0 7
output c10 0 1
foreach name {c7 c8 c12 c15 c5 c6 c10 c13 c14} {to_vss $name}
foreach {stack load} {c11 c12 c9 c10} {
    set y [expr {$logic_y - 1.5}]
    m1 [strip ${stack}n 1] $dev(${stack}n,bottom) [strip ${stack}n 1] $y [strip ${load}n 0] $y \
        [strip ${load}n 0] $dev(${load}n,bottom)
}
foreach sign {-1 1} {
    net 6 [expr {$sign * 7.22}] [expr {$sign * 8.5}]
    net 6 [expr {$sign * 9.22}] [expr {$sign * 12.5}]
    net 2 [expr {$sign * 15.22}] [expr {$sign * 16.5}]
}
net 1 -10.5 14.5
net 7 -14.5 10.5
net 3 [drain c14] 17.8

# Clock and enable buffers
foreach {name x pw nw input} {c4 -27 2 1 1 c3 -25 1 0.5 3 c1 -23 2 1 4 c2a -21 3 3 1 c2b -19 3 0 1} {
    column $name $x $pw $nw $input
}
output c4 1
output c3 1 1
output c1 1 1
output c2a 1 2
output c2b 0 2
foreach name {c4 c3 c1 c2a} {to_vss $name}
net 1 -26.5 -25.22
net 1 -23.22 -18.5
net 2 -21.22 -19.22
net 3 -24.5 -24.1
net 4 -22.5 -22.1

# clock over the row and down the axis
set clock_over [expr {$vdd_y + 1.0}]
m2 [drain c2a] [expr {$pfet_bottom + 0.25}] [drain c2a] $clock_over
via23 [drain c2a] $clock_over
m4 [drain c2a] $clock_over 0 $clock_over
m4 0 $clock_over 0 $dev(M10a,pad)

# The latch nodes' gate tabs sit 0.5 um either side of the axis on tracks 3
# and 5, too close for a via on the axis, so the clock drops to track 4 onto
# the tabs of M18 and M17.
m4 -2.5 [track 4] 2.5 [track 4]
foreach x {-2.5 2.5} {via3 $x [track 4]}

# enable down the left side to the tail switch
set x [drain c4]
m2 $x [expr {$logic_y - 0.25}] $x [expr {$vss_y - 1.0}]
via2 $x [expr {$vss_y - 1.0}]
m3 $x [expr {$vss_y - 1.0}] $x $dev(M3a,pad)
via2 $x $dev(M3a,pad)
m2 $x $dev(M3a,pad) -2.9 $dev(M3a,pad)
m1 -2.9 $dev(M3a,pad) [gate M3a 0] $dev(M3a,pad)
via1 -2.9 $dev(M3a,pad) h

# wells, ties and supplies
rect nwell -28.0 [expr {$pfet_bottom - 0.55}] 18.3 [expr {$vdd_y + 0.6}]
tie n -27.5 $vdd_y 17.8 $vdd_y
tie p -27.5 $vss_y 17.8 $vss_y
tie p -3.5 $tie_y 3.5 $tie_y
tie p -3.5 $tie_y -3.5 $vss_y
tie p 3.5 $tie_y 3.5 $vss_y
foreach x [list -$ring_x $ring_x] {m1 $x [expr {$res_top + 0.75}] $x $vss_y}
foreach x {-17.5 17.5} {
    via3 $x $vdd_top
    m4 $x $vdd_top $x $vdd_y
    via12 $x $vdd_y
    via3 $x $vdd_y
}

# Ports
label_port vdd m4 17.5 [expr {$vdd_top + 2.0}]
label_port vss m1 0.0 -1.9
label_port inp m3 -16.5 10.5
label_port inn m3 16.5 10.5
label_port ibias m1 -8.0 $dev(M5,pad)
label_port preamp_en m3 -24.3 [track 3]
label_port latch_clk m3 -22.3 [track 4]
label_port decision m3 17.6 [track 3]

select top cell
gds write comparator.gds
quit -noprompt
