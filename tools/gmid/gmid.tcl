# gm/Id sizing tables: load, bilinear lookup over (gm/Id, L), inverse of id_w

package require Tcl 8.6
package provide gmid 1.0

namespace eval gmid {
    namespace export load lookup id_w gm_gds ft vdsat vgs gmid_from_id_w reach header
    variable fields {id_w gm_gds ft vdsat vgs}
    variable unreached -
    variable header_keys {device context corner temp vds vsb width axes gmid l}
    variable tables
    array set tables {}
    variable count 0
}

proc gmid::Fail {code message} {
    return -code error -errorcode [list GMID $code] $message
}

proc gmid::Number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        Fail SYNTAX "$where: \"$text\" is not a number"
    }
    if {abs($text) == Inf} {
        Fail SYNTAX "$where: \"$text\" is not a finite number"
    }
    return [expr {double($text)}]
}

proc gmid::Axis {words where} {
    if {[llength $words] < 2} {
        Fail SYNTAX "$where: an axis needs at least two values"
    }
    set values {}
    foreach word $words {
        lappend values [Number $word $where]
    }
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values [expr {$i - 1}]]} {
            Fail SYNTAX "$where: axis values must increase strictly"
        }
    }
    return $values
}

proc gmid::SameValues {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {abs($x - $y) > 1e-9 * max(1.0, abs($x))} {
            return 0
        }
    }
    return 1
}

# Reading

# A row holds one value per gm/Id of the axis. A point that the sweep did not
# reach on the strong-inversion side of the device's first gm/Id peak is
# written as "-". Such points may only end a row, must sit at the same places
# in every field, and leave at least two values in the row. A table that
# breaks these rules is refused as garbled.
proc gmid::load {path} {
    variable fields
    variable header_keys
    variable tables
    variable count
    variable unreached

    if {[catch {open $path r} channel]} {
        Fail FILE "cannot read gm/Id table $path: $channel"
    }
    set text [read $channel]
    close $channel

    set header [dict create]
    set notes {}
    set data [dict create]
    set block ""
    set rows {}
    set number 0

    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            Fail SYNTAX "$where: unreadable line"
        }
        set key [lindex $line 0]
        set words [lrange $line 1 end]

        if {$block ne ""} {
            if {$key eq "end"} {
                dict set data $block $rows
                set block ""
                set rows {}
            } else {
                lappend rows [list $where $line]
            }
            continue
        }

        switch -- $key {
            field {
                if {[llength $words] < 1} {
                    Fail SYNTAX "$where: field without a name"
                }
                set block [lindex $words 0]
                if {$block ni $fields} {
                    Fail SYNTAX "$where: unknown field \"$block\""
                }
                if {[dict exists $data $block]} {
                    Fail SYNTAX "$where: field $block given twice"
                }
            }
            note {
                lappend notes [join $words]
            }
            default {
                if {$key ni $header_keys} {
                    Fail SYNTAX "$where: unknown header \"$key\""
                }
                if {[dict exists $header $key]} {
                    Fail SYNTAX "$where: header $key given twice"
                }
                if {[dict size $data] > 0} {
                    Fail SYNTAX "$where: header $key after the first field"
                }
                switch -- $key {
                    axes {
                        if {$words eq {l gmid}} {
                            Fail AXES "$where: axes declared as \"l gmid\", expected \"gmid l\" (swapped axes)"
                        }
                        if {$words ne {gmid l}} {
                            Fail SYNTAX "$where: axes must be \"gmid l\", got \"$words\""
                        }
                        dict set header axes $words
                    }
                    gmid - l {
                        dict set header $key [Axis $words $where]
                    }
                    temp - vds - vsb - width {
                        if {[llength $words] != 1} {
                            Fail SYNTAX "$where: $key takes one value"
                        }
                        dict set header $key [Number [lindex $words 0] $where]
                    }
                    default {
                        if {[llength $words] != 1} {
                            Fail SYNTAX "$where: $key takes one word"
                        }
                        dict set header $key [lindex $words 0]
                    }
                }
            }
        }
    }
    if {$block ne ""} {
        Fail SYNTAX "$path: field $block has no end line"
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            Fail SYNTAX "$path: missing header $key"
        }
    }
    foreach field $fields {
        if {![dict exists $data $field]} {
            Fail SYNTAX "$path: missing field $field"
        }
    }

    set gmid_axis [dict get $header gmid]
    set l_axis [dict get $header l]
    set columns [llength $gmid_axis]
    dict set header notes $notes

    # Grids

    set grids [dict create]
    set reach {}
    foreach field $fields {
        set rows [dict get $data $field]
        set labels {}
        set lengths {}
        foreach row $rows {
            lappend labels [lindex $row 1 0]
            lappend lengths [expr {[llength [lindex $row 1]] - 1}]
        }
        if {[llength $rows] != [llength $l_axis] || [lsort -unique $lengths] ne $columns} {
            # A block that reads as one row per gm/Id value was written for the other axis order.
            set transposed [expr {[llength $rows] == $columns
                && [lsort -unique $lengths] eq [llength $l_axis]}]
            if {$transposed && ![catch {SameValues $labels $gmid_axis} same] && $same} {
                Fail AXES "$path: field $field is shaped gm/Id by L, expected one row per L (swapped axes)"
            }
            if {[llength $rows] != [llength $l_axis]} {
                Fail SYNTAX "$path: field $field has [llength $rows] rows, expected [llength $l_axis] (one per L)"
            }
            foreach row $rows length $lengths {
                if {$length != $columns} {
                    Fail SYNTAX "[lindex $row 0]: row has $length values, expected $columns (one per gm/Id)"
                }
            }
        }
        set grid {}
        foreach row $rows length $l_axis {
            set where [lindex $row 0]
            set label [Number [lindex $row 1 0] $where]
            if {abs($label - $length) > 1e-9 * max(1.0, abs($length))} {
                if {[lsearch -real $gmid_axis $label] >= 0} {
                    Fail AXES "$where: row labelled $label where L = $length is due (swapped axes)"
                }
                Fail SYNTAX "$where: row labelled $label where L = $length is due"
            }
            set values {}
            set reached 0
            foreach word [lrange [lindex $row 1] 1 end] gm_id $gmid_axis {
                if {$word eq $unreached} {
                    lappend values $unreached
                    continue
                }
                if {[llength $values] > $reached} {
                    Fail SYNTAX "$where: a value at gm/Id $gm_id follows a point that was not reached"
                }
                lappend values [Number $word $where]
                incr reached
            }
            if {$reached < 2} {
                Fail SYNTAX "$where: row reaches $reached of its points, at least 2 are needed"
            }
            if {$field eq [lindex $fields 0]} {
                lappend reach $reached
            } elseif {$reached != [lindex $reach [llength $grid]]} {
                Fail SYNTAX "$where: field $field reaches $reached points at L = $length,\
                    [lindex $fields 0] reaches [lindex $reach [llength $grid]]"
            }
            lappend grid $values
        }
        dict set grids $field $grid
    }

    # Current density must fall as gm/Id rises, or the inverse is ambiguous.
    foreach length $l_axis values [dict get $grids id_w] reached $reach {
        for {set i 1} {$i < $reached} {incr i} {
            set previous [lindex $values [expr {$i - 1}]]
            if {[lindex $values $i] >= $previous} {
                Fail MONOTONE "$path: id_w is not monotone in gm/Id at L = $length\
                    (gm/Id [lindex $gmid_axis [expr {$i - 1}]] to [lindex $gmid_axis $i])"
            }
        }
    }

    set handle gmid[incr count]
    set tables($handle) [dict create header $header grids $grids path $path]
    return $handle
}

# Queries

proc gmid::Table {handle} {
    variable tables
    if {![info exists tables($handle)]} {
        Fail HANDLE "no gm/Id table loaded as \"$handle\""
    }
    return $tables($handle)
}

proc gmid::header {handle key} {
    set table [Table $handle]
    if {$key eq "path"} {
        return [dict get $table path]
    }
    set header [dict get $table header]
    if {![dict exists $header $key]} {
        Fail HANDLE "gm/Id table has no header $key"
    }
    return [dict get $header $key]
}

# Index of the cell that holds value, and the fraction across it.
proc gmid::Bracket {axis value name path} {
    set last [expr {[llength $axis] - 1}]
    if {![string is double -strict $value]} {
        Fail QUERY "$name \"$value\" is not a number"
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        Fail GRID "$name = $value is outside the grid of $path ([lindex $axis 0] to [lindex $axis end])"
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$value <= [lindex $axis [expr {$i + 1}]]} {
            break
        }
    }
    set low [lindex $axis $i]
    set high [lindex $axis [expr {$i + 1}]]
    return [list $i [expr {($value - $low) / ($high - $low)}]]
}

# One row over the gm/Id axis, interpolated along L. A row on the L grid is
# taken alone, so the points its neighbour did not reach do not matter there.
proc gmid::Row {table field length} {
    variable unreached
    set l_axis [dict get $table header l]
    lassign [Bracket $l_axis $length L [dict get $table path]] j t
    set grid [dict get $table grids $field]
    if {$t == 0.0} {
        return [lindex $grid $j]
    }
    if {$t == 1.0} {
        return [lindex $grid [expr {$j + 1}]]
    }
    set row {}
    foreach a [lindex $grid $j] b [lindex $grid [expr {$j + 1}]] {
        if {$a eq $unreached || $b eq $unreached} {
            lappend row $unreached
        } else {
            lappend row [expr {$a * (1.0 - $t) + $b * $t}]
        }
    }
    return $row
}

# Values of a row up to its first point that was not reached
proc gmid::Reached {row} {
    variable unreached
    set end [lsearch -exact $row $unreached]
    if {$end < 0} {
        return $row
    }
    return [lrange $row 0 [expr {$end - 1}]]
}

proc gmid::reach {handle length} {
    set table [Table $handle]
    set row [Reached [Row $table id_w $length]]
    return [lindex [dict get $table header gmid] [expr {[llength $row] - 1}]]
}

proc gmid::lookup {handle field gm_id length} {
    variable fields
    variable unreached
    if {$field ni $fields} {
        Fail QUERY "unknown field \"$field\", expected one of $fields"
    }
    set table [Table $handle]
    set gmid_axis [dict get $table header gmid]
    set path [dict get $table path]
    lassign [Bracket $gmid_axis $gm_id gm/Id $path] i u
    set row [Row $table $field $length]
    set a [lindex $row $i]
    set b [lindex $row [expr {$i + 1}]]
    if {($u < 1.0 && $a eq $unreached) || ($u > 0.0 && $b eq $unreached)} {
        Fail GRID "gm/Id = $gm_id at L = $length was not reached in $path\
            (reached up to gm/Id [lindex $gmid_axis [expr {[llength [Reached $row]] - 1}]] there)"
    }
    if {$u == 0.0} {
        return $a
    }
    if {$u == 1.0} {
        return $b
    }
    return [expr {$a * (1.0 - $u) + $b * $u}]
}

apply {{} {
    foreach field $::gmid::fields {
        proc ::gmid::$field {handle gm_id length} \
            "::gmid::lookup \$handle $field \$gm_id \$length"
    }
}}

proc gmid::gmid_from_id_w {handle density length} {
    set table [Table $handle]
    set gmid_axis [dict get $table header gmid]
    set path [dict get $table path]
    if {![string is double -strict $density]} {
        Fail QUERY "id_w \"$density\" is not a number"
    }
    set full [Row $table id_w $length]
    set row [Reached $full]
    if {$density < [lindex $row end] && [llength $row] < [llength $full]} {
        Fail GRID "id_w = $density at L = $length lies beyond the points reached in $path\
            (down to [lindex $row end] at gm/Id [lindex $gmid_axis [expr {[llength $row] - 1}]])"
    }
    if {$density > [lindex $row 0] || $density < [lindex $row end]} {
        Fail GRID "id_w = $density is outside the grid of $path at L = $length\
            ([lindex $row end] to [lindex $row 0])"
    }
    for {set i 0} {$i < [llength $row] - 1} {incr i} {
        set high [lindex $row $i]
        set low [lindex $row [expr {$i + 1}]]
        if {$density >= $low} {
            set u [expr {($high - $density) / ($high - $low)}]
            set g0 [lindex $gmid_axis $i]
            set g1 [lindex $gmid_axis [expr {$i + 1}]]
            return [expr {$g0 + $u * ($g1 - $g0)}]
        }
    }
    Fail GRID "id_w = $density is outside the grid of $path at L = $length"
}
