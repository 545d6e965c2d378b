# Drawing primitives shared by the layout scripts, in um on the 5 nm grid

proc u {value} {format %.3fum [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y width {height ""}} {
    if {$height eq ""} {set height $width}
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Manhattan path with square ends
proc path {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# m1 tall and m2 wide unless told otherwise (v or h)
proc via1 {x y {m1dir v} {m2dir h}} {
    foreach layer {m1 m2} dir [list $m1dir $m2dir] {
        if {$dir eq "v"} {pad $layer $x $y 0.26 0.32} else {pad $layer $x $y 0.32 0.26}
    }
    pad via1 $x $y 0.26
}
proc via2 {x y} {pad m2 $x $y 0.38; pad m3 $x $y 0.38; pad via2 $x $y 0.28}
proc via3 {x y} {pad m3 $x $y 0.5; pad m4 $x $y 0.42; pad via3 $x $y 0.32}
proc via12 {x y} {via1 $x $y; via2 $x $y}
proc via23 {x y} {via2 $x $y; via3 $x $y}

proc m1 {args} {path m1 0.23 {*}$args}
proc m2 {args} {path m2 0.26 {*}$args}
proc m3 {args} {path m3 0.3 {*}$args}
proc m4 {args} {path m4 0.4 {*}$args}

proc label_port {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name center $layer
    port make
}

# Substrate (p) or well (n) tie strip from x1,y1 to x2,y2, with li and m1 on top
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {lassign {psd psc} diffusion contact} else {lassign {nsd nsc} diffusion contact}
    set horizontal [expr {abs($x2 - $x1) >= abs($y2 - $y1)}]
    path $diffusion 0.41 $x1 $y1 $x2 $y2
    path li 0.17 $x1 $y1 $x2 $y2
    path m1 0.23 $x1 $y1 $x2 $y2
    if {$horizontal} {
        lassign [list [expr {min($x1, $x2) + 0.1}] [expr {max($x1, $x2) - 0.1}]] x1 x2
    } else {
        lassign [list [expr {min($y1, $y2) + 0.1}] [expr {max($y1, $y2) - 0.1}]] y1 y2
    }
    path $contact 0.17 $x1 $y1 $x2 $y2
    path mcon 0.17 $x1 $y1 $x2 $y2
}
