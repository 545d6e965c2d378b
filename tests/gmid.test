# Tests of the gm/Id table package
#
# Run from anywhere: tclsh tests/gmid.test (exits 1 on any failure)

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gmid]
lappend auto_path [file join $root tools gmid]
package require gmid

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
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

# cleanupTests resets the counters, so read them first.
set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    exit 1
}
