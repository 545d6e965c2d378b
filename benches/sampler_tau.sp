Sampler track time constant at eleven levels into a kit MIM of one array side's size
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/sampler.spice

.param vdd=1.8 vrefp=1.4 vcm=0.9 vrefn=0.4 ibias=10u

* supply, the p-well's reference and the common mode
vsupply vdd 0 {vdd}
vrefn_source vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 50
vcm_source vcm_source 0 {vcm}

* 10 mV steps at every 0.1 V from 0.4 to 1.4 V, through the input's 200 ohm
vlevel level 0 pwl(0 0.4 100n 0.4 100.1n 0.41 200n 0.41 200.1n 0.5 300n 0.5 300.1n 0.51
+ 400n 0.51 400.1n 0.6 500n 0.6 500.1n 0.61 600n 0.61 600.1n 0.7 700n 0.7 700.1n 0.71 800n 0.71
+ 800.1n 0.8 900n 0.8 900.1n 0.81 1000n 0.81 1000.1n 0.9 1100n 0.9 1100.1n 0.91 1200n 0.91
+ 1200.1n 1.0 1300n 1.0 1300.1n 1.01 1400n 1.01 1400.1n 1.1 1500n 1.1 1500.1n 1.11 1600n 1.11
+ 1600.1n 1.2 1700n 1.2 1700.1n 1.21 1800n 1.21 1800.1n 1.3 1900n 1.3 1900.1n 1.31 2000n 1.31
+ 2000.1n 1.4 2100n 1.4 2100.1n 1.41 2200n 1.41)
rinput level in 200

* The opposite port gets the mirror of the input about vcm through the same
* 200 ohm, as the other side's input drives it in the converter.
eopposite opposite_source vcm_source vcm_source level 1
ropposite opposite_source opposite 200

* tracking throughout
vsample sample_source 0 {vdd}
rsample sample_source sample 50

* One array side's top plate as a kit MIM of 10.82 pF at tt. That is the
* extracted array's total top-plate capacitance with every bottom plate held,
* which the cdac_weights bench takes from its known charge (500 fC over the
* floating top plate's step) at tt. The MIM follows the corner's cap_mim like
* the array does.
xsampler vdd 0 in top sample vrefn opposite sampler
xload top 0 sky130_fd_pr__cap_mim_m3_1 W=73.40 L=73.40 MF=1 m=1

.control
set num_threads=1
save v(top)

* As in the sampler bench, the delay that a slow input sees is the area
* between the step and the response.
tran 50p 2200n
let levels = 0.4 + 0.1 * vector(11)
let tau = vector(11)
let tau_failed = 0
let index = 0
while index < 11
  let before = -1
  let after = -1
  let area = -1
  let t_step = index * 200n + 100.05n
  let t_before = t_step - 0.1n
  let t_after = t_step + 99n
  let t_end = t_step + 60n
  meas tran before find v(top) at=$&t_before
  meas tran after find v(top) at=$&t_after
  let gap = (after - v(top)) / (after - before)
  meas tran area integ gap from=$&t_step to=$&t_end
  if before = -1 or after = -1 or area = -1 or after - before < 9m
    let tau_failed = 1
  else
    let tau[index] = area
  end
  let index = index + 1
end

echo "# level_v tau_ns" > sampler_tau.txt
if tau_failed = 1
  echo "sampler_tau: a time constant measure failed"
  echo "failed time-constant measure" >> sampler_tau.txt
else
  let tau_ns = tau * 1e9
  let tau_spread_ns = vecmax(tau_ns) - vecmin(tau_ns)
  echo "tau_spread_ns = $&tau_spread_ns"
  echo "tau in ns at 0.4 to 1.4 V: $&tau_ns"
  let index = 0
  while index < 11
    let level_now = levels[index]
    let tau_now = tau_ns[index]
    echo "$&level_now $&tau_now" >> sampler_tau.txt
    let index = index + 1
  end
end
.endc
.end
