* comparator input offset, found by bisection on one mismatch sample

.param vdd=1.8 vcm=0.9 ibias=10u
.param tcycle=62.5n

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias}
vclock clock_source 0 pulse(0 {vdd} {tcycle} 100p 100p {tcycle/2-100p} {tcycle})
rclock clock_source latch_clk 50
venable enable_source 0 pulse(0 {vdd} {tcycle/2} 100p 100p 1 2)
renable enable_source preamp_en 50

vdiff diff 0 dc 0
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

.option method=gear reltol=1e-5
.csparam half={vdd/2}
.csparam tcycle={tcycle}

.control
save decision
set low = -0.02
set high = 0.02
let decide = 1.45*tcycle
let stop = 1.5*tcycle
set decide = "$&decide"
set stop = "$&stop"
set half = "$&half"

* the offset lies where the decision turns from 0 to 1
* At a 200 ps largest step the default reltol left a sample's offset 10 to
* 32 uV from a 5 ps run, and reltol=1e-5 brings it back.
alter vdiff dc = $low
tran 20p $stop 0 200p
meas tran low_decision find v(decision) at=$decide
set low_decision = "$&low_decision"
alter vdiff dc = $high
tran 20p $stop 0 200p
meas tran high_decision find v(decision) at=$decide
if $low_decision > $half or high_decision < $half
  echo "offset outside +-20 mV: $low_decision V at -20 mV, $&high_decision V at +20 mV"
else
  repeat 14
    let trial = ($low + $high)/2
    set trial = "$&trial"
    alter vdiff dc = $trial
    tran 20p $stop 0 200p
    meas tran trial_decision find v(decision) at=$decide
    if trial_decision > $half
      set high = $trial
    else
      set low = $trial
    end
  end
  let offset_mv = ($low + $high)/2*1e3
  echo "offset_mv = $&offset_mv"
end
.endc

.end
