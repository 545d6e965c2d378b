# Check of written gm/Id tables against the sweep data they came from
#
# tclsh tools/gmid/check_tables.tcl TABLE ...

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require gmid
source [file join $here sweep.tcl]

namespace eval check {}

# Index of the last sweep point at or below vgs, by bisection
proc check::Segment {values vgs} {
    set low 0
    set high [expr {[llength $values] - 1}]
    if {$vgs < [lindex $values 0] || $vgs > [lindex $values end]} {
        return -1
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] <= $vgs} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Faults of one table. Every reached point must lie on the strong-inversion
# side of the row's first gm/Id peak in the sweep data, vgs must fall as gm/Id
# rises, and id_w must match the data at that vgs. The data defaults to the
# sweep folder beside the table.
proc check::table {path {data ""}} {
    set handle [gmid::load $path]
    set device [gmid::header $handle device]
    if {![regexp {^sky130_fd_pr__([np]fet_01v8)$} $device -> name]} {
        error "$path: device $device is not one that the sweep writes"
    }
    if {$data eq ""} {
        set data [file join [file dirname $path] sweep [gmid::header $handle context] sweep.txt]
    }
    set columns [sweep::read_data $data]
    set sweep_vgs [dict get $columns v-sweep]
    set last [expr {[llength $sweep_vgs] - 1}]
    set width [gmid::header $handle width]

    set faults {}
    set k 0
    foreach length [gmid::header $handle l] {
        foreach quantity {gm id} {
            set probe [sweep::probe $name $k $quantity]
            if {![dict exists $columns $probe]} {
                error "$data: no column $probe for L = $length"
            }
            set $quantity [dict get $columns $probe]
        }
        set ratio {}
        foreach a $gm b $id {
            set b [expr {abs($b)}]
            lappend ratio [expr {$b > 0 ? abs($a) / $b : 0.0}]
        }

        # Lowest point from which gm/Id falls all the way to the top of the sweep
        set steady $last
        while {$steady > 0 && [lindex $ratio [expr {$steady - 1}]] >= [lindex $ratio $steady]} {
            incr steady -1
        }

        set previous Inf
        set reach [gmid::reach $handle $length]
        foreach gm_id [gmid::header $handle gmid] {
            if {$gm_id > $reach} {
                break
            }
            set where "L = $length, gm/Id $gm_id"
            set vgs [gmid::vgs $handle $gm_id $length]
            if {$vgs >= $previous} {
                lappend faults "$where: vgs $vgs V does not fall as gm/Id rises"
            }
            set previous $vgs

            # Stored vgs has five decimals, so it may sit a little below its segment.
            set i [Segment $sweep_vgs [expr {$vgs + 1e-5}]]
            if {$i < 0} {
                lappend faults "$where: vgs $vgs V is outside the sweep data"
                continue
            }
            set i [expr {min($i, $last - 1)}]
            if {$i < $steady} {
                lappend faults [format "%s: |VGS| %.5f V lies below the first gm/Id peak (%.2f at |VGS| %.3f V)" \
                    $where $vgs [lindex $ratio $steady] [lindex $sweep_vgs $steady]]
            }
            set v0 [lindex $sweep_vgs $i]
            set v1 [lindex $sweep_vgs [expr {$i + 1}]]
            set a [expr {abs([lindex $id $i])}]
            set b [expr {abs([lindex $id [expr {$i + 1}]])}]
            set density [expr {($a + ($vgs - $v0) / ($v1 - $v0) * ($b - $a)) / $width}]
            set stored [gmid::id_w $handle $gm_id $length]
            if {abs($density - $stored) > 1e-3 * $stored} {
                lappend faults [format "%s: id_w %.4e A/um differs from %.4e A/um in the sweep data at that vgs" \
                    $where $stored $density]
            }
        }
        incr k
    }
    return $faults
}

proc check::main {paths} {
    if {[llength $paths] == 0} {
        puts stderr "check_tables: no tables given"
        exit 1
    }
    set failed 0
    foreach path $paths {
        if {[catch {check::table $path} faults]} {
            puts stderr "check_tables: $faults"
            set failed 1
            continue
        }
        foreach fault $faults {
            puts stderr "check_tables: $path: $fault"
            set failed 1
        }
        if {[llength $faults] == 0} {
            puts "check_tables: $path: every point lies on the strong-inversion side of the sweep data"
        }
    }
    exit $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    check::main $argv
}
