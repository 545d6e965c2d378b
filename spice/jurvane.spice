* Jurvane converter top level

.subckt jurvane vdd vss vinp vinn vrefp vcm vrefn ibias clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid

* Samplers
xsample_p vdd vss vinp top_p sample sampler
xsample_n vdd vss vinn top_n sample sampler

* Arrays
xarray_p top_p bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 vcm vss cdac
xarray_n top_n bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vcm vss cdac

* Drivers, p side
* Switch widths halve with each bit down to bit 4, which keeps every bit's
* time constant between 2 and 3 ns at ss_cold and cap high. Bits 3 to 0 keep
* the smallest sizes.
xdriver_p8 vdd vss hold_cm8 up_p8 vrefp vcm vrefn bot_p8 dac_driver wrefp=16 wrefn=8 wcmp=24 wcmn=12
xdriver_p7 vdd vss hold_cm7 up_p7 vrefp vcm vrefn bot_p7 dac_driver wrefp=8 wrefn=4 wcmp=12 wcmn=6
xdriver_p6 vdd vss hold_cm6 up_p6 vrefp vcm vrefn bot_p6 dac_driver wrefp=4 wrefn=2 wcmp=6 wcmn=3
xdriver_p5 vdd vss hold_cm5 up_p5 vrefp vcm vrefn bot_p5 dac_driver wrefp=2 wrefn=1 wcmp=3 wcmn=1.5
xdriver_p4 vdd vss hold_cm4 up_p4 vrefp vcm vrefn bot_p4 dac_driver wrefp=1 wrefn=0.5 wcmp=1.5 wcmn=0.75
xdriver_p3 vdd vss hold_cm3 up_p3 vrefp vcm vrefn bot_p3 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5
xdriver_p2 vdd vss hold_cm2 up_p2 vrefp vcm vrefn bot_p2 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5
xdriver_p1 vdd vss hold_cm1 up_p1 vrefp vcm vrefn bot_p1 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5
xdriver_p0 vdd vss hold_cm0 up_p0 vrefp vcm vrefn bot_p0 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5

* Drivers, n side
xdriver_n8 vdd vss hold_cm8 up_n8 vrefp vcm vrefn bot_n8 dac_driver wrefp=16 wrefn=8 wcmp=24 wcmn=12
xdriver_n7 vdd vss hold_cm7 up_n7 vrefp vcm vrefn bot_n7 dac_driver wrefp=8 wrefn=4 wcmp=12 wcmn=6
xdriver_n6 vdd vss hold_cm6 up_n6 vrefp vcm vrefn bot_n6 dac_driver wrefp=4 wrefn=2 wcmp=6 wcmn=3
xdriver_n5 vdd vss hold_cm5 up_n5 vrefp vcm vrefn bot_n5 dac_driver wrefp=2 wrefn=1 wcmp=3 wcmn=1.5
xdriver_n4 vdd vss hold_cm4 up_n4 vrefp vcm vrefn bot_n4 dac_driver wrefp=1 wrefn=0.5 wcmp=1.5 wcmn=0.75
xdriver_n3 vdd vss hold_cm3 up_n3 vrefp vcm vrefn bot_n3 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5
xdriver_n2 vdd vss hold_cm2 up_n2 vrefp vcm vrefn bot_n2 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5
xdriver_n1 vdd vss hold_cm1 up_n1 vrefp vcm vrefn bot_n1 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5
xdriver_n0 vdd vss hold_cm0 up_n0 vrefp vcm vrefn bot_n0 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5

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

.include $ROOT/spice/sar_logic.spice
