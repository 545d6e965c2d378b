# DAC drivers of one array side (cell dac_drivers), run by Magic in batch from the folder that gets dac_drivers.gds

drc off
load dac_drivers -silent

source [file join [file dirname [info script]] primitives.tcl]

# ---------------------------------------------------------------------------
# Kit devices
#
# A device is placed by the centre of its diffusion. With one finger, or a
# gate of 0.35 um, the generator puts every gate contact on the side asked
# for and shifts the cell by half the contact's overhang. Several fingers of
# 0.15 um get their contacts alternately below (even fingers) and above (odd
# ones), on a pitch of 0.48 um, and the cell stays centred. dev(NAME,...) holds
# the strip and gate positions from the left and each gate's contact row.

array set made {}
array set dev {}

proc mos {name type x y w l nf side} {
    global made dev
    set key [list $type $w $l $nf $side]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf m 1 guard 0 topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]
        load dac_drivers -silent
    }
    set pfet [string match pfet* $type]
    set alternate [expr {$nf > 1 && $l < 0.3}]
    set shift [expr {$alternate ? 0.0 : ($pfet ? 0.18 : 0.155)}]
    set origin_y [expr {$side eq "top" ? $y + $shift : $y - $shift}]
    box values [u $x] [u $origin_y] [u $x] [u $origin_y]
    getcell $made($key) child 0 0

    set pitch [expr {$alternate ? 0.48 : $l + 0.29}]
    set contact [expr {$pfet ? 0.32 : 0.275}]
    set dev($name,strips) {}
    set dev($name,gates) {}
    set dev($name,sides) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend dev($name,strips) [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        lappend dev($name,gates) [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
        lappend dev($name,sides) [expr {$alternate ? ($i % 2 ? "top" : "bottom") : $side}]
    }
    set dev($name,top) [expr {$y + $w / 2.0}]
    set dev($name,bottom) [expr {$y - $w / 2.0}]
    set dev($name,pad_top) [expr {$y + $w / 2.0 + $contact}]
    set dev($name,pad_bottom) [expr {$y - $w / 2.0 - $contact}]
}

proc strip {name i} {global dev; lindex $dev($name,strips) $i}
proc strips {name} {global dev; llength $dev($name,strips)}

# m1 bar over the gate contacts of one row (top or bottom), from x_from on
proc gate_bar {name side x_from} {
    global dev
    set xs [list $x_from]
    foreach x $dev($name,gates) s $dev($name,sides) {
        if {$s eq $side} {lappend xs $x}
    }
    if {[llength $xs] == 1} {return 0}
    set y $dev($name,pad_$side)
    m1 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    return 1
}

# ---------------------------------------------------------------------------
# Row geometry, relative to the nfets' top edge y

set column_pitch 2.0
set row_pitch 15.0
proc pfet_bottom {y} {expr {$y + 5.595}}
proc vdd_y {y} {expr {$y + 9.595}}
proc vss_y {y} {expr {$y - 4.0}}
proc track_y {y k} {expr {$y + 0.275 + 0.7 * $k}}

# Tracks of the nets in the gap. Nets that share a track never overlap.
array set track {
    hold_cm 1 up_b 1 release 1 gate_refn 1
    up 2 release_b 2 gate_refn_b 2
    hold_b 3 up_buf 3 gate_cmp 3
    hold 4
    gate_cmn 5
    gate_refp 6
}

# Left margin: a slot for each row's inputs. Right margin: the reference lines
# and a slot for each row's bottom plate.
set rows 9
set slot_pitch 0.8
proc input_slot {row k} {global slot_pitch; expr {-1.5 - (2 * $row + $k) * $slot_pitch}}
set vss_strap -16.6
set vdd_strap -17.8
set row_end 46.5
array set line {vrefp 47.6 vrefn 48.8 vcm 50.0}
proc output_slot {row} {expr {51.2 + 0.8 * $row}}
set cell_top 11.0
set cell_bottom [expr {[vss_y [expr {-($rows - 1) * $row_pitch}]] - 1.0}]

# ---------------------------------------------------------------------------
# Wiring helpers of one row; the current row's y is in ::row_y

proc ty {net} {global track row_y; track_y $row_y $track($net)}

# pfet strip down to its net's track, or nfet strip up to it
proc drop {name i net} {
    global dev row_y
    set x [strip $name $i]
    if {[string match *p $name]} {
        set y [expr {[pfet_bottom $row_y] + 0.25}]
    } else {
        set y [expr {$row_y - 0.25}]
    }
    via1 $x $y
    m2 $x $y $x [ty $net]
    via2 $x [ty $net]
    lappend ::points($net) $x
}

# pfet and nfet strips at the same x on one net
proc tie_drains {p i n j net} {
    global row_y
    set x [strip $p $i]
    set top [expr {[pfet_bottom $row_y] + 0.25}]
    set bottom [expr {$row_y - 0.25}]
    via1 $x $top
    via1 $x $bottom
    m2 $x $top $x $bottom
    via2 $x [ty $net]
    lappend ::points($net) $x
}

proc to_vdd {name i} {
    global dev row_y
    m1 [strip $name $i] $dev($name,top) [strip $name $i] [vdd_y $row_y]
}

proc to_vss {name i} {
    global dev row_y
    m1 [strip $name $i] $dev($name,bottom) [strip $name $i] [vss_y $row_y]
}

# m2 across strips (name i name i ...) at height y from the row's origin
proc link {offset args} {
    global row_y
    set y [expr {$row_y + $offset}]
    set xs {}
    foreach {name i} $args {
        set x [strip $name $i]
        via1 $x $y
        lappend xs $x
    }
    m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Gate tab: m1 from a gate line at x over to x + 0.75 on the net's track
proc tab {x net} {
    set y [ty $net]
    m1 $x $y [expr {$x + 0.75}] $y
    via1 [expr {$x + 0.75}] $y h
    via2 [expr {$x + 0.75}] $y
    lappend ::points($net) [expr {$x + 0.75}]
}

# Logic column c: pfet above, nfet below, one gate. The nfet may sit off the
# column's centre (the nor into gate_refn), the gate line follows it.
proc column {c net pw pnf nw {offset 0}} {
    global column_pitch row_y dev
    set x [expr {$c * $column_pitch}]
    set xn [expr {$x + $offset}]
    mos c${c}p pfet_01v8 $x [expr {[pfet_bottom $row_y] + $pw / $pnf / 2.0}] [expr {$pw / $pnf}] 0.15 $pnf bottom
    mos c${c}n nfet_01v8 $xn [expr {$row_y - $nw / 2.0}] $nw 0.15 1 top
    if {$pnf > 1} {
        # contacts above and below: join them on the right
        set right [expr {[strip c${c}p end] + 0.45}]
        gate_bar c${c}p top $right
        gate_bar c${c}p bottom $right
        m1 $right $dev(c${c}p,pad_bottom) $right $dev(c${c}p,pad_top)
    }
    m1 $xn $dev(c${c}n,pad_top) $xn $dev(c${c}p,pad_bottom)
    tab $xn $net
}

# A switch of nf fingers with its leftmost strip at x. Strips alternate
# between the bottom plate (even) and the reference (odd), on m2 buses inside
# the device, near the gap for the bottom plate. Fingers narrower than the
# buses get their strips lengthened away from the gap. The gate leaves on a
# line at the left (pfet) or right (nfet) that joins both contact rows.
proc switch_device {name type x w l nf net} {
    global row_y dev
    set pfet [string match pfet* $type]
    set alternate [expr {$nf > 1 && $l < 0.3}]
    set pitch [expr {$alternate ? 0.48 : $l + 0.29}]
    set xc [expr {$x + $nf * $pitch / 2.0}]
    if {$pfet} {
        set edge [pfet_bottom $row_y]
        mos $name $type $xc [expr {$edge + $w / 2.0}] $w $l $nf bottom
        set gate_x [expr {$x - 0.45}]
        set bus(out) [expr {$edge + 0.45}]
        set bus(source) [expr {$edge + 1.15}]
        set far [expr {$edge + 1.35}]
    } else {
        set edge $row_y
        mos $name $type $xc [expr {$edge - $w / 2.0}] $w $l $nf top
        set gate_x [expr {[strip $name end] + 0.45}]
        set bus(out) [expr {$edge - 0.45}]
        set bus(source) [expr {$edge - 1.15}]
        set far [expr {$edge - 1.35}]
    }
    if {$w < 1.35} {
        foreach s $dev($name,strips) {m1 $s [expr {$edge + ($pfet ? $w / 2.0 : -$w / 2.0)}] $s $far}
    }
    set rows {}
    foreach side {top bottom} {
        if {[gate_bar $name $side $gate_x]} {lappend rows $dev($name,pad_$side)}
    }
    lappend rows [ty $net]
    m1 $gate_x [tcl::mathfunc::min {*}$rows] $gate_x [tcl::mathfunc::max {*}$rows]
    tab $gate_x $net
    for {set i 0} {$i <= $nf} {incr i} {
        via1 [strip $name $i] $bus([expr {$i % 2 ? "source" : "out"}])
    }
    m2 [strip $name 0] $bus(out) [strip $name end] $bus(out)
    m2 [strip $name 0] $bus(source) [strip $name end] $bus(source)
    set dev($name,bus_out) $bus(out)
    set dev($name,bus_source) $bus(source)
}

# Fingers for a switch of total width w: at most 3 um each
proc fingers {w} {expr {int(ceil($w / 3.0 - 1e-9))}}

# ---------------------------------------------------------------------------
# One driver

proc driver {row wrefp wrefn wcmp wcmn} {
    global row_y row_pitch row_end line vss_strap vdd_strap cell_top cell_bottom track points dev
    set row_y [expr {-$row * $row_pitch}]
    array unset points

    # input buffers
    column 0 hold_cm 1 1 0.5
    column 1 hold_b 1 1 0.5
    column 2 up 1 1 0.5
    column 3 up_b 1 1 0.5
    foreach c {0 1 2 3} net {hold_b hold up_b up_buf} {
        tie_drains c${c}p 0 c${c}n 0 $net
        to_vdd c${c}p 1
        to_vss c${c}n 1
    }

    # release = nor(hold, gate_cmn)
    column 4 hold 2 1 1
    column 5 gate_cmn 2 1 1
    to_vdd c4p 0
    link 7.095 c4p 1 c5p 0
    tie_drains c5p 1 c5n 1 release
    drop c4n 0 release
    to_vss c4n 1
    to_vss c5n 0
    column 6 release 2 1 1
    tie_drains c6p 0 c6n 0 release_b
    to_vdd c6p 1
    to_vss c6n 1

    # gate_refp = nand(release, up_buf)
    column 7 release 2 1 2
    column 8 up_buf 2 1 2
    tie_drains c7p 0 c7n 0 gate_refp
    to_vdd c7p 1
    to_vdd c8p 0
    drop c8p 1 gate_refp
    link -0.9 c7n 1 c8n 0
    to_vss c8n 1

    # gate_refn = nor(up_buf, release_b), pfets of two fingers
    column 9 up_buf 4 2 1
    column 10 release_b 4 2 1 -0.26
    to_vdd c9p 0
    link 6.595 c9p 0 c9p 2
    link 7.095 c9p 1 c10p 1
    link 6.595 c10p 0 c10p 2
    tie_drains c10p 0 c10n 0 gate_refn
    drop c9n 0 gate_refn
    to_vss c9n 1
    to_vss c10n 1
    column 11 gate_refn 1 1 0.5
    tie_drains c11p 0 c11n 0 gate_refn_b
    to_vdd c11p 1
    to_vss c11n 1

    # gate_cmp = nand(hold, gate_refp, gate_refn_b)
    column 12 hold 2 1 2
    column 13 gate_refp 2 1 2
    column 14 gate_refn_b 2 1 2
    tie_drains c12p 0 c12n 0 gate_cmp
    to_vdd c12p 1
    foreach c {13 14} {
        to_vdd c${c}p 0
        drop c${c}p 1 gate_cmp
    }
    link -0.9 c12n 1 c13n 0
    link -1.6 c13n 1 c14n 0
    to_vss c14n 1
    column 15 gate_cmp 2 1 1
    tie_drains c15p 0 c15n 0 gate_cmn
    to_vdd c15p 1
    to_vss c15n 1

    # switches: vrefp and vrefn on the left, vcm on the right
    set x 32.0
    set nrefp [fingers $wrefp]
    set nrefn [fingers $wrefn]
    set ncmp [fingers $wcmp]
    set ncmn [fingers $wcmn]
    switch_device refp pfet_01v8 $x [expr {$wrefp / $nrefp}] 0.15 $nrefp gate_refp
    switch_device refn nfet_01v8 $x [expr {$wrefn / $nrefn}] 0.15 $nrefn gate_refn
    set x [expr {max([strip refp end], [strip refn end]) + 2.2}]
    switch_device cmp pfet_01v8_lvt $x [expr {$wcmp / $ncmp}] 0.35 $ncmp gate_cmp
    switch_device cmn nfet_01v8_lvt $x [expr {$wcmn / $ncmn}] 0.15 $ncmn gate_cmn

    # bottom plate up to the top on m4
    set out_x [output_slot $row]
    foreach {left right} {refp cmp refn cmn} {
        set y $dev($left,bus_out)
        m2 [strip $left 0] $y $out_x $y
        via23 $out_x $y
        # reference to its line on m3, over the vcm switch
        set stub [expr {[strip $left end] + 0.55}]
        set y $dev($left,bus_source)
        m2 [strip $left end] $y $stub $y
        via2 $stub $y
        set reference [expr {$left eq "refp" ? "vrefp" : "vrefn"}]
        m3 $stub $y $line($reference) $y
        via3 $line($reference) $y
        # vcm on m2 beneath it
        set y $dev($right,bus_source)
        m2 [strip $right end] $y $line(vcm) $y
        via23 $line(vcm) $y
    }
    m4 $out_x $dev(refn,bus_out) $out_x $cell_top

    # inputs down to the bottom on m4
    foreach net {hold_cm up} k {0 1} {
        set x [input_slot $row $k]
        via3 $x [ty $net]
        m4 $x [ty $net] $x $cell_bottom
        lappend points($net) $x
    }

    # tracks, checked for overlaps with another net on the same track
    set spans {}
    foreach net [array names points] {
        set low [tcl::mathfunc::min {*}$points($net)]
        set high [tcl::mathfunc::max {*}$points($net)]
        foreach {other k other_low other_high} $spans {
            if {$k == $track($net) && $low < $other_high + 0.8 && $other_low < $high + 0.8} {
                error "nets $net and $other overlap on track $k"
            }
        }
        lappend spans $net $track($net) $low $high
        m3 $low [ty $net] $high [ty $net]
    }

    # well and substrate ties, out to the supply straps
    set top [vdd_y $row_y]
    set bottom [vss_y $row_y]
    rect nwell -1.5 [expr {[pfet_bottom $row_y] - 0.55}] [expr {$row_end + 0.5}] [expr {$top + 0.6}]
    tie n -1.0 $top $row_end $top
    tie p -1.0 $bottom $row_end $bottom
    m1 $vdd_strap $top -1.0 $top
    m1 $vss_strap $bottom -1.0 $bottom
    via1 $vdd_strap $top v v
    via1 $vss_strap $bottom v v
}

# ---------------------------------------------------------------------------
# Nine drivers with the switch widths of spice/dac_drivers.py

set widths {
    8 {24 12 36 18}
    7 {12 6 18 9}
    6 {6 3 9 4.5}
    5 {3 1.5 4.5 2.25}
    4 {1.5 0.75 2.25 1.1}
    3 {1 0.5 1 0.5}
    2 {1 0.5 1 0.5}
    1 {1 0.5 1 0.5}
    0 {1 0.5 1 0.5}
}
foreach {bit w} $widths {
    driver [expr {8 - $bit}] {*}$w
}

# reference lines and supply straps over the whole height
set lowest [expr {-($rows - 1) * $row_pitch}]
foreach net {vrefp vrefn vcm} {
    path m4 0.8 $line($net) [expr {$lowest - 1.5}] $line($net) $cell_top
}
path m2 0.8 $vdd_strap [vss_y $lowest] $vdd_strap [vdd_y 0]
path m2 0.8 $vss_strap $cell_bottom $vss_strap [vdd_y 0]

# ---------------------------------------------------------------------------
# Ports, in the order of spice/dac_drivers.spice

label_port vdd m2 $vdd_strap [expr {[vss_y $lowest] + 0.5}]
label_port vss m2 $vss_strap [expr {$cell_bottom + 0.3}]
foreach k {0 1} prefix {hold_cm up} {
    for {set row 0} {$row < $rows} {incr row} {
        label_port $prefix[expr {8 - $row}] m4 [input_slot $row $k] [expr {$cell_bottom + 0.3}]
    }
}
foreach net {vrefp vcm vrefn} {
    label_port $net m4 $line($net) [expr {$cell_top - 0.3}]
}
for {set row 0} {$row < $rows} {incr row} {
    label_port bot[expr {8 - $row}] m4 [output_slot $row] [expr {$cell_top - 0.3}]
}

select top cell
gds write dac_drivers.gds
quit -noprompt
