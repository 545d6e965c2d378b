* Jurvane converter top level

.subckt jurvane vdd vss vinp vinn vrefp vcm vrefn ibias clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid

* Samplers
xsample_p vdd vss vinp top_p sample sampler
xsample_n vdd vss vinn top_n sample sampler

* Arrays
xarray_p top_p bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 vcm vss cdac
xarray_n top_n bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vcm vss cdac

* Drivers
xdrivers_p vdd vss
+ hold_cm8 hold_cm7 hold_cm6 hold_cm5 hold_cm4 hold_cm3 hold_cm2 hold_cm1 hold_cm0
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0 vrefp vcm vrefn
+ bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 dac_drivers
xdrivers_n vdd vss
+ hold_cm8 hold_cm7 hold_cm6 hold_cm5 hold_cm4 hold_cm3 hold_cm2 hold_cm1 hold_cm0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 vrefp vcm vrefn
+ bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 dac_drivers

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

.include $ROOT/spice/dac_drivers.spice
.include $ROOT/spice/sar_logic.spice
