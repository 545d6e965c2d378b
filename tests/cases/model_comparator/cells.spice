* stand-in for the cells
.subckt comparator vdd vss inp inn ibias preamp_en latch_clk decision
.ends
