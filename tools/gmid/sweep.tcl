# gm/Id table sweep of nfet_01v8 and pfet_01v8 in ngspice
#
# tclsh tools/gmid/sweep.tcl ?-out DIR? ?-ngspice PROGRAM? CONTEXT ...

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require gmid

# Grid and conditions

namespace eval sweep {
    variable width 2
    variable lengths {0.15 0.18 0.25 0.36 0.5 0.75 1 1.5 2 3 4}
    variable gmid_grid {}
    for {set g 5} {$g <= 25} {incr g} {
        lappend gmid_grid $g
    }
    variable vgs_step 0.001
    variable vgs_stop 1.8

    variable contexts {
        tt      {corner tt temp 27  vds 0.9 vsb 0.0}
        pair    {corner tt temp 27  vds 0.9 vsb 0.3}
        tail    {corner tt temp 27  vds 0.2 vsb 0.0}
        ss_cold {corner ss temp 0   vds 0.9 vsb 0.0}
        ss_hot  {corner ss temp 100 vds 0.9 vsb 0.0}
        ff_hot  {corner ff temp 100 vds 0.9 vsb 0.0}
    }
    variable devices {nfet_01v8 n pfet_01v8 p}
    variable quantities {gm id gds cgg vdsat}
}

proc sweep::fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

# Junction areas of one finger, as the kit's xschem symbols compute them
proc sweep::junctions {w} {
    set area [expr {$w * 0.29}]
    set perimeter [expr {2 * ($w + 0.29)}]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc sweep::probe {device k quantity} {
    set polarity [string index $device 0]
    return "@m.x${polarity}${k}.msky130_fd_pr__${device}\[$quantity\]"
}

proc sweep::write_deck {path context settings} {
    global env
    variable width
    variable lengths
    variable devices
    variable quantities
    variable vgs_step
    variable vgs_stop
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

proc sweep::read_data {path} {
    if {[catch {open $path r} channel]} {
        error "no sweep data in $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "v-sweep" || [llength $lines] < 3} {
        error "$path: not a sweep written by wrdata"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$path: a data row has [llength $line] columns, expected [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path: \"$value\" is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Index of the first gm/Id peak met coming down from the top of the sweep.
# Below it the pfet's gm/Id dips and rises again towards VGS 0, and those
# points must not be taken for the strong-inversion side.
proc sweep::first_peak {ratio} {
    set i [expr {[llength $ratio] - 1}]
    while {$i > 0 && [lindex $ratio [expr {$i - 1}]] >= [lindex $ratio $i]} {
        incr i -1
    }
    return $i
}

# Values of one device resampled on the gm/Id grid, as a dict of the points
# (one dict each, or the empty string where the point was not reached) and
# of the first peak's gm/Id and VGS.
proc sweep::resample {columns device k} {
    variable width
    variable gmid_grid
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
    set peak [first_peak $ratio]

    set points {}
    foreach target $gmid_grid {
        set i $last
        while {$i >= $peak && [lindex $ratio $i] < $target} {
            incr i -1
        }
        if {$i < $peak || $i == $last} {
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
    return [dict create points $points peak [lindex $ratio $peak] peak_vgs [lindex $vgs $peak]]
}

# Table of one device from the sweep data: the rows of points on the gm/Id
# grid, with the columns that no length reached left out, and a note for
# every row that ends early.
proc sweep::reduce {columns device lengths} {
    variable gmid_grid
    set grid {}
    set top 0
    set short {}
    set notes {}
    set k 0
    foreach length $lengths {
        set result [resample $columns $device $k]
        set points [dict get $result points]
        if {[lindex $points 0] eq ""} {
            error "$device at L = $length: gm/Id [lindex $gmid_grid 0] not reached at the top of the sweep"
        }
        set count [lsearch -exact $points {}]
        if {$count < 0} {
            set count [llength $points]
        } else {
            if {$count < 2} {
                error "$device at L = $length: fewer than two gm/Id points reached"
            }
            set reached [lindex $gmid_grid [expr {$count - 1}]]
            lappend short "$length ($reached)"
            if {[dict get $result peak_vgs] == [lindex [dict get $columns v-sweep] 0]} {
                set cause "the sweep ends at gm/Id [format %.2f [dict get $result peak]]"
            } else {
                set cause [format "its first peak is %.2f at |VGS| = %.3f V" \
                    [dict get $result peak] [dict get $result peak_vgs]]
            }
            lappend notes "L = $length reaches gm/Id $reached, $cause"
        }
        set top [expr {max($top, $count)}]
        lappend grid $points
        incr k
    }

    set trimmed {}
    foreach row $grid {
        lappend trimmed [lrange $row 0 [expr {$top - 1}]]
    }
    return [dict create grid $trimmed notes $notes short $short]
}

# Points that were not reached are written as "-" (see gmid::load).
proc sweep::write_table {path device context settings lengths grid notes} {
    variable width
    variable gmid_grid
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
                if {$point eq ""} {
                    lappend line -
                } else {
                    lappend line [format $format [dict get $point $field]]
                }
            }
            puts $channel [join $line " "]
        }
        puts $channel "end"
    }
    close $channel
}

proc sweep::main {argv} {
    global env
    variable contexts
    variable devices
    variable lengths
    variable vgs_step
    variable vgs_stop

    # Arguments

    set out build/gmid
    set ngspice ngspice
    set names {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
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

        if {[catch {read_data [file join $folder sweep.txt]} columns]} {
            fail $columns
        }
        set expected [expr {int(round($vgs_stop / $vgs_step)) + 1}]
        if {[llength [dict get $columns v-sweep]] != $expected} {
            fail "context $context: sweep stopped after [llength [dict get $columns v-sweep]] of $expected points"
        }

        foreach {device polarity} $devices {
            if {[catch {reduce $columns $device $lengths} result]} {
                fail "context $context, $result"
            }
            set grid [dict get $result grid]
            set notes [dict get $result notes]
            if {[llength [dict get $result short]] > 0} {
                puts stderr "sweep: $device $context: rows end early at L (gm/Id) [join [dict get $result short] {, }]"
            }
            if {$polarity eq "p"} {
                lappend notes "pfet values are magnitudes, vds and vsb too"
            }
            lappend notes "gm, gds, cgg and vdsat are the device's operating-point values, vgs is at its terminals"

            set path [file join $out ${device}_$context.gmid]
            write_table $path.tmp $device $context $settings $lengths $grid $notes

            # The written table must load, which also checks id_w for monotony.
            if {[catch {gmid::load $path.tmp} message]} {
                fail "table for $device $context is not valid: $message"
            }
            file rename -force $path.tmp $path
            puts "sweep: wrote $path"
        }
    }
}

# The procedures can be sourced by the tests without running a sweep.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sweep::main $argv
}
