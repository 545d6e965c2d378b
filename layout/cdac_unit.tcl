# One MIM unit of the capacitor array, shared by cdac.tcl and cdac_lone_unit.tcl

set half_cap 1.5        ;# capm is 3 x 3 um
set plate_side 0.14     ;# met3 beyond capm on the left, right and top (capm.3)
set plate_tab 0.45      ;# met3 beyond capm at the bottom, where the via2 sits

# Magic takes met4 over capm as coupling to the met3 plate beneath, which the
# real capm shields, so the top plate's met4 is one strap as narrow as m4.3
# allows over a single via3 (0.2 um cut, 0.065 um enclosure).
set strap 0.33

# capm, its via3 contact and the met3 bottom plate; the strap over the
# contact is drawn by the caller
proc unit {x y} {
    global half_cap plate_side plate_tab
    rect m3 [expr {$x - $half_cap - $plate_side}] [expr {$y - $half_cap - $plate_tab}] \
        [expr {$x + $half_cap + $plate_side}] [expr {$y + $half_cap + $plate_side}]
    pad mimcap $x $y [expr {2 * $half_cap}]
    pad mimcc $x $y 0.32
}
