* comparator start-up: preamplifier output 25 ns after preamp_en at +1 mV and -1 mV, input-referred

.param vdd=1.8 vcm=0.9 ibias=10u
.param tcycle=62.5n

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias}

* The tail is off while the plates track and preamp_en rises at the falling edge of cycle 5,
* half a cycle before the first comparison. The latch stays in reset.
venable enable_source 0 pwl(0 0 {tcycle/2} 0 {tcycle/2+100p} {vdd})
renable enable_source preamp_en 50
vclock clock_source 0 0
rclock clock_source latch_clk 50

vdiff diff 0 dc 0.001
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

* The error sought is a few microvolts at the input, under the default reltol's
* resolution of the outputs.
.option method=gear reltol=1e-5
.csparam tcycle={tcycle}

.control
save xdut.pre_p xdut.pre_n
let early_time = tcycle/2 + 25n
let late_time = tcycle/2 + 150n
let stop = tcycle/2 + 200n
set early_time = "$&early_time"
set late_time = "$&late_time"
set stop = "$&stop"

* settled value at the end of the run, with its drift over the last 50 ns
alter vdiff dc = 0.001
tran 20p $stop 0 200p
let pre_diff = v(xdut.pre_p) - v(xdut.pre_n)
meas tran plus_early find pre_diff at=$early_time
meas tran plus_late find pre_diff at=$late_time
meas tran plus_settled find pre_diff at=$stop
set plus_early = "$&plus_early"
set plus_late = "$&plus_late"
set plus_settled = "$&plus_settled"

alter vdiff dc = -0.001
tran 20p $stop 0 200p
let pre_diff = v(xdut.pre_p) - v(xdut.pre_n)
meas tran minus_early find pre_diff at=$early_time
meas tran minus_late find pre_diff at=$late_time
meas tran minus_settled find pre_diff at=$stop

let gain = ($plus_settled - minus_settled)/0.002
let plus_error = abs($plus_early - $plus_settled)
let minus_error = abs(minus_early - minus_settled)
let drift = abs($plus_late - $plus_settled)
if abs(minus_late - minus_settled) > drift
  let drift = abs(minus_late - minus_settled)
end
let error = plus_error
if minus_error > plus_error
  let error = minus_error
end

* no figure from a preamplifier with no gain or one still moving at the end
if gain > 1 and drift < 0.1*error + 1e-7
  let startup_error_uv = error/gain*1e6
  let startup_gain = gain
  echo "startup_gain = $&startup_gain"
  echo "startup_error_uv = $&startup_error_uv"
else
  echo "start-up not measured: gain $&gain, drift over the last 50 ns $&drift V"
end
.endc

.end
