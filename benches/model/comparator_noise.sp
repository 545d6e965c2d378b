* comparator noise for the model: .noise of the preamplifier and the latch's own figures

* benches/model_comparator.py puts the header, the cells and a .param line with
* input_offset and input_step in place of this deck's title.

* supply and bias, preamplifier on
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias}
venable preamp_en 0 {vdd}

* latch clock: low for the preamplifier, held high for the latch probe, one edge for the latch gain
vclock_hold clock_hold 0 0
vclock clock_source clock_hold pulse(0 {vdd} 0.5n 100p 100p 2n 4n)
rclock clock_source latch_clk 50 noisy=0

* The source resistors are noiseless, so only the comparator is counted.
vdiff inp_source inp_mid dc 0 ac 1
vcommon inp_mid 0 {vcm}
vcommon_n inn_source 0 {vcm}
rinp inp_source inp 200 noisy=0
rinn inn_source inn 200 noisy=0
* one array side on each input, 10.2 pF in the kit's MIM model
xtop_p inp vss sky130_fd_pr__cap_mim_m3_1 W=71.3 L=71.3 MF=1 m=1
xtop_n inn vss sky130_fd_pr__cap_mim_m3_1 W=71.3 L=71.3 MF=1 m=1

xdut vdd vss inp inn ibias preamp_en latch_clk decision comparator
* About 150 um of met2 to the logic at 0.13 fF/um, and the D input of a
* sky130_fd_sc_hd__dfxtp_1 (1.7 fF in the kit's tt Liberty)
cload decision vss 22f

* Latch probes. The inductors hold the StrongARM nodes at their precharge level
* in the operating point and are open at every analysis frequency. In the
* transients they carry a few pA.
lhold_mid_n vdd xdut.mid_n 1e3
lhold_mid_p vdd xdut.mid_p 1e3
lhold_latch_n vdd xdut.latch_n 1e3
lhold_latch_p vdd xdut.latch_p 1e3
iprobe xdut.mid_n xdut.mid_p dc 0 ac 0

* reads the simulation temperature into the control section
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

.option method=gear
.csparam supply={vdd}
.csparam input_offset={input_offset}
.csparam input_step={input_step}

.control
* preamplifier, latch held in reset
op
let kelvin = v(temperature) + 273.15
echo "kelvin = $&kelvin"

ac lin 1 1k 1k
let preamp_gain = mag(v(xdut.pre_p) - v(xdut.pre_n))
echo "preamp_gain = $&preamp_gain"

* default solver, because KLU breaks .noise
noise v(xdut.pre_p,xdut.pre_n) vdiff dec 10 1k 20G
let preamp_output_noise_v = onoise_total
echo "preamp_output_noise_v = $&preamp_output_noise_v"

* latch at the start of evaluation: clock high, mid and latch nodes held at the precharge level
alter vclock_hold dc = $&supply
op

* Below a few hundred MHz the pair's gm acts through its Cgd and reads as
* several times the node capacitance, so the probe runs at 5 GHz and must
* read the same at 10 GHz.
alter vdiff acmag = 0
alter iprobe acmag = 1
ac lin 3 5G 10G
let admittance = 2/(v(xdut.mid_p) - v(xdut.mid_n))
let capacitance = imag(admittance)/(2*pi*frequency)
let node_capacitance_f = capacitance[0]
let node_capacitance_high_f = capacitance[2]
let node_admittance_s = mag(admittance[0])
echo "node_capacitance_f = $&node_capacitance_f"
echo "node_capacitance_high_f = $&node_capacitance_high_f"
echo "node_admittance_s = $&node_admittance_s"

* gate-to-node transfer, which gives the pair's transconductance through the same admittance
alter vdiff acmag = 1
alter iprobe acmag = 0
ac lin 1 5G 5G
let pair_transfer = mag(v(xdut.mid_p) - v(xdut.mid_n))/mag(v(xdut.pre_p) - v(xdut.pre_n))
echo "pair_transfer = $&pair_transfer"

* noise densities at the integrating nodes and at the pair's gates
noise v(xdut.mid_p,xdut.mid_n) vdiff lin 1 5G 5G
let node_density = onoise_spectrum
echo "node_density = $&node_density"
noise v(xdut.pre_p,xdut.pre_n) vdiff lin 1 5G 5G
let gate_density = onoise_spectrum
echo "gate_density = $&gate_density"

* Integration gain from two short transients either side of the offset. The
* integrating nodes' difference peaks when the cross-coupled pair takes over,
* and the gain is that peak per volt at the pair's gates at the same moment.
alter vclock_hold dc = 0
save v(xdut.pre_p) v(xdut.pre_n) v(xdut.mid_p) v(xdut.mid_n)

let input = input_offset + input_step
alter vdiff dc = $&input
tran 1p 1.5n 0 1p
let node_difference = v(xdut.mid_p) - v(xdut.mid_n)
let gate_difference = v(xdut.pre_p) - v(xdut.pre_n)
meas tran plus_peak max node_difference
let near = 0.99*plus_peak
meas tran plus_time when node_difference=$&near rise=1
meas tran plus_gate find gate_difference at=$&plus_time
echo "plus_peak_v = $&plus_peak"
echo "plus_gate_v = $&plus_gate"

let input = input_offset - input_step
alter vdiff dc = $&input
tran 1p 1.5n 0 1p
let node_difference = v(xdut.mid_p) - v(xdut.mid_n)
let gate_difference = v(xdut.pre_p) - v(xdut.pre_n)
meas tran minus_peak min node_difference
let near = 0.99*minus_peak
meas tran minus_time when node_difference=$&near fall=1
meas tran minus_gate find gate_difference at=$&minus_time
echo "minus_peak_v = $&minus_peak"
echo "minus_gate_v = $&minus_gate"
.endc

.end
