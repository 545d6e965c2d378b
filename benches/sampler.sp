Sampler tracking and hold on a near-Nyquist sine, one side
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/sampler.spice
.include spice/cdac.spice

.param vdd=1.8 vrefp=1.4 vcm=0.9 vrefn=0.4 ibias=10u

* supply and references
vsupply vdd 0 {vdd}
vrefp_source vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 50
vcm_source vcm_source 0 {vcm}
rcm vcm_source vcm 50
vrefn_source vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 50

* Input: 10 mV steps at every 0.1 V from 0.4 to 1.4 V for the track time
* constant, then a 468.75 kHz sine (15 cycles in 32 samples) of 0.472 V peak. It
* starts one period before the third sampling instant, so that sample lands on a
* rising zero crossing and the eight samples sit 0 to 79 degrees from one, 11.25
* degrees apart.
vlevel level 0 pwl(0 0.4 100n 0.4 100.1n 0.41 200n 0.41 200.1n 0.5 300n 0.5 300.1n 0.51
+ 400n 0.51 400.1n 0.6 500n 0.6 500.1n 0.61 600n 0.61 600.1n 0.7 700n 0.7 700.1n 0.71 800n 0.71
+ 800.1n 0.8 900n 0.8 900.1n 0.81 1000n 0.81 1000.1n 0.9 1100n 0.9 1100.1n 0.91 1200n 0.91
+ 1200.1n 1.0 1300n 1.0 1300.1n 1.01 1400n 1.01 1400.1n 1.1 1500n 1.1 1500.1n 1.11 1600n 1.11
+ 1600.1n 1.2 1700n 1.2 1700.1n 1.21 1800n 1.21 1800.1n 1.3 1900n 1.3 1900.1n 1.31 2000n 1.31
+ 2000.1n 1.4 2100n 1.4 2100.1n 1.41 2200n 1.41 2200.1n 0.9)
vsine input_source level sin(0 0.472 468.75k 2.7791667u)
rinput input_source in 200

* In the converter the other side's input, the mirror of this one about vcm,
* drives the opposite port, so it does here too and through the same 200 ohm.
eopposite opposite_source vcm_source vcm_source input_source 1
ropposite opposite_source opposite 200

* Sample is high for the first 2.9125 us, then for 312.5 ns of every 1 us
vsample sample_source 0 pulse({vdd} 0 2.9125u 100p 100p 687.4n 1u)
rsample sample_source sample 50

* sampler, array and drivers with every bottom plate on vcm
vhold hold 0 {vdd}
vup up 0 0
xsampler vdd 0 in top sample vrefn opposite sampler
xarray top bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vcm 0 cdac
xdrivers vdd 0 hold hold hold hold hold hold hold hold hold up up up up up up up up up vrefp vcm vrefn
+ bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 dac_drivers

.control
set num_threads=1
save v(top) v(input_source) v(sample) v(vdd)

* Errors are one-sided. The other side makes the mirror error, so the differential
* error is twice as large, and we divide by half the differential LSB.
let lsb_side = 1.953125m / 2

* Track time constant from 10 mV steps. The bottom plates settle through the
* drivers, so the response has more than one pole. The delay that a slow input
* sees is the area between the step and the response, so we measure that.
tran 50p 2300n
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
  echo "sampler: a time constant measure failed"
  echo "failed time-constant measure" >> sampler_tau.txt
else
  let peak = 0
  let index = 1
  while index < 11
    if tau[index] > tau[peak]
      let peak = index
    end
    let index = index + 1
  end
  let tau_spread_ns = (vecmax(tau) - vecmin(tau)) * 1e9
  let tau_max_ns = vecmax(tau) * 1e9
  let tau_peak_v = levels[peak]
  let tau_ns = tau * 1e9
  echo "tau_spread_ns = $&tau_spread_ns"
  echo "tau_max_ns = $&tau_max_ns"
  echo "tau_peak_v = $&tau_peak_v"
  echo "tau in ns at 0.4 to 1.4 V: $&tau_ns"

  * levels for the post script's even part and third harmonic
  let index = 0
  while index < 11
    let level_now = levels[index]
    let tau_now = tau_ns[index]
    echo "$&level_now $&tau_now" >> sampler_tau.txt
    let index = index + 1
  end
end

* Eight samples of the sine, each held through its conversion. This run needs
* none of the staircase, so the input rests at 0.9 V and the sine and the
* sampling start 1.6 us earlier than in the first run.
let high = v(vdd)[0]
alter @vlevel[pwl] = [ 0 0.9 1u 0.9 ]
alter @vsine[sin] = [ 0 0.472 468.75k 1.1791667u ]
alter @vsample[pulse] = [ $&high 0 1.3125u 100p 100p 687.4n 1u ]
tran 100p 9u
let half_vdd = v(vdd)[0] / 2
let ideals = vector(8)
let errors = vector(8)
let slopes = vector(8)
let drifts = vector(8)
let failed = 0
let index = 0
while index < 8
  let sample_number = index + 1
  let instant = -1
  meas tran instant when v(sample)=$&half_vdd fall=$&sample_number
  if instant = -1
    let failed = 1
  else
    let ideal = -1
    let ideal_before = -1
    let ideal_after = -1
    let held = -1
    let cycle6 = -1
    let cycle15 = -1
    let t_before = instant - 1n
    let t_after = instant + 1n
    let t_held = instant + 10n
    let t_cycle6 = instant + 62.5n
    let t_cycle15 = instant + 680n
    meas tran ideal find v(input_source) at=$&instant
    meas tran ideal_before find v(input_source) at=$&t_before
    meas tran ideal_after find v(input_source) at=$&t_after
    meas tran held find v(top) at=$&t_held
    meas tran cycle6 find v(top) at=$&t_cycle6
    meas tran cycle15 find v(top) at=$&t_cycle15
    if ideal = -1 or ideal_before = -1 or ideal_after = -1 or held = -1 or cycle6 = -1 or cycle15 = -1
      let failed = 1
    else
      let ideals[index] = ideal
      let errors[index] = held - ideal
      let slopes[index] = (ideal_after - ideal_before) / 2n
      let drifts[index] = cycle15 - cycle6
    end
  end
  let index = index + 1
end

if failed = 1
  echo "sampler: a sample measure failed"
else
  let track_error_lsb = vecmax(abs(errors)) / lsb_side
  let hold_drift_lsb = vecmax(abs(drifts)) / lsb_side

  * Offset, gain and a fixed delay are linear, so we fit them by least squares and
  * report the worst remainder as the nonlinear part of the error.
  let x = ideals - mean(ideals)
  let y = slopes - mean(slopes)
  let e = errors - mean(errors)
  let sxx = mean(x * x)
  let syy = mean(y * y)
  let sxy = mean(x * y)
  let det = sxx * syy - sxy * sxy
  let gain = (mean(x * e) * syy - mean(y * e) * sxy) / det
  let delay = (mean(y * e) * sxx - mean(x * e) * sxy) / det
  let residuals = e - gain * x - delay * y
  let track_gain_pct = gain * 100
  let track_delay_ns = -delay * 1e9
  let track_residual_lsb = vecmax(abs(residuals)) / lsb_side

  echo "track_error_lsb = $&track_error_lsb"
  echo "hold_drift_lsb = $&hold_drift_lsb"
  echo "track_gain_pct = $&track_gain_pct"
  echo "track_delay_ns = $&track_delay_ns"
  echo "track_residual_lsb = $&track_residual_lsb"
  echo "errors: $&errors"
  echo "drifts: $&drifts"
end
.endc
.end
