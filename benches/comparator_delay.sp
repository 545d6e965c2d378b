* comparator decision time at +1 mV and -1 mV, each after 0.5 V of the other sign

.param vdd=1.8 vcm=0.9 ibias=10u
.param tcycle=62.5n

* supply, bias and controls
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias}
vclock clock_source 0 pulse(0 {vdd} {tcycle} 100p 100p {tcycle/2-100p} {tcycle})
rclock clock_source latch_clk 50
venable enable_source 0 pwl(0 0 {tcycle/2} 0 {tcycle/2+100p} {vdd})
renable enable_source preamp_en 50

* inputs: -0.5 V, +1 mV, +0.5 V, -1 mV in cycles 6 to 9, changed while the latch resets
vdiff diff 0 pwl(0 -0.5 {1.6*tcycle} -0.5 {1.6*tcycle+1n} 0.001 {2.6*tcycle} 0.001 {2.6*tcycle+1n} 0.5
+ {3.6*tcycle} 0.5 {3.6*tcycle+1n} -0.001)
einp inp_source 0 vol='vcm + v(diff)/2'
einn inn_source 0 vol='vcm - v(diff)/2'
rinp inp_source inp 200
rinn inn_source inn 200
* one array side on each input, 10.2 pF in the kit's MIM model
xtop_p inp vss sky130_fd_pr__cap_mim_m3_1 W=71.3 L=71.3 MF=1 m=1
xtop_n inn vss sky130_fd_pr__cap_mim_m3_1 W=71.3 L=71.3 MF=1 m=1

xdut vdd vss inp inn ibias preamp_en latch_clk decision comparator
* About 150 um of met2 to the logic at 0.13 fF/um, and the D input of a
* sky130_fd_sc_hd__dfxtp_1 (1.7 fF in the kit's tt Liberty)
cload decision vss 22f

.option method=gear
.csparam half={vdd/2}
.csparam tcycle={tcycle}

.control
tran 20p 288n

* decisions in the +1 mV and -1 mV cycles, which start at 2 and 4 tcycle
let plus_start = 2*tcycle - 1n
let minus_start = 4*tcycle - 1n
let plus_end = 2.45*tcycle
let minus_end = 4.45*tcycle
meas tran plus_decision find v(decision) at=$&plus_end
meas tran minus_decision find v(decision) at=$&minus_end
meas tran rise_delay trig v(latch_clk) val=$&half td=$&plus_start rise=1 targ v(decision) val=$&half td=$&plus_start rise=1
meas tran fall_delay trig v(latch_clk) val=$&half td=$&minus_start rise=1 targ v(decision) val=$&half td=$&minus_start fall=1

* preamp gain and output common mode just before the two small comparisons
let pre_diff = v(xdut.pre_p) - v(xdut.pre_n)
let pre_cm = (v(xdut.pre_p) + v(xdut.pre_n))/2
let plus_edge = 2*tcycle - 0.5n
let minus_edge = 4*tcycle - 0.5n
meas tran plus_out find pre_diff at=$&plus_edge
meas tran minus_out find pre_diff at=$&minus_edge
meas tran out_cm find pre_cm at=$&plus_edge
let preamp_gain = (plus_out - minus_out)/0.002
let output_cm_v = out_cm
echo "preamp_gain = $&preamp_gain"
meas tran pair_source find v(xdut.common) at=$&plus_edge
meas tran tail_drain find v(xdut.tail) at=$&plus_edge
let pair_vgs_v = 0.9 - pair_source
echo "pair_vgs_v = $&pair_vgs_v"
echo "tail_vds_v = $&tail_drain"
echo "output_cm_v = $&output_cm_v"

* no figure unless both small decisions have the right sign
if plus_decision > half and minus_decision < half
  let decision_ns = rise_delay*1e9
  if fall_delay > rise_delay
    let decision_ns = fall_delay*1e9
  end
  echo "decision_ns = $&decision_ns"
else
  echo "wrong decision: +1 mV gave $&plus_decision V, -1 mV gave $&minus_decision V"
end
.endc

.end
