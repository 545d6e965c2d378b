# One array unit alone with its share of the column strap, extracted by the array's rules

drc off
load cdac_lone_unit -silent

set here [file dirname [info script]]
source [file join $here primitives.tcl]
source [file join $here cdac_unit.tcl]

# The strap spans one row pitch, as it does in a column of the array
set pitch_y 4.8
unit 0 0
path m4 $strap 0 [expr {-$pitch_y / 2.0}] 0 [expr {$pitch_y / 2.0}]

label_port top m4 0 0
label_port bot m3 [expr {-$half_cap}] [expr {-$half_cap - $plate_tab / 2.0}]

select top cell
extract all
ext2spice cthresh 0
ext2spice -o cdac_lone_unit.spice
quit -noprompt
