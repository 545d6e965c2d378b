* comparator input noise: .noise of the preamplifier plus an estimate of the latch

.param vdd=1.8 vcm=0.9 ibias=10u

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias}
venable preamp_en 0 {vdd}

* latch clock: low for the preamp, held high for the latch probe, one edge for the latch gain
vclock_hold clock_hold 0 0
vclock clock_source clock_hold pulse(0 {vdd} 0.5n 100p 100p 2n 4n)
rclock clock_source latch_clk 50 noisy=0

* the bench's source resistors are noiseless, so only the comparator is counted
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

* latch probes
* The inductors hold the StrongARM nodes at their precharge level in the operating point and are
* open at every analysis frequency. In the transients they carry their reset current of a few pA.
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

.control
let boltzmann = 1.380649e-23

* preamplifier, latch held in reset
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
let preamp_noise_mv = onoise_total/$gain*1e3
echo "preamp_noise_mv = $&preamp_noise_mv"
set preamp_noise_mv = "$&preamp_noise_mv"

* latch at the start of evaluation: clock high, mid and latch nodes held at the precharge level
alter vclock_hold dc = $&supply
op

* Below a few hundred MHz the preamp's output lets the pair's gm act through its Cgd, which reads
* as several times the node capacitance. The probe therefore runs at 5 GHz, above the preamp's
* pole and inside the band of the latch's integration window, and must read the same at 10 GHz.
alter vdiff acmag = 0
alter iprobe acmag = 1
ac lin 3 5G 10G
let admittance = 2/(v(xdut.mid_p) - v(xdut.mid_n))
let capacitance = imag(admittance)/(2*pi*frequency)
let latch_node_ff = capacitance[0]*1e15
let flatness = capacitance[2]/capacitance[0]
let admittance_mag = mag(admittance[0])
set latch_node_ff = "$&latch_node_ff"
set flatness = "$&flatness"
set admittance_mag = "$&admittance_mag"

* pair transconductance from the gate-to-node transfer through the same admittance
alter vdiff acmag = 1
alter iprobe acmag = 0
ac lin 1 5G 5G
let transfer = mag(v(xdut.mid_p) - v(xdut.mid_n))/mag(v(xdut.pre_p) - v(xdut.pre_n))
let pair_gm = transfer*$admittance_mag
set transfer = "$&transfer"
set pair_gm = "$&pair_gm"

* pair noise at its gates: the nodes' noise less the preamp's share
noise v(xdut.mid_p,xdut.mid_n) vdiff lin 1 5G 5G
let mid_density = onoise_spectrum
set mid_density = "$&mid_density"
noise v(xdut.pre_p,xdut.pre_n) vdiff lin 1 5G 5G
let gate_density = $mid_density^2/$transfer^2 - onoise_spectrum^2
let latch_pair_gamma = gate_density*$pair_gm/(8*boltzmann*$kelvin)
set latch_pair_gamma = "$&latch_pair_gamma"

* Integration gain from two short transients at +1 mV and -1 mV, so that an offset cancels.
* The integrating nodes' difference peaks when the cross-coupled pair takes over and starts to
* pull it back, and the gain is that peak per volt at the pair's gates at the same moment.
alter vclock_hold dc = 0
let input_step = 1e-3
set input_step = "$&input_step"

save v(xdut.pre_p) v(xdut.pre_n) v(xdut.mid_p) v(xdut.mid_n)
alter vdiff dc = $input_step
tran 1p 1.5n 0 1p
let mid_diff = v(xdut.mid_p) - v(xdut.mid_n)
let pre_diff = v(xdut.pre_p) - v(xdut.pre_n)
meas tran peak_plus max mid_diff
let near_plus = 0.99*peak_plus
meas tran time_plus when mid_diff=$&near_plus rise=1
meas tran gate_plus find pre_diff at=$&time_plus
set peak_plus = "$&peak_plus"
set gate_plus = "$&gate_plus"

alter vdiff dc = -$input_step
tran 1p 1.5n 0 1p
let mid_diff = v(xdut.mid_p) - v(xdut.mid_n)
let pre_diff = v(xdut.pre_p) - v(xdut.pre_n)
meas tran peak_minus min mid_diff
let near_minus = 0.99*peak_minus
meas tran time_minus when mid_diff=$&near_minus fall=1
meas tran gate_minus find pre_diff at=$&time_minus

let latch_integration_gain = ($peak_plus - peak_minus)/($gate_plus - gate_minus)
let input_gain = ($peak_plus - peak_minus)/(2*$input_step)

* Latch estimate, because ngspice has no periodic noise analysis. Each node starts evaluation
* with kT/C from its precharge and then integrates the pair's drain noise, which at the pair's
* gates gives 2kT/(C A^2) + 4 gamma kT/(C A). Both are referred to the input by the gain from the
* input to the integrating nodes, which includes the preamp and its kickback.
let node_farad = $latch_node_ff*1e-15
let latch_gamma = $latch_pair_gamma
let latch_noise_mv = sqrt(2*boltzmann*$kelvin/node_farad*(1 + 2*latch_gamma*latch_integration_gain))/input_gain*1e3
let input_noise_mv = sqrt($preamp_noise_mv^2 + latch_noise_mv^2)

* no total unless every derived value is physical (nan fails every comparison)
let valid = 0
if node_farad gt 0 and node_farad lt 1e-12 and $flatness gt 0.95 and $flatness lt 1.05
  if latch_gamma gt 0 and latch_gamma lt 10
    if latch_integration_gain gt 0 and latch_integration_gain lt 1e3 and input_gain gt 0 and input_gain lt 1e4
      let valid = 1
    end
  end
end
if valid eq 1
  echo "latch_node_ff = $latch_node_ff"
  echo "latch_pair_gamma = $&latch_gamma"
  echo "latch_integration_gain = $&latch_integration_gain"
  echo "latch_noise_mv = $&latch_noise_mv"
  echo "input_noise_mv = $&input_noise_mv"
else
  echo "latch estimate not valid: C $latch_node_ff fF (10 GHz over 5 GHz $flatness), gamma $&latch_gamma, gain $&latch_integration_gain, input gain $&input_gain"
end
.endc

.end
