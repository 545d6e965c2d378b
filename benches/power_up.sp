* power-up: inputs held while the references rise from 0 V, with vdd present

.param vdd=1.8 vrefp=1.4 vcm=0.9 vrefn=0.4 ibias=10u

.include $ROOT/spice/dac_drivers.spice

* Supply from the start. The references sit at 0 V for 3 us and then rise to
* their values over 1 us.
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_source vrefp_bench 0 pwl(0 0 3u 0 4u {vrefp})
vcm_source vcm_bench 0 pwl(0 0 3u 0 4u {vcm})
vrefn_source vrefn_bench 0 pwl(0 0 3u 0 4u {vrefn})
rrefp vrefp_bench vrefp 50
rcm vcm_bench vcm 50
rrefn vrefn_bench vrefn 50

* One input at the top of its range, the other at the bottom
vinp_source vinp_bench 0 1.4
vinn_source vinn_bench 0 0.4
rinp vinp_bench vinp 200
rinn vinn_bench vinn 200

* Tracking for the first 2 us, held to 4.5 us, tracking again to 5.5 us and
* held to the end. Every bottom plate stays on vcm.
vsample sample_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 4.5u 0 4.501u {vdd} 5.5u {vdd} 5.501u 0)
rsample sample_source sample 50
vhold hold 0 {vdd}
vup up 0 0

xsample_p vdd vss vinp top_p sample vrefn vinn sampler
xsample_n vdd vss vinn top_n sample vrefn vinp sampler
xarray_p top_p bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 vcm vss cdac
xarray_n top_n bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vcm vss cdac
xdrivers_p vdd vss hold hold hold hold hold hold hold hold hold
+ up up up up up up up up up vrefp vcm vrefn
+ bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 dac_drivers
xdrivers_n vdd vss hold hold hold hold hold hold hold hold hold
+ up up up up up up up up up vrefp vcm vrefn
+ bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 dac_drivers

.option method=gear

.control
set num_threads=1
save i(vinp_source) i(vinn_source) i(vrefp_source) i(vcm_source) i(vrefn_source) v(top_p) v(top_n)
tran 1n 6.5u

* Whatever an input supplies once the plates have settled is what could reach
* a reference, because the plates themselves pass no direct current. We take
* the largest input current in four settled windows: references absent and
* tracking, absent and holding, present and tracking, present and holding.
let window_starts = vector(4)
let window_starts[0] = 1.6u
let window_starts[1] = 2.6u
let window_starts[2] = 5.1u
let window_starts[3] = 6.1u
let largest = 0
let failed = 0
let index = 0
while index < 4
  let start = window_starts[index]
  let stop = start + 0.4u
  foreach source vinp_source vinn_source
    let high = -1
    let low = 1
    meas tran high max i($source) from=$&start to=$&stop
    meas tran low min i($source) from=$&start to=$&stop
    if high = -1 or low = 1
      let failed = 1
    else
      let magnitude = abs(high)
      if abs(low) > magnitude
        let magnitude = abs(low)
      end
      if magnitude > largest
        let largest = magnitude
      end
    end
  end
  foreach source vrefp_source vcm_source vrefn_source
    let reference_average = 0
    meas tran reference_average avg i($source) from=$&start to=$&stop
    let reference_na = reference_average * 1e9
    echo "window $&index, $source: $&reference_na nA"
  end
  let index = index + 1
end

if failed = 1
  echo "power_up: a current measure failed"
else
  let input_current_na = largest * 1e9
  echo "input_current_na = $&input_current_na"
end
.endc
.end
