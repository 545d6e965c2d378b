* comparator input noise: .noise of the preamplifier plus an estimate of the latch

.param vdd=1.8 vcm=0.9 ibias=10u

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias}
venable preamp_en 0 {vdd}
* latch held in reset, so the preamp sees its latch load
vclock latch_clk 0 0

* the bench's source resistors are noiseless, so only the comparator is counted
vdiff inp_source inp_mid dc 0 ac 1
vcommon inp_mid 0 {vcm}
vcommon_n inn_source 0 {vcm}
rinp inp_source inp 200 noisy=0
rinn inn_source inn 200 noisy=0
xtop_p inp vss sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1 m=1
xtop_n inn vss sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1 m=1

xdut vdd vss inp inn ibias preamp_en latch_clk decision comparator
cload decision vss 2f

* reads the simulation temperature into the control section
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

.control
op
let output_cm_v = (v(xdut.pre_p) + v(xdut.pre_n))/2
let kelvin = v(temperature) + 273.15
echo "output_cm_v = $&output_cm_v"
set kelvin = "$&kelvin"

ac dec 10 1k 10k
let gain = mag(v(xdut.pre_p) - v(xdut.pre_n))
let preamp_gain = gain[0]
echo "preamp_gain = $&preamp_gain"
set gain = "$&preamp_gain"

noise v(xdut.pre_p,xdut.pre_n) vdiff dec 20 1k 20G
setplot noise2
let preamp_noise_mv = onoise_total/$gain*1e3
echo "preamp_noise_mv = $&preamp_noise_mv"

* Latch estimate: kT/C on its two integrating nodes of about 5 fF, referred to its
* input by an integration gain of about 5 (gm/Id near 10 over a swing near 0.5 V),
* then to the comparator input by the preamp gain. It is an estimate, because
* ngspice has no periodic noise analysis.
let latch_noise_mv = sqrt(2*1.380649e-23*$kelvin/5e-15)/5/$gain*1e3
echo "latch_noise_mv = $&latch_noise_mv"
let input_noise_mv = sqrt(preamp_noise_mv^2 + latch_noise_mv^2)
echo "input_noise_mv = $&input_noise_mv"
.endc

.end
