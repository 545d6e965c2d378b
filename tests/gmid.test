# Tests of the gm/Id table package
#
# Run from anywhere: tclsh tests/gmid.test (exits 1 on any failure)

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gmid]
lappend auto_path [file join $root tools gmid]
package require gmid
source [file join $root tools gmid check_tables.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

proc relative {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

# Error code and message of a failing command
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

set small [gmid::load [file join $cases small.gmid]]

# Interpolation

test lookup-corner-values {grid points come back exactly} -body {
    list [gmid::vdsat $small 10 0.18] [gmid::vdsat $small 15 0.18] \
        [gmid::vdsat $small 10 0.36] [gmid::vdsat $small 15 0.36]
} -result {0.2 0.12 0.24 0.15}

test lookup-bilinear {vdsat at (12, 0.27) is 0.186 V} -body {
    set value [gmid::vdsat $small 12 0.27]
    list [near $value 0.186] $value
} -match glob -result {1 *}

test lookup-axis-order {each axis moves its own way} -body {
    # along gm/Id at L = 0.18, then along L at gm/Id 10
    list [near [gmid::vdsat $small 12 0.18] 0.168] [near [gmid::vdsat $small 10 0.27] 0.22]
} -result {1 1}

test lookup-other-fields {every field reads its own block} -body {
    list [near [gmid::id_w $small 12 0.27] 3.42] \
        [near [gmid::gm_gds $small 12 0.27] 36.0] \
        [near [gmid::ft $small 12 0.27] 1.46e10 1.0] \
        [near [gmid::vgs $small 12 0.27] 0.652]
} -result {1 1 1 1}

test lookup-header {conditions are kept} -body {
    list [gmid::header $small device] [gmid::header $small context] \
        [gmid::header $small vsb] [gmid::header $small gmid] [gmid::header $small l]
} -result {test_nfet test 0.0 {10.0 15.0} {0.18 0.36}}

# Inverse

test inverse-midpoint {id_w 3.5 at L = 0.18 maps back to gm/Id 12.5} -body {
    set value [gmid::gmid_from_id_w $small 3.5 0.18]
    list [near $value 12.5] $value
} -match glob -result {1 *}

test inverse-between-lengths {the inverse interpolates along L first} -body {
    # Row at L = 0.27 is 4.5 and 1.8, so 3.15 lies halfway.
    near [gmid::gmid_from_id_w $small 3.15 0.27] 12.5
} -result 1

test inverse-round-trip {the inverse undoes id_w} -body {
    set density [gmid::id_w $small 13.7 0.3]
    near [gmid::gmid_from_id_w $small $density 0.3] 13.7
} -result 1

# Queries outside the grid

test grid-gmid-low {gm/Id under the grid} -body {
    lindex [failure {gmid::vdsat $small 9.99 0.27}] 0
} -result {GMID GRID}

test grid-gmid-high {gm/Id over the grid} -body {
    failure {gmid::vdsat $small 15.01 0.27}
} -match glob -result {{GMID GRID} {gm/Id = 15.01 is outside the grid*}}

test grid-l-low {L under the grid} -body {
    failure {gmid::vdsat $small 12 0.17}
} -match glob -result {{GMID GRID} {L = 0.17 is outside the grid*}}

test grid-l-high {L over the grid} -body {
    lindex [failure {gmid::id_w $small 12 0.37}] 0
} -result {GMID GRID}

test grid-inverse {id_w beyond the curve at that L} -body {
    list [lindex [failure {gmid::gmid_from_id_w $small 5.01 0.18}] 0] \
        [lindex [failure {gmid::gmid_from_id_w $small 1.99 0.18}] 0] \
        [lindex [failure {gmid::gmid_from_id_w $small 3.0 0.4}] 0]
} -result {{GMID GRID} {GMID GRID} {GMID GRID}}

test query-unknown-field {a field the table does not hold} -body {
    lindex [failure {gmid::lookup $small gds 12 0.27}] 0
} -result {GMID QUERY}

# Tables that must be refused

test refuse-missing-file {a missing table} -body {
    lindex [failure {gmid::load [file join $cases no_such_table.gmid]}] 0
} -result {GMID FILE}

test refuse-bad-number {a garbled number} -body {
    failure {gmid::load [file join $cases garbled_number.gmid]}
} -match glob -result {{GMID SYNTAX} {*garbled_number.gmid:*"0.2O" is not a number}}

test refuse-row-length {a row of the wrong length} -body {
    failure {gmid::load [file join $cases garbled_row.gmid]}
} -match glob -result {{GMID SYNTAX} {*row has 3 values, expected 2*}}

test refuse-missing-field {a field left out} -body {
    failure {gmid::load [file join $cases missing_field.gmid]}
} -match glob -result {{GMID SYNTAX} {*missing field vgs}}

test refuse-unknown-header {an unknown header key} -body {
    failure {gmid::load [file join $cases unknown_header.gmid]}
} -match glob -result {{GMID SYNTAX} {*unknown header "supply"}}

test refuse-swapped-shape {data shaped for the other axis order} -body {
    failure {gmid::load [file join $cases swapped_shape.gmid]}
} -match glob -result {{GMID AXES} {*swapped axes*}}

test refuse-swapped-labels {square data labelled for the other axis order} -body {
    failure {gmid::load [file join $cases swapped_labels.gmid]}
} -match glob -result {{GMID AXES} {*swapped axes*}}

test refuse-swapped-declared {axes declared in the wrong order} -body {
    failure {gmid::load [file join $cases swapped_declared.gmid]}
} -match glob -result {{GMID AXES} {*swapped axes*}}

test refuse-non-monotone {id_w rising with gm/Id at one L} -body {
    failure {gmid::load [file join $cases nonmonotone.gmid]}
} -match glob -result {{GMID MONOTONE} {*not monotone in gm/Id at L = 0.36*}}

# Points that were not reached

set unreached [gmid::load [file join $cases unreached.gmid]]

test unreached-lookup-full-rows {rows that reach gm/Id 20 answer up to it} -body {
    list [near [gmid::vdsat $unreached 17.5 0.18] 0.10] [near [gmid::vdsat $unreached 17.5 0.5] 0.13] \
        [near [gmid::vdsat $unreached 20 0.5] 0.10]
} -result {1 1 1}

test unreached-lookup-edge {the last reached point answers, alone and between rows} -body {
    list [near [gmid::vdsat $unreached 15 0.36] 0.15] [near [gmid::vdsat $unreached 15 0.27] 0.135] \
        [near [gmid::vdsat $unreached 15 0.43] 0.155]
} -result {1 1 1}

test unreached-lookup-refused {any corner not reached fails as a query off the grid} -body {
    set codes {}
    foreach {gm_id length} {17.5 0.36  20 0.36  15.01 0.36  17.5 0.27  17.5 0.43} {
        lappend codes [lindex [failure {gmid::vdsat $unreached $gm_id $length}] 0]
    }
    set codes
} -result {{GMID GRID} {GMID GRID} {GMID GRID} {GMID GRID} {GMID GRID}}

test unreached-lookup-message {the message names the reach} -body {
    failure {gmid::vgs $unreached 17.5 0.27}
} -match glob -result {{GMID GRID} {gm/Id = 17.5 at L = 0.27 was not reached in *unreached.gmid (reached up to gm/Id 15.0 there)}}

test unreached-reach {the shorter row limits the reach on either side of it} -body {
    lmap length {0.18 0.27 0.36 0.43 0.5} {gmid::reach $unreached $length}
} -result {20.0 15.0 15.0 15.0 20.0}

test unreached-inverse-reached {the inverse answers on the reached part of a row} -body {
    list [near [gmid::gmid_from_id_w $unreached 0.85 0.5] 17.5] \
        [near [gmid::gmid_from_id_w $unreached 2.8 0.36] 12.5] \
        [near [gmid::gmid_from_id_w $unreached 2.45 0.43] 12.5]
} -result {1 1 1}

test unreached-inverse-refused {a density only a point not reached would bracket} -body {
    # Row 0.18 holds 1.0 at gm/Id 20, so 1.5 at L = 0.27 would land there.
    list [failure {gmid::gmid_from_id_w $unreached 1.5 0.27}] \
        [lindex [failure {gmid::gmid_from_id_w $unreached 1.4 0.36}] 0] \
        [lindex [failure {gmid::gmid_from_id_w $unreached 1.3 0.43}] 0]
} -match glob -result {{{GMID GRID} {id_w = 1.5 at L = 0.27 lies beyond the points reached in *(down to 1.8 at gm/Id 15.0)}} {GMID GRID} {GMID GRID}}

test refuse-unreached-middle {a value after a point that was not reached} -body {
    failure {gmid::load [file join $cases unreached_middle.gmid]}
} -match glob -result {{GMID SYNTAX} {*:15: a value at gm/Id 20.0 follows a point that was not reached}}

test refuse-unreached-mismatch {fields that disagree on the points reached} -body {
    failure {gmid::load [file join $cases unreached_mismatch.gmid]}
} -match glob -result {{GMID SYNTAX} {*field vdsat reaches 2 points at L = 0.5, id_w reaches 3}}

test refuse-unreached-single {a row with one reached point} -body {
    failure {gmid::load [file join $cases unreached_single.gmid]}
} -match glob -result {{GMID SYNTAX} {*row reaches 1 of its points, at least 2 are needed}}

# Sweep reduction on rising_sweep.txt, a pfet whose gm/Id peaks at 12.5 at
# VGS 0.5 V, dips to 10 and rises again to 24 at VGS 0 (row L = 0.15), beside
# one that rises steadily to 20.5 (row L = 0.18)

set rising [sweep::read_data [file join $cases rising_sweep.txt]]

test sweep-input-rises-again {the case does reach gm/Id 24 below its peak} -body {
    set gm [dict get $rising {@m.xp0.msky130_fd_pr__pfet_01v8[gm]}]
    set id [dict get $rising {@m.xp0.msky130_fd_pr__pfet_01v8[id]}]
    format %.1f [expr {[lindex $gm 0] / -[lindex $id 0]}]
} -result 24.0

test sweep-first-peak {the peak is found from the top of the sweep} -body {
    list [sweep::first_peak {24 18 13.5 10 11 12.5 11.5 9 7 5.5 4.5 4}] [sweep::first_peak {20 18 16 4}] \
        [sweep::first_peak {1 2 3 4}]
} -result {5 0 3}

test sweep-stops-at-peak {points beyond the first peak are not reached} -body {
    set result [sweep::resample $rising pfet_01v8 0]
    set reached {}
    set missing 0
    foreach point [dict get $result points] gm_id $sweep::gmid_grid {
        if {$point eq ""} {
            incr missing
        } else {
            lappend reached $gm_id
        }
    }
    list $reached $missing [dict get $result peak] [dict get $result peak_vgs]
} -result {{5 6 7 8 9 10 11 12} 13 12.5 0.5}

test sweep-resample-values {a crossing between sweep points is interpolated} -body {
    # gm/Id 10 lies 0.6 of the way from 11.5 at 0.6 V to 9 at 0.7 V.
    set point [lindex [dict get [sweep::resample $rising pfet_01v8 0] points] 5]
    list [near [dict get $point vgs] 0.66] [relative [dict get $point id_w] 1.82e-7] \
        [relative [dict get $point vdsat] 0.098]
} -result {1 1 1}

test sweep-reduce {rows end where each was reached, with a note each} -body {
    set result [sweep::reduce $rising pfet_01v8 {0.15 0.18}]
    set grid [dict get $result grid]
    list [llength [lindex $grid 0]] [llength [lindex $grid 1]] \
        [llength [lsearch -all -exact [lindex $grid 0] {}]] [llength [lsearch -all -exact [lindex $grid 1] {}]] \
        [dict get $result notes]
} -result {16 16 8 0 {{L = 0.15 reaches gm/Id 12, its first peak is 12.50 at |VGS| = 0.500 V} {L = 0.18 reaches gm/Id 20, the sweep ends at gm/Id 20.50}}}

test sweep-reduce-top-missed {a row that misses gm/Id 5 at the top fails} -body {
    set steep [dict create v-sweep {0.0 0.1 0.2}]
    foreach quantity {gm id gds cgg vdsat} value {{3e-9 1e-8 6e-8} {-1e-10 -1e-9 -1e-8} {1e-11 1e-10 1e-9} {2e-15 2e-15 2e-15} {0.04 0.04 0.05}} {
        dict set steep [sweep::probe pfet_01v8 0 $quantity] $value
    }
    catch {sweep::reduce $steep pfet_01v8 {0.15}} message
    set message
} -result {pfet_01v8 at L = 0.15: gm/Id 5 not reached at the top of the sweep}

# Table written from the reduction, in a file of its own under TMPDIR
proc written_table {{change {}}} {
    global rising
    set grid [dict get [sweep::reduce $rising pfet_01v8 {0.15 0.18}] grid]
    if {$change ne ""} {
        set grid [apply [list grid $change] $grid]
    }
    close [file tempfile path .gmid]
    sweep::write_table $path pfet_01v8 rising {corner tt temp 27 vds 0.9 vsb 0} {0.15 0.18} $grid {}
    return $path
}

test sweep-written-markers {points not reached are written as -} -body {
    set path [written_table]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    file delete $path
    regexp -line {^field id_w\n0\.15 (.*)$} $text -> row
    list [llength [lsearch -all -exact $row -]] [lindex $row 7]
} -result {8 5.000000e-08}

test sweep-written-queries {the written table answers up to the peak and refuses beyond} -body {
    set path [written_table]
    set handle [gmid::load $path]
    file delete $path
    list [gmid::vgs $handle 12 0.15] [gmid::vgs $handle 13 0.18] \
        [failure {gmid::vgs $handle 13 0.15}] \
        [lindex [failure {gmid::gmid_from_id_w $handle 1e-8 0.15}] 0]
} -match glob -result {0.55 0.45 {{GMID GRID} {gm/Id = 13 at L = 0.15 was not reached in * (reached up to gm/Id 12.0 there)}} {GMID GRID}}

# Check of tables against their sweep data

set data [file join $cases rising_sweep.txt]

test check-written-table {the reduction's table passes} -body {
    set path [written_table]
    set faults [check::table $path $data]
    file delete $path
    set faults
} -result {}

test check-below-peak {a point from below the first peak is caught} -body {
    check::table [file join $cases below_peak.gmid] $data
} -result {{L = 0.15, gm/Id 13.0: |VGS| 0.21429 V lies below the first gm/Id peak (12.50 at |VGS| 0.500 V)}}

test check-current {id_w twice the sweep's is caught} -body {
    set path [written_table {
        lset grid 1 0 [dict replace [lindex $grid 1 0] id_w 1.6e-6]
        return $grid
    }]
    set faults [check::table $path $data]
    file delete $path
    set faults
} -result {{L = 0.18, gm/Id 5.0: id_w 1.6000e-06 A/um differs from 8.0000e-07 A/um in the sweep data at that vgs}}

test check-vgs-order {vgs rising with gm/Id is caught} -body {
    set path [written_table {
        lset grid 0 1 [dict replace [lindex $grid 0 1] vgs 0.99]
        return $grid
    }]
    set faults [check::table $path $data]
    file delete $path
    lindex $faults 0
} -result {L = 0.15, gm/Id 6.0: vgs 0.99 V does not fall as gm/Id rises}

test check-missing-data {a table without its sweep data fails} -body {
    catch {check::table [file join $cases below_peak.gmid] [file join $cases no_such_sweep.txt]} message
    set message
} -match glob -result {no sweep data in *no_such_sweep.txt}

test check-other-device {a table the sweep does not write fails} -body {
    catch {check::table [file join $cases small.gmid] $data} message
    set message
} -match glob -result {*device test_nfet is not one that the sweep writes}

# cleanupTests resets the counters, so read them first.
set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    exit 1
}
