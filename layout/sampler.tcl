# Sampler layout, run by Magic in batch from the folder that gets sampler.gds

drc off
load sampler -silent

source [file join [file dirname [info script]] primitives.tcl]

# Kit devices
#
# Each device is placed by the centre of its diffusion. With gate contacts on
# both sides (side "both") the generator centres the diffusion in the cell.
# Below its minimum length for a full row of contacts it alternates them,
# even gates at the bottom and odd gates at the top, so every such device
# gets a gate bar on each side. dev(NAME,strips) holds the source and drain
# strips from left to right, dev(NAME,gates) the gates.

array set made {}
array set dev {}

proc mos {name type x y w l nf {side both} {options {}}} {
    global made dev
    set key [list $type $w $l $nf $side $options]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf m 1 guard 0 topc [expr {$side eq "both"}] botc 1 {*}$options]
        load sampler -silent
    }
    set pmos [string match pfet* $type]
    set contact [expr {$pmos ? 0.32 : 0.275}]
    set shift [expr {$side eq "both" ? 0.0 : ($pmos ? 0.18 : 0.155)}]
    box values [u $x] [u [expr {$y - $shift}]] [u $x] [u [expr {$y - $shift}]]
    getcell $made($key) child 0 0

    if {$nf == 1} {set pitch 0.44} else {set pitch [expr {max($l + 0.29, 0.48)}]}
    set dev($name,strips) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend dev($name,strips) [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set dev($name,gates) {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend dev($name,gates) [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    set dev($name,top_pad) [expr {$y + $w / 2.0 + $contact}]
    set dev($name,bottom_pad) [expr {$y - $w / 2.0 - $contact}]
    set dev($name,left) [expr {$x - $nf / 2.0 * $pitch - 0.145}]
    set dev($name,right) [expr {$x + $nf / 2.0 * $pitch + 0.145}]
    set alternate [expr {$side eq "both" && $nf > 1 && $l < 0.26}]
    set dev($name,top_gates) {}
    set dev($name,bottom_gates) {}
    for {set i 0} {$i < $nf} {incr i} {
        set g [lindex $dev($name,gates) $i]
        if {$side ne "both"} {
            lappend dev($name,bottom_gates) $g
        } elseif {$alternate} {
            lappend dev($name,[expr {$i % 2 ? "top_gates" : "bottom_gates"}]) $g
        } else {
            lappend dev($name,top_gates) $g
            lappend dev($name,bottom_gates) $g
        }
    }
}

proc strip {name i} {global dev; lindex $dev($name,strips) $i}

# m1 bar over a side's gate contacts, drawn out to x_to
proc gate_bar {name side x_to} {
    global dev
    set gates $dev($name,${side}_gates)
    set y $dev($name,${side}_pad)
    m1 [expr {min($x_to, [lindex $gates 0])}] $y [expr {max($x_to, [lindex $gates end])}] $y
}

# m2 bus at y over every other strip from the first, with a via on each
proc strip_bus {name first y x_to} {
    global dev
    set xs {}
    for {set i $first} {$i < [llength $dev($name,strips)]} {incr i 2} {
        set x [strip $name $i]
        via1 $x $y
        lappend xs $x
    }
    m2 [expr {min($x_to, [lindex $xs 0])}] $y [expr {max($x_to, [lindex $xs end])}] $y
}

# ---------------------------------------------------------------------------
# Sizes from the schematic: the switches, and the gate inverters as
# {pfet width, fingers, nfet width, fingers}

set switch_n_fingers 17
set switch_p_fingers 8
array set inverter_size {
    inv1 {2 6 2 3}
    inv2 {2 3 1.5 2}
    inv3 {2 2 2 1}
    inv4 {2 6 2 3}
}

# ---------------------------------------------------------------------------
# Switch nfet in its isolated p-well, centred on the origin, with fingers of
# 5 um, the even strips on in and the odd ones on out.
#
# Both switches carry m1 on the upper 45 % of their in strips and the lower
# 45 % of their out strips only, where the buses pick them up. Full-length m1
# on every strip coupled in to out by 22.9 fF, and an open switch then passes
# 0.2 % of the moving input onto the held top plate.

set half_metal {viadrn -45 viasrc +45}
mos M6 nfet_01v8_lvt 0 0 5 0.15 $switch_n_fingers both $half_metal
set in_y 1.2
set out_y -1.2
set bus_width 1.0
foreach y [list [expr {$in_y - 0.25}] [expr {$in_y + 0.25}]] {
    for {set i 0} {$i <= $switch_n_fingers} {incr i 2} {via1 [strip M6 $i] $y}
}
foreach y [list [expr {$out_y - 0.25}] [expr {$out_y + 0.25}]] {
    for {set i 1} {$i <= $switch_n_fingers} {incr i 2} {via1 [strip M6 $i] $y}
}

# gate_n reaches both gate bars through m3 at the left end
set link_n [expr {$dev(M6,left) - 0.235}]
gate_bar M6 top $link_n
gate_bar M6 bottom $link_n
foreach y [list $dev(M6,top_pad) $dev(M6,bottom_pad)] {
    via1 $link_n $y h h
    via2 $link_n $y
}
m3 $link_n $dev(M6,bottom_pad) $link_n $dev(M6,top_pad)

# ---------------------------------------------------------------------------
# Deep n-well with its n-well ring on vdd. The ring laps the deep well's edge
# by 1.1 um inside and 0.5 um outside.

set well_tap [expr {$dev(M6,right) + 0.675}]
set ring_inner_x [expr {$well_tap + 1.3}]
set ring_inner_y 3.9
set deep_x [expr {$ring_inner_x + 1.1}]
set deep_y 5.0
set ring_outer_x [expr {$deep_x + 0.5}]
set ring_outer_y 5.5
rect dnwell -$deep_x -$deep_y $deep_x $deep_y
rect nwell -$ring_outer_x -$ring_outer_y $ring_outer_x $ring_outer_y
box values [u -$ring_inner_x] [u -$ring_inner_y] [u $ring_inner_x] [u $ring_inner_y]
erase nwell
set ring_tap_x [expr {$ring_inner_x + 0.55}]
set ring_tap_y 4.45
tie n -$ring_tap_x -$ring_tap_y $ring_tap_x -$ring_tap_y
tie n -$ring_tap_x $ring_tap_y $ring_tap_x $ring_tap_y
tie n -$ring_tap_x -$ring_tap_y -$ring_tap_x $ring_tap_y
tie n $ring_tap_x -$ring_tap_y $ring_tap_x $ring_tap_y

# p-well taps either side, joined over the top on m2. They come after the
# ring's n-well, because n-well painted over psd turns it into nsd.
set strap_y 3.4
foreach x [list -$well_tap $well_tap] {
    tie p $x -2.5 $x 2.5
    m1 $x 2.5 $x $strap_y
    via1 $x $strap_y
}
m2 -$well_tap $strap_y $well_tap $strap_y

# ---------------------------------------------------------------------------
# Switch pfet beside the deep well, in an n-well joined to the ring, with
# fingers of 7 um. Its diffusion and implant stay clear of the deep well's
# edge. in is on the outer and even strips, out on the inner ones.

set pfet_x [expr {$deep_x + 3.1}]
mos M5 pfet_01v8_lvt $pfet_x 0 7 0.35 $switch_p_fingers bottom $half_metal
set pfet_well_right [expr {$dev(M5,right) + 0.195}]
rect nwell [expr {$deep_x - 0.3}] -$ring_outer_y $pfet_well_right $ring_outer_y
foreach y [list [expr {$in_y - 0.25}] [expr {$in_y + 0.25}]] {
    for {set i 0} {$i <= $switch_p_fingers} {incr i 2} {via1 [strip M5 $i] $y}
}
foreach y [list [expr {$out_y - 0.25}] [expr {$out_y + 0.25}]] {
    for {set i 1} {$i <= $switch_p_fingers} {incr i 2} {via1 [strip M5 $i] $y}
}
gate_bar M5 bottom [lindex $dev(M5,gates) 0]

# in and out buses across both switches
set in_end [expr {$dev(M5,right) + 0.1}]
set out_end [expr {$link_n - 0.94}]
path m2 $bus_width [expr {$link_n + 0.26}] $in_y $in_end $in_y
path m2 $bus_width $out_end $out_y [strip M5 [expr {$switch_p_fingers - 1}]] $out_y

# ---------------------------------------------------------------------------
# Gate inverters in a row under the switches: nfets above on the substrate,
# pfets below in their own n-well, which keeps 4.7 um from the deep well.
# Each inverter has its input on an m3 link at its left (xL) through all four
# gate bars, its sources on m2 further left (xS) and its output on m2 at its
# right (xR). From left to right: stage1 to gate_n (its output under the
# nfet's gate link), sample to stage1, stage1 to stage2, stage2 to gate_p.

set nrow_y -7.0
set prow_y -11.2
set vss_y -8.9
set vdd_y -13.2
set channel_y $vdd_y

proc inverter {name x ptype pw pnf ntype nw nnf} {
    global dev nrow_y prow_y vss_y vdd_y
    mos ${name}p $ptype $x $prow_y $pw 0.15 $pnf
    mos ${name}n $ntype $x $nrow_y $nw 0.15 $nnf
    set half [expr {max($x - $dev(${name}p,left), $x - $dev(${name}n,left))}]
    set xl [expr {$x - $half - 0.45}]
    set xs [expr {$xl - 0.55}]
    set xr [expr {$x + $half + 0.45}]
    set dev($name,xl) $xl
    set dev($name,xs) $xs
    set dev($name,xr) $xr

    # input link
    foreach device [list ${name}n ${name}p] {
        foreach side {top bottom} {
            gate_bar $device $side $xl
            via1 $xl $dev($device,${side}_pad) h h
            via2 $xl $dev($device,${side}_pad)
        }
    }
    m3 $xl $dev(${name}n,top_pad) $xl $dev(${name}p,bottom_pad)

    # sources to the ties, drains to the output
    set nsource [expr {$nrow_y + 0.45}]
    set ndrain [expr {$nrow_y - 0.45}]
    set pdrain [expr {$prow_y + 0.45}]
    set psource [expr {$prow_y - 0.45}]
    strip_bus ${name}n 0 $nsource $xs
    strip_bus ${name}p 0 $psource $xs
    m2 $xs $nsource $xs $vss_y
    via1 $xs $vss_y
    m2 $xs $psource $xs $vdd_y
    via1 $xs $vdd_y
    strip_bus ${name}n 1 $ndrain $xr
    strip_bus ${name}p 1 $pdrain $xr
    m2 $xr $ndrain $xr $pdrain
}

# Half the width of an inverter's wider device, from its sizes
proc inverter_half {sizes} {
    lassign $sizes pw pnf nw nnf
    set widest 0
    foreach nf [list $pnf $nnf] {
        set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
        set widest [expr {max($widest, $nf / 2.0 * $pitch + 0.145)}]
    }
    return $widest
}

# inv2's output lands under the nfet's gate link, the others follow
set x [expr {$link_n - 0.45 - [inverter_half $inverter_size(inv2)]}]
set previous ""
foreach name {inv2 inv1 inv3 inv4} {
    set half [inverter_half $inverter_size($name)]
    if {$previous ne ""} {
        set x [expr {$dev($previous,xr) + 0.55 + 0.55 + 0.45 + $half}]
        if {$previous eq "inv2"} {set x [expr {$x - 0.04}]}
    }
    lassign $inverter_size($name) pw pnf nw nnf
    inverter $name $x pfet_01v8 $pw $pnf nfet_01v8 $nw $nnf
    set previous $name
}

# stage1 to inv3 and stage2 to inv4 on m2, level with the pfets' top bars
foreach {from to} {inv1 inv3 inv3 inv4} {
    set y $dev(${to}p,top_pad)
    m2 $dev($from,xr) $y $dev($to,xl) $y
}

# stage1 to inv2 under the pfets, on m3 over the vdd tie
m2 $dev(inv1,xr) [expr {$prow_y + 0.45}] $dev(inv1,xr) $channel_y
via2 $dev(inv1,xr) $channel_y
m3 $dev(inv1,xr) $channel_y $dev(inv2,xl) $channel_y
m3 $dev(inv2,xl) $dev(inv2p,bottom_pad) $dev(inv2,xl) $channel_y

# gate_n up to the switch nfet's link, gate_p over to the switch pfet's bar
m2 $dev(inv2,xr) $dev(M6,bottom_pad) $dev(inv2,xr) [expr {$nrow_y - 0.45}]
set gate_p_x $dev(inv4,xr)
set bar_y $dev(M5,bottom_pad)
set bar_x [expr {max($gate_p_x, [lindex $dev(M5,gates) 0])}]
m2 $gate_p_x [expr {$nrow_y - 0.45}] $gate_p_x $bar_y $bar_x $bar_y
via1 $bar_x $bar_y h h
m1 [lindex $dev(M5,gates) 0] $bar_y $bar_x $bar_y

# ---------------------------------------------------------------------------
# Row wells, ties and the substrate ring on vss round the deep well and the
# switch pfet, closed by the nfets' tie below

set guard_left [expr {min(-$ring_outer_x - 0.9, $dev(inv2,xs) - 0.6)}]
set guard_right [expr {$pfet_well_right + 0.7}]
set guard_top 6.2
set vdd_x [expr {$guard_left - 0.6}]
set row_right [expr {max($dev(inv4,xr) + 1.0, $dev(inv4p,right) + 0.7)}]
rect nwell [expr {$vdd_x - 0.5}] -13.65 $row_right -9.7
tie n $vdd_x $vdd_y [expr {$row_right - 0.5}] $vdd_y
tie p $guard_left $vss_y $guard_right $vss_y
tie p $guard_left $vss_y $guard_left $guard_top
tie p $guard_left $guard_top $guard_right $guard_top
tie p $guard_right $guard_top $guard_right $vss_y

# vdd from the ring down the left side to the pfets' tie
via1 -$ring_tap_x -$ring_tap_y
m2 -$ring_tap_x -$ring_tap_y $vdd_x -$ring_tap_y
via1 $vdd_x -$ring_tap_y
m2 $vdd_x -$ring_tap_y $vdd_x $vdd_y
via1 $vdd_x $vdd_y

# ---------------------------------------------------------------------------
# Feedthrough replica above the substrate ring: interdigitated li strips on
# field oxide between out and opposite, which the top level ties to the other
# side's input. The switch couples in to out through its side-by-side source
# and drain strips, so the replica keeps their width and both switches' gaps,
# 0.31 um as in the nfet and 0.47 um as in the pfet, in the ratio of their
# widths. With a differential input the two couplings then cancel on the held
# top plate. The strips' length sets the capacitance, and it is trimmed so that
# the extraction gives C(opposite, out) equal to C(in, out). Strips on
# opposite come first and last, so that those on out face no tie.

set replica_gaps {0.31 0.31 0.31 0.31 0.31 0.31 0.47 0.47 0.47 0.47}
set replica_length 21.6
set replica_left [expr {$guard_left + 0.3}]
set replica_right [expr {$replica_left + $replica_length}]
set replica_y [list [expr {$guard_top + 0.6}]]
foreach gap $replica_gaps {
    lappend replica_y [expr {[lindex $replica_y end] + 0.17 + $gap}]
}
set replica_last [expr {[llength $replica_y] - 1}]
for {set i 0} {$i <= $replica_last} {incr i} {
    set y [lindex $replica_y $i]
    set tip [lindex $replica_gaps [expr {min($i, $replica_last - 1)}]]
    if {$i % 2} {
        path li 0.17 $replica_left $y [expr {$replica_right - 0.17 - $tip}] $y
    } else {
        path li 0.17 [expr {$replica_left + 0.17 + $tip}] $y $replica_right $y
    }
}
path li 0.17 $replica_left [lindex $replica_y 1] $replica_left [lindex $replica_y end-1]
path li 0.17 $replica_right [lindex $replica_y 0] $replica_right [lindex $replica_y end]

# out climbs on m3 from the end of its bus to the first out strip
set replica_out_y [lindex $replica_y 1]
via2 $out_end $out_y
m3 $out_end $out_y $out_end $replica_out_y
pad mcon $out_end $replica_out_y 0.17
via1 $out_end $replica_out_y
via2 $out_end $replica_out_y

# opposite on m2 at the middle of its spine
set opposite_y [lindex $replica_y [expr {$replica_last / 2}]]
pad mcon $replica_right $opposite_y 0.17
via1 $replica_right $opposite_y

# Ports
label_port vdd m2 $vdd_x -10.0
label_port vss m1 [expr {$guard_right - 2.0}] $vss_y
label_port in m2 [expr {$in_end - 0.4}] $in_y
label_port out m2 [expr {$out_end + 0.4}] $out_y
label_port sample m3 $dev(inv1,xl) -7.7
label_port pwell m2 0.0 $strap_y
label_port opposite m2 $replica_right $opposite_y

select top cell
gds write sampler.gds
quit -noprompt
