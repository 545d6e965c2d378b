* whole converter on transistors, converting next to the major carries

.param period=62.5n

.include $ROOT/spice/jurvane.spice

* supply, references and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_source vrefp_bench 0 {vrefp}
vcm_source vcm_bench 0 {vcm}
vrefn_source vrefn_bench 0 {vrefn}
rrefp vrefp_bench vrefp 50
rcm vcm_bench vcm 50
rrefn vrefn_bench vrefn 50
ibias vdd ibias {ibias}

* clock, and reset released in a low phase 3.5 cycles in
vclock clock_source 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 228.7n 0 228.8n {vdd})
rreset reset_source rst_n 50

* Differential input. benches/carries.py alters vinput while the simulation is
* stopped, so the step goes through a 10 ns filter and never reaches the
* samplers as an edge that no time point saw coming.
vinput input 0 dc 0
rinput input diff 1k
cinput diff 0 10p
einp inp_source 0 vol='vcm + v(diff)/2'
einn inn_source 0 vol='vcm - v(diff)/2'
rinp inp_source vinp 200
rinn inn_source vinn 200

xdut vdd vss vinp vinn vrefp vcm vrefn ibias clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid jurvane

* logic inputs of the register that takes the code
cdata9 data9 vss 2f
cdata8 data8 vss 2f
cdata7 data7 vss 2f
cdata6 data6 vss 2f
cdata5 data5 vss 2f
cdata4 data4 vss 2f
cdata3 data3 vss 2f
cdata2 data2 vss 2f
cdata1 data1 vss 2f
cdata0 data0 vss 2f
cvalid valid vss 2f

.option method=gear klu

.end
