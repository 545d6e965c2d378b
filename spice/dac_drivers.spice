* DAC drivers of one array side

.subckt dac_drivers vdd vss
+ hold_cm8 hold_cm7 hold_cm6 hold_cm5 hold_cm4 hold_cm3 hold_cm2 hold_cm1 hold_cm0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 vrefp vcm vrefn
+ bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0

* Switch widths halve with each bit down to bit 4, which keeps every bit's
* time constant between 2 and 3 ns at ss_cold and cap high with the 3 um unit.
* Bits 3 to 0 keep the smallest sizes.
xdriver8 vdd vss hold_cm8 up8 vrefp vcm vrefn bot8 dac_driver wrefp=24 wrefn=12 wcmp=36 wcmn=18
xdriver7 vdd vss hold_cm7 up7 vrefp vcm vrefn bot7 dac_driver wrefp=12 wrefn=6 wcmp=18 wcmn=9
xdriver6 vdd vss hold_cm6 up6 vrefp vcm vrefn bot6 dac_driver wrefp=6 wrefn=3 wcmp=9 wcmn=4.5
xdriver5 vdd vss hold_cm5 up5 vrefp vcm vrefn bot5 dac_driver wrefp=3 wrefn=1.5 wcmp=4.5 wcmn=2.25
xdriver4 vdd vss hold_cm4 up4 vrefp vcm vrefn bot4 dac_driver wrefp=1.5 wrefn=0.75 wcmp=2.25 wcmn=1.1
xdriver3 vdd vss hold_cm3 up3 vrefp vcm vrefn bot3 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5
xdriver2 vdd vss hold_cm2 up2 vrefp vcm vrefn bot2 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5
xdriver1 vdd vss hold_cm1 up1 vrefp vcm vrefn bot1 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5
xdriver0 vdd vss hold_cm0 up0 vrefp vcm vrefn bot0 dac_driver wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5

.ends dac_drivers
