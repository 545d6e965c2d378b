# Comparator preamplifier sizes from the gm/Id tables
#
# tclsh tools/gmid/size_comparator.tcl ?-tables DIR? ?-unit FINGERS?

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require gmid

# Targets

set ibias 10e-6
set tail_ratio 4
set tail_mirror_min 0.88
set finger_width 2.0
set pair_finger_width 4.0
set pair_finger_step 4
set pair_area_min 22.0
set pair_gmid_ff_hot_min 15.4
set pair_gmid_ff_hot_goal 17.5
set headroom_max 0.75
set headroom_margin 0.05
set load_width 1.41
set load_stripes 6
set load_ss_hot_max 30.5e3
set gain_min 7.0
set output_cm_min 1.1

# Offset budget. The kit's Vth mismatch is A_VT / sqrt(W L) times a geometry
# factor of each instance, and an extracted finger is an instance of its own.
# The latch terms are referred to the input through the preamp gain at tt. The
# cross-coupled nfets' share was measured on the extraction at about a third
# of what their Vth sigma over the gain gives, and the pfets and loads are
# measured shares.
set nfet_avt 3.36
set offset_target 1.4
set latch_pair {fingers 1 width 4.0 length 0.5}
set latch_cross {fingers 1 width 2.0 length 0.5}
set cross_share 0.33
set pfet_offset 0.07
set load_offset 0.1

set corners {
    tt      {table pair    process tt res nom  temp 27  vdd 1.8}
    ss_cold {table ss_cold process ss res high temp 0   vdd 1.71}
    ss_hot  {table ss_hot  process ss res high temp 100 vdd 1.71}
    ff_hot  {table ff_hot  process ff res low  temp 100 vdd 1.89}
}

proc fail {message} {
    puts stderr "size_comparator: $message"
    exit 1
}

set folder build/gmid
set unit_fingers 5
foreach {option value} $argv {
    switch -- $option {
        -tables {set folder $value}
        -unit {set unit_fingers $value}
        default {fail "unknown option $option"}
    }
}
if {![string is integer -strict $unit_fingers] || $unit_fingers < 1} {
    fail "-unit takes a finger count"
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

foreach context {tt pair tail ss_cold ss_hot ff_hot} {
    if {[catch {gmid::load [file join $folder nfet_01v8_$context.gmid]} table]} {
        fail $table
    }
    set nfet($context) $table
}

set lengths [gmid::header $nfet(tt) l]
set tail_current [expr {$tail_ratio * $ibias}]
set pair_current [expr {$tail_current / 2}]

# gm/Id of a density in a table, and a field read there
proc operating {context density length field} {
    global nfet
    set g [gmid::gmid_from_id_w $nfet($context) $density $length]
    return [gmid::lookup $nfet($context) $field $g $length]
}

proc density_gmid {context density length} {
    global nfet
    return [gmid::gmid_from_id_w $nfet($context) $density $length]
}

# A field at ss_cold for a device whose own context is at tt: the context's
# value plus the shift from tt to ss_cold at VSB 0 and VDS 0.9 V.
proc at_ss_cold {context density length field} {
    expr {[operating $context $density $length $field]
        + [operating ss_cold $density $length $field]
        - [operating tt $density $length $field]}
}

proc um {value} {format %.2f $value}

proc geometry_factor {width length} {
    expr {(0.008 * 8 / $length + 0.992) * (0.035 * 7 / $width + 0.965) * (0.001 * 56 / ($width * $length) + 0.999)}
}

# Differential Vth sigma in mV of a pair of devices of nf fingers each
proc pair_sigma {fingers width length} {
    global nfet_avt
    expr {sqrt(2) * $nfet_avt * [geometry_factor $width $length] / sqrt($fingers * $width * $length)}
}
proc micro {value} {format %.2f [expr {$value * 1e6}]}

# Rules

puts "Rules"
puts "  pair: fewest $pair_finger_width um fingers, a multiple of $pair_finger_step for the two-row ABBA common centroid,\
    for WL >= $pair_area_min um^2, at the grid L with the lowest\
    offset among those whose gm/Id at ff_hot is >= $pair_gmid_ff_hot_goal (10% over the gain row there)"
puts "  tail and diode: $tail_ratio units and 1 unit of $unit_fingers x $finger_width um at the shortest grid L whose tail,\
    at the diode's VGS and VDS 0.2 V, carries at least [expr {round($tail_mirror_min * 100)}]% of $tail_ratio times ibias"
puts "  load: $load_stripes stripes of res_high_po $load_width um wide in series, the longest stripe on a 0.01 um step with R <= [expr {$load_ss_hot_max / 1e3}] kohm at ss_hot"
puts "  ss_cold values are the bias context at tt plus the tt to ss_cold shift of the VSB 0 tables"
puts ""

# Input pair

puts "Pair candidates"
puts [format "  %6s %7s %8s %8s %8s %8s %12s %7s %9s" L fingers WL gm/Id ff_hot ss_cold "VGS ss_cold" factor "sigma mV"]
set pair {}
foreach length $lengths {
    set fingers [expr {int(ceil($pair_area_min / ($pair_finger_width * $length) - 1e-9))}]
    set fingers [expr {$pair_finger_step * int(ceil($fingers / double($pair_finger_step)))}]
    set width [expr {$fingers * $pair_finger_width}]
    set sigma [pair_sigma $fingers $pair_finger_width $length]
    set density [expr {$pair_current / $width}]
    set row [list $length $fingers [expr {$width * $length}]]
    foreach context {pair ff_hot ss_cold} {
        if {[catch {density_gmid $context $density $length} g]} {
            lappend row "-"
        } else {
            lappend row [format %.2f $g]
        }
    }
    if {[catch {at_ss_cold pair $density $length vgs} vgs]} {
        lappend row "-"
    } else {
        lappend row [format %.3f $vgs]
    }
    puts [format "  %6s %7d %8.2f %8s %8s %8s %12s %7.3f %9.3f" {*}$row [geometry_factor $pair_finger_width $length] $sigma]
    lassign [lrange $row 3 end] g_pair g_ff g_cold vgs
    if {"-" in [list $g_pair $g_ff $g_cold $vgs] || $g_ff < $pair_gmid_ff_hot_goal} {
        continue
    }
    if {$pair eq "" || $sigma < [lindex $pair 5]} {
        set pair [list $length $fingers $width $density $vgs $sigma]
    }
}
if {$pair eq ""} {
    fail "no length gives the pair gm/Id >= $pair_gmid_ff_hot_goal at ff_hot inside the tables"
}
lassign $pair pair_length pair_fingers pair_width pair_density pair_vgs_ss_cold pair_offset
set pair_gmid [density_gmid pair $pair_density $pair_length]
set pair_vgs [operating pair $pair_density $pair_length vgs]

# Tail and diode

# gm/Id at which a table's vgs equals a given value, by bisection
proc gmid_at_vgs {context vgs length} {
    global nfet
    set axis [gmid::header $nfet($context) gmid]
    set low [lindex $axis 0]
    set high [gmid::reach $nfet($context) $length]
    if {$vgs > [gmid::vgs $nfet($context) $low $length] || $vgs < [gmid::vgs $nfet($context) $high $length]} {
        return -code error "VGS $vgs V is outside the $context table at L = $length"
    }
    for {set k 0} {$k < 50} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[gmid::vgs $nfet($context) $middle $length] > $vgs} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

set diode_density [expr {$ibias / ($unit_fingers * $finger_width)}]
set tail {}
puts ""
puts "Tail candidates (pair VGS [format %.3f $pair_vgs_ss_cold] V at ss_cold)"
puts [format "  %6s %10s %10s %8s %8s %10s %10s" L "VGS diode" "gm/Id" ratio "tail uA" vdsat "sum ss_cold"]
foreach length $lengths {
    if {[catch {
        set diode_vgs [operating tt $diode_density $length vgs]
        set g [gmid_at_vgs tail $diode_vgs $length]
        set density [gmid::id_w $nfet(tail) $g $length]
        set vdsat [gmid::vdsat $nfet(tail) $g $length]
        set vdsat_cold [at_ss_cold tail $density $length vdsat]
    }]} {
        continue
    }
    set ratio [expr {$density / $diode_density}]
    set current [expr {$tail_ratio * $ratio * $ibias}]
    set sum [expr {$pair_vgs_ss_cold + $vdsat_cold}]
    puts [format "  %6s %10.3f %10.2f %8.3f %8.2f %10.3f %10.3f" \
        $length $diode_vgs $g $ratio [expr {$current * 1e6}] $vdsat $sum]
    if {$tail eq "" && $ratio >= $tail_mirror_min} {
        set tail [list $length $ratio $g $density $vdsat $vdsat_cold $sum]
    }
}
if {$tail eq ""} {
    fail "no tail length inside the tables carries [expr {round($tail_mirror_min * 100)}]% of its current"
}
lassign $tail tail_length tail_mirror tail_gmid tail_density tail_vdsat tail_vdsat_cold headroom
set tail_predicted [expr {$tail_ratio * $tail_mirror * $ibias}]
set diode_gmid [density_gmid tt $diode_density $tail_length]
set diode_vdsat [operating tt $diode_density $tail_length vdsat]
set diode_vgs [operating tt $diode_density $tail_length vgs]

# Load from the kit's res_high_po model

set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]

proc kit_text {name} {
    global kit
    set path [file join $kit $name]
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Corner parameters are written as {nominal+corner_factor*delta}, with corner_factor = 1.
proc kit_param {name parameter} {
    set pattern "\\.param\\s+$parameter\\s*=\\s*\\{(\[-0-9.eE+]+)\\+corner_factor\\*(\[-0-9.eE+]+)\\}"
    if {![regexp $pattern [kit_text $name] -> nominal delta]} {
        fail "no $parameter in $name"
    }
    return [expr {$nominal + $delta}]
}

proc kit_value {name pattern} {
    if {![regexp $pattern [kit_text $name] -> value]} {
        fail "no match for $pattern in $name"
    }
    return $value
}

set number {([-0-9.eE+]+)}
set rhead_ps [kit_value models_resistors.spice "rhead_ps\\s*=\\s*$number"]
set tc1 [kit_value models_resistors.spice "tc1sky130_fd_pr__res_generic_pobody\\s*=\\s*$number"]
set tc2 [kit_value models_resistors.spice "tc2sky130_fd_pr__res_generic_pobody\\s*=\\s*$number"]
set body_tnom [kit_value models_resistors.spice "res_generic_pobody\\}\\s+tnom\\s*=\\s*$number"]

# Geometry terms follow the sky130_fd_pr__res_high_po subcircuit, which
# puts a head of 1 square in series with the body and lengthens the body by
# 0.247 um. The load is drawn as stripes in series, each with its own head.
proc load_resistance {corner length} {
    global corners load_width load_stripes rhead_ps tc1 tc2 body_tnom
    set settings [dict get $corners $corner]
    set res [dict get $settings res]
    set sheet [kit_param parameters_res_$res.spice sw_sky130_fd_pr__res_high_po_rs]
    set head [kit_param parameters_res_$res.spice sw_poly_head_res]
    set polycd [kit_param parameters_fet_[dict get $settings process].spice sw_polycd]
    set weff [expr {$load_width - 0.001 + $polycd * 2e6 + 2 * $polycd}]
    set delta [expr {[dict get $settings temp] - $body_tnom}]
    set body [expr {$sheet * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
    return [expr {$load_stripes * ($rhead_ps * $head / ($weff + 0.1558) + $body * ($length + 0.247) / $weff)}]
}

set load_length 1.0
while {[load_resistance ss_hot [expr {$load_length + 0.01}]] <= $load_ss_hot_max} {
    set load_length [expr {$load_length + 0.01}]
}
set load_length [format %.2f $load_length]
if {[load_resistance ss_hot $load_length] > $load_ss_hot_max} {
    fail "even $load_stripes stripes of 1 um exceed [expr {$load_ss_hot_max / 1e3}] kohm at ss_hot"
}

# Report

proc device_line {name size length g current vdsat context} {
    puts [format "  %-6s %-10s %-5s %-6.2f %-7.2f %-7.1f %-7.3f %s" $name $size $length $g \
        [expr {$current * 1e6}] [expr {$g * $current * 1e6}] $vdsat $context]
}

set pair_predicted [expr {$tail_predicted / 2}]
puts ""
puts "Sizes (W is the finger width; id, gm and vdsat at tt)"
puts [format "  %-6s %-10s %-5s %-6s %-7s %-7s %-7s %s" device "nf x W" L gm/Id id_uA gm_uS vdsat table]
device_line pair "$pair_fingers x [um $pair_finger_width]" $pair_length $pair_gmid $pair_current \
    [operating pair $pair_density $pair_length vdsat] pair
device_line tail "[expr {$tail_ratio * $unit_fingers}] x [um $finger_width]" $tail_length $tail_gmid $tail_predicted $tail_vdsat tail
device_line diode "$unit_fingers x [um $finger_width]" $tail_length $diode_gmid $ibias $diode_vdsat tt
puts "  load   $load_stripes x res_high_po w=$load_width l=$load_length in series, [format %.2f [expr {[load_resistance tt $load_length] / 1e3}]] kohm at tt,\
    [format %.2f [expr {[load_resistance ss_hot $load_length] / 1e3}]] kohm at ss_hot"
puts ""
puts "  pair WL [format %.2f [expr {$pair_width * $pair_length}]] um^2 per device, diode VGS [format %.3f $diode_vgs] V at tt"
puts "  tail [format %.1f [expr {$tail_predicted * 1e6}]] uA at VDS 0.2 V against [format %.1f [expr {$tail_current * 1e6}]] uA\
    at the diode's VDS, so each pair device may carry [format %.1f [expr {$pair_predicted * 1e6}]] uA"
puts "  headroom at ss_cold: pair VGS [format %.3f $pair_vgs_ss_cold] V + tail vdsat [format %.3f $tail_vdsat_cold] V\
    = [format %.3f $headroom] V (limit $headroom_max V)"

puts ""
puts "res_high_po sheet resistance, from $kit"
foreach res {nom high low} {
    puts "  $res: [kit_param parameters_res_$res.spice sw_sky130_fd_pr__res_high_po_rs] ohm/sq\
        (sw_sky130_fd_pr__res_high_po_rs in parameters_res_$res.spice)"
}
puts "  body tc1 $tc1 and tc2 $tc2 about $body_tnom C, head $rhead_ps ohm/sq (models_resistors.spice)"

# The gain is given at 20 uA a side and at the mirrored current, whose
# density is lower, so its gm/Id is read again.
puts ""
puts "Preamplifier by corner (gm/Id, gain and output common mode at [micro $pair_current] uA, then gain at [micro $pair_predicted] uA)"
puts [format "  %-8s %7s %8s %7s %8s %9s" corner gm/Id R_kohm gain out_cm_V gain_low]
set missed {}
dict for {corner settings} $corners {
    set context [dict get $settings table]
    set g [density_gmid $context $pair_density $pair_length]
    set g_low [density_gmid $context [expr {$pair_predicted / $pair_width}] $pair_length]
    set r [load_resistance $corner $load_length]
    set gain [expr {$g * $pair_current * $r}]
    set gain_low [expr {$g_low * $pair_predicted * $r}]
    set output_cm [expr {[dict get $settings vdd] - $pair_current * $r}]
    puts [format "  %-8s %7.2f %8.2f %7.2f %8.3f %9.2f" $corner $g [expr {$r / 1e3}] $gain $output_cm $gain_low]
    if {min($gain, $gain_low) < $gain_min} {
        lappend missed "gain [format %.2f [expr {min($gain, $gain_low)}]] < $gain_min at $corner"
    }
    if {$corner eq "ss_hot" && $output_cm < $output_cm_min} {
        lappend missed "output common mode [format %.3f $output_cm] V < $output_cm_min V at ss_hot"
    }
    if {$corner eq "ff_hot" && $g < $pair_gmid_ff_hot_min} {
        lappend missed "pair gm/Id [format %.2f $g] < $pair_gmid_ff_hot_min at ff_hot"
    }
}
# Offset budget, with the latch referred through the lower tt gain
set gain_tt [expr {[density_gmid pair [expr {$pair_predicted / $pair_width}] $pair_length] * $pair_predicted * [load_resistance tt $load_length]}]
set terms [list "input pair M1, M2" $pair_fingers $pair_finger_width $pair_length $pair_offset]
foreach {label sizes share} [list "latch pair M11, M12" $latch_pair 1.0 "cross-coupled M13, M14" $latch_cross $cross_share] {
    set sigma [pair_sigma [dict get $sizes fingers] [dict get $sizes width] [dict get $sizes length]]
    lappend terms $label [dict get $sizes fingers] [dict get $sizes width] [dict get $sizes length] \
        [expr {$sigma * $share / $gain_tt}]
}
puts ""
puts "Offset budget at tt (A_VT $nfet_avt mV um, geometry factor of each drawn finger, latch over a gain of [format %.2f $gain_tt])"
puts [format "  %-24s %7s %10s %7s %9s" item fingers "W x L" factor "sigma mV"]
set total 0.0
foreach {label fingers width length sigma} $terms {
    puts [format "  %-24s %7d %10s %7.3f %9.3f" $label $fingers "[um $width] x [um $length]" [geometry_factor $width $length] $sigma]
    set total [expr {$total + $sigma * $sigma}]
}
foreach {label sigma} [list "latch pfets, measured" $pfet_offset "loads, measured" $load_offset] {
    puts [format "  %-24s %7s %10s %7s %9.3f" $label "" "" "" $sigma]
    set total [expr {$total + $sigma * $sigma}]
}
set total [expr {sqrt($total)}]
puts [format "  %-24s %7s %10s %7s %9.3f" total "" "" "" $total]
if {$total > $offset_target} {
    lappend missed "offset sigma [format %.3f $total] mV > $offset_target mV"
}

if {$headroom > $headroom_max} {
    lappend missed "pair VGS plus tail vdsat [format %.3f $headroom] V > $headroom_max V at ss_cold"
}
if {$tail_mirror < 0.95} {
    lappend missed "tail carries [format %.1f [expr {$tail_predicted * 1e6}]] uA, not [micro $tail_current] uA, at VDS 0.2 V"
}

puts ""
if {[llength $missed] > 0} {
    foreach miss $missed {
        puts "MISSED $miss"
    }
    exit 1
}
puts "All targets met on the tables."
