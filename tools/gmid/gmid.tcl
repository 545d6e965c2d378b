# gm/Id sizing tables: load, bilinear lookup over (gm/Id, L), inverse of id_w

package require Tcl 8.6
package provide gmid 1.0

namespace eval gmid {
    namespace export load lookup id_w gm_gds ft vdsat vgs gmid_from_id_w header
    variable fields {id_w gm_gds ft vdsat vgs}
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

proc gmid::load {path} {
    variable fields
    variable header_keys
    variable tables
    variable count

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
            foreach word [lrange [lindex $row 1] 1 end] {
                lappend values [Number $word $where]
            }
            lappend grid $values
        }
        dict set grids $field $grid
    }

    # Current density must fall as gm/Id rises, or the inverse is ambiguous.
    foreach length $l_axis values [dict get $grids id_w] {
        for {set i 1} {$i < $columns} {incr i} {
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

# One row over the gm/Id axis, interpolated along L.
proc gmid::Row {table field length} {
    set l_axis [dict get $table header l]
    lassign [Bracket $l_axis $length L [dict get $table path]] j t
    set grid [dict get $table grids $field]
    set row {}
    foreach a [lindex $grid $j] b [lindex $grid [expr {$j + 1}]] {
        lappend row [expr {$a * (1.0 - $t) + $b * $t}]
    }
    return $row
}

proc gmid::lookup {handle field gm_id length} {
    variable fields
    if {$field ni $fields} {
        Fail QUERY "unknown field \"$field\", expected one of $fields"
    }
    set table [Table $handle]
    set gmid_axis [dict get $table header gmid]
    lassign [Bracket $gmid_axis $gm_id gm/Id [dict get $table path]] i u
    set row [Row $table $field $length]
    set a [lindex $row $i]
    set b [lindex $row [expr {$i + 1}]]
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
    set row [Row $table id_w $length]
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
