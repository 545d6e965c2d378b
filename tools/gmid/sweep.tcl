# gm/Id table sweep of nfet_01v8 and pfet_01v8 in ngspice
#
# tclsh tools/gmid/sweep.tcl ?-out DIR? ?-ngspice PROGRAM? CONTEXT ...

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require gmid

# Grid and conditions

set width 2
set lengths {0.15 0.18 0.25 0.36 0.5 0.75 1 1.5 2 3 4}
set gmid_grid {}
for {set g 5} {$g <= 25} {incr g} {
    lappend gmid_grid $g
}
set vgs_step 0.001
set vgs_stop 1.8

set contexts {
    tt      {corner tt temp 27  vds 0.9 vsb 0.0}
    pair    {corner tt temp 27  vds 0.9 vsb 0.3}
    tail    {corner tt temp 27  vds 0.2 vsb 0.0}
    ss_cold {corner ss temp 0   vds 0.9 vsb 0.0}
    ss_hot  {corner ss temp 100 vds 0.9 vsb 0.0}
    ff_hot  {corner ff temp 100 vds 0.9 vsb 0.0}
}
set devices {nfet_01v8 n pfet_01v8 p}
set quantities {gm id gds cgg vdsat}

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

# Junction areas of one finger, as the kit's xschem symbols compute them
proc junctions {w} {
    set area [expr {$w * 0.29}]
    set perimeter [expr {2 * ($w + 0.29)}]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc probe {device k quantity} {
    set polarity [string index $device 0]
    return "@m.x${polarity}${k}.msky130_fd_pr__${device}\[$quantity\]"
}

proc write_deck {path context settings} {
    global width lengths devices quantities vgs_step vgs_stop env
    set corner [dict get $settings corner]
    set vds [dict get $settings vds]
    set vsb [dict get $settings vsb]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

    set deck {}
    lappend deck "* gm/Id sweep, context $context"
    lappend deck ".lib $library $corner"
    lappend deck ".temp [dict get $settings temp]"
    lappend deck ""
    lappend deck "vg gn 0 0"
    lappend deck "vdn dn 0 $vds"
    lappend deck "vbn bn 0 [expr {0.0 - $vsb}]"
    lappend deck "vdp dp 0 [expr {0.0 - $vds}]"
    lappend deck "vbp bp 0 $vsb"
    # The pfet sees the same sweep mirrored below its grounded source.
    lappend deck "egp gp 0 gn 0 -1"
    set saves {}
    foreach {device polarity} $devices {
        set k 0
        foreach length $lengths {
            lappend deck "x$polarity$k d$polarity g$polarity 0 b$polarity sky130_fd_pr__$device\
                w=$width l=$length nf=1 [junctions $width]"
            foreach quantity $quantities {
                lappend saves [probe $device $k $quantity]
            }
            incr k
        }
    }
    lappend deck ".save [join $saves]"
    lappend deck ""
    lappend deck ".control"
    lappend deck "set num_threads=1"
    lappend deck "dc vg 0 $vgs_stop $vgs_step"
    lappend deck "set wr_singlescale"
    lappend deck "set wr_vecnames"
    lappend deck "wrdata sweep.txt [join $saves]"
    lappend deck ".endc"
    lappend deck ".end"

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

proc read_data {path} {
    if {[catch {open $path r} channel]} {
        fail "no sweep data in $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            fail "$path: a data row has [llength $line] columns, expected [llength $names]"
        }
        foreach name $names value $line {
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Values of one device resampled on the gm/Id grid. Returns a dict per
# grid point, or the empty string where the point was not reached.
proc resample {columns device k} {
    global width gmid_grid
    set vgs [dict get $columns v-sweep]
    foreach quantity {gm id gds cgg vdsat} {
        set $quantity [dict get $columns [probe $device $k $quantity]]
    }
    set ratio {}
    foreach a $gm b $id {
        set b [expr {abs($b)}]
        lappend ratio [expr {$b > 0 ? abs($a) / $b : 0.0}]
    }
    set last [expr {[llength $ratio] - 1}]

    set points {}
    foreach target $gmid_grid {
        # Walk down from the top of the sweep so that the crossing is on the
        # strong-inversion side of the gm/Id peak, away from junction leakage.
        set i $last
        while {$i >= 0 && [lindex $ratio $i] < $target} {
            incr i -1
        }
        if {$i < 0 || $i == $last} {
            lappend points {}
            continue
        }
        set j [expr {$i + 1}]
        set r0 [lindex $ratio $i]
        set r1 [lindex $ratio $j]
        set f [expr {($r0 - $target) / ($r0 - $r1)}]
        set values [dict create]
        foreach quantity {gm id gds cgg vdsat} {
            set a [expr {abs([lindex [set $quantity] $i])}]
            set b [expr {abs([lindex [set $quantity] $j])}]
            dict set values $quantity [expr {$a + $f * ($b - $a)}]
        }
        set v0 [lindex $vgs $i]
        set v1 [lindex $vgs $j]
        dict set values vgs [expr {$v0 + $f * ($v1 - $v0)}]
        set g [dict get $values gm]
        lappend points [dict create \
            id_w [expr {[dict get $values id] / $width}] \
            gm_gds [expr {$g / [dict get $values gds]}] \
            ft [expr {$g / (2 * acos(-1) * [dict get $values cgg])}] \
            vdsat [dict get $values vdsat] \
            vgs [dict get $values vgs]]
    }
    return $points
}

proc write_table {path device context settings grid notes} {
    global width lengths gmid_grid
    set channel [open $path w]
    puts $channel "# gm/Id table of sky130_fd_pr__$device, written by tools/gmid/sweep.tcl"
    puts $channel "device sky130_fd_pr__$device"
    puts $channel "context $context"
    dict for {key value} $settings {
        puts $channel "$key $value"
    }
    puts $channel "width $width"
    foreach note $notes {
        puts $channel "note $note"
    }
    puts $channel "axes gmid l"
    puts $channel "gmid [lrange $gmid_grid 0 [expr {[llength [lindex $grid 0]] - 1}]]"
    puts $channel "l $lengths"
    foreach {field unit format} {
        id_w A/um %.6e gm_gds V/V %.5g ft Hz %.5e vdsat V %.5f vgs V %.5f
    } {
        puts $channel ""
        puts $channel "# $unit"
        puts $channel "field $field"
        foreach length $lengths row $grid {
            set line [list $length]
            foreach point $row {
                lappend line [format $format [dict get $point $field]]
            }
            puts $channel [join $line " "]
        }
        puts $channel "end"
    }
    close $channel
}

# Arguments

set out build/gmid
set ngspice ngspice
set names {}
for {set i 0} {$i < $argc} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        -out {set out [lindex $argv [incr i]]}
        -ngspice {set ngspice [lindex $argv [incr i]]}
        default {
            if {![dict exists $contexts $word]} {
                fail "unknown context \"$word\", expected one of [dict keys $contexts]"
            }
            lappend names $word
        }
    }
}
if {[llength $names] == 0} {
    set names [dict keys $contexts]
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

# Sweeps

foreach context $names {
    set settings [dict get $contexts $context]
    set folder [file join $out sweep $context]
    file mkdir $folder
    file delete -force [file join $folder sweep.txt]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    write_deck [file join $folder sweep.cir] $context $settings

    set log [file join $folder sweep.log]
    set status [catch {
        exec {*}[list sh -c "cd [list $folder] && exec $ngspice -b sweep.cir > sweep.log 2>&1"]
    } message]
    if {$status} {
        fail "ngspice failed on context $context, see $log ($message)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        fail "ngspice reported an error on context $context: [string trim $line] (see $log)"
    }

    set columns [read_data [file join $folder sweep.txt]]
    set expected [expr {int(round($vgs_stop / $vgs_step)) + 1}]
    if {[llength [dict get $columns v-sweep]] != $expected} {
        fail "context $context: sweep stopped after [llength [dict get $columns v-sweep]] of $expected points"
    }

    foreach {device polarity} $devices {
        set grid {}
        set reach [llength $gmid_grid]
        set short {}
        set k 0
        foreach length $lengths {
            set points [resample $columns $device $k]
            if {[lindex $points 0] eq ""} {
                fail "context $context, $device at L = $length: gm/Id [lindex $gmid_grid 0] not reached\
                    below |VGS| = $vgs_stop V"
            }
            set count [lsearch -exact $points {}]
            if {$count >= 0} {
                if {[lsearch -not -exact [lrange $points $count end] {}] >= 0} {
                    fail "context $context, $device at L = $length: gm/Id grid reached with a gap"
                }
                lappend short [format "%s (%d)" $length [lindex $gmid_grid [expr {$count - 1}]]]
                set reach [expr {min($reach, $count)}]
            }
            lappend grid $points
            incr k
        }

        set notes {}
        if {[llength $short] > 0} {
            if {$reach < 2} {
                fail "context $context, $device: too few gm/Id points reached at L = [join $short {, }]"
            }
            set top [lindex $gmid_grid [expr {$reach - 1}]]
            # The grid stays rectangular, so it stops where the weakest length stops.
            set trimmed {}
            foreach row $grid {
                lappend trimmed [lrange $row 0 [expr {$reach - 1}]]
            }
            set grid $trimmed
            lappend notes "gm/Id axis ends at $top because the highest gm/Id reached (L, gm/Id) was\
                [join $short {, }]"
            puts stderr "sweep: $device $context: gm/Id axis trimmed to $top\
                (reached only [join $short {, }])"
        }
        if {$polarity eq "p"} {
            lappend notes "pfet values are magnitudes, vds and vsb too"
        }
        lappend notes "gm, gds, cgg and vdsat are the device's operating-point values, vgs is at its terminals"

        set path [file join $out ${device}_$context.gmid]
        write_table $path.tmp $device $context $settings $grid $notes

        # The written table must load, which also checks id_w for monotony.
        if {[catch {gmid::load $path.tmp} message]} {
            fail "table for $device $context is not valid: $message"
        }
        file rename -force $path.tmp $path
        puts "sweep: wrote $path"
    }
}
