* Jurvane converter top level

.subckt jurvane vdd vss vinp vinn vrefp vcm vrefn ibias clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid

* Samplers
xsample_p vdd vss vinp top_p sample vrefn vinn sampler
xsample_n vdd vss vinn top_n sample vrefn vinp sampler

* Array sides
xside_p vdd vss top_p
+ hold_cm8 hold_cm7 hold_cm6 hold_cm5 hold_cm4 hold_cm3 hold_cm2 hold_cm1 hold_cm0
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0 vrefp vcm vrefn jurvane_side
xside_n vdd vss top_n
+ hold_cm8 hold_cm7 hold_cm6 hold_cm5 hold_cm4 hold_cm3 hold_cm2 hold_cm1 hold_cm0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 vrefp vcm vrefn jurvane_side

* Comparator
xcompare vdd vss top_p top_n ibias preamp_en latch_clk decision comparator

* Logic
xlogic vdd vss clk rst_n decision sample preamp_en latch_clk
+ hold_cm8 hold_cm7 hold_cm6 hold_cm5 hold_cm4 hold_cm3 hold_cm2 hold_cm1 hold_cm0
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ sar_logic

.ends jurvane

* One array side: the capacitor array on its top plate and the nine drivers of
* its bottom plates. The model bench measures the bit weights on this
* subcircuit, so it sees the wiring that the converter uses.
.subckt jurvane_side vdd vss top
+ hold_cm8 hold_cm7 hold_cm6 hold_cm5 hold_cm4 hold_cm3 hold_cm2 hold_cm1 hold_cm0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 vrefp vcm vrefn

xarray top bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vcm vss cdac
xdrivers vdd vss
+ hold_cm8 hold_cm7 hold_cm6 hold_cm5 hold_cm4 hold_cm3 hold_cm2 hold_cm1 hold_cm0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 vrefp vcm vrefn
+ bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 dac_drivers

.ends jurvane_side

.include $ROOT/spice/sar_logic.spice
