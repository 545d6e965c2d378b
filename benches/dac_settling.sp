DAC settling after the bit 8 release, both sides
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

* inputs held at the common mode
vinp_source inp_source 0 {vcm}
rinp inp_source inp 200
vinn_source inn_source 0 {vcm}
rinn inn_source inn 200

* sample falls at 50 ns, bit 8 is released at 100 ns
vsample sample_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rsample sample_source sample 50
vhold8 hold8_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rhold8 hold8_source hold8 50
vupp8 upp8_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rupp8 upp8_source upp8 50
vupn8 upn8_source 0 pwl(0 0 100n 0 100.1n {vdd})
rupn8 upn8_source upn8 50
vhold hold 0 {vdd}
vupp upp 0 {vdd}
vupn upn 0 0

* samplers and arrays
xsamplerp vdd 0 inp topp sample vrefn inn sampler
xsamplern vdd 0 inn topn sample vrefn inp sampler
xarrayp topp botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vcm 0 cdac
xarrayn topn botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vcm 0 cdac

* drivers, with bit 8 released
xdriversp vdd 0 hold8 hold hold hold hold hold hold hold hold upp8 upp upp upp upp upp upp upp upp vrefp vcm vrefn
+ botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 dac_drivers
xdriversn vdd 0 hold8 hold hold hold hold hold hold hold hold upn8 upn upn upn upn upn upn upn upn vrefp vcm vrefn
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 dac_drivers

.control
set num_threads=1
save v(topp) v(topn) v(sample) v(hold8)
tran 20p 260n

* differential step from the release edge, final value taken 150 ns later
let vdiff = v(topp) - v(topn)
let lsb = 1.953125m
let step_start = -1
let settled = -1
let final = -1
let early = -1
let late = -1
meas tran step_start find vdiff at=99.9n
meas tran settled find vdiff at=128n
meas tran final find vdiff at=250n
meas tran early find vdiff at=105n
meas tran late find vdiff at=115n

* a step under 0.4 V or an error that grows means a wrong polarity or a stuck switch
let step = abs(final - step_start)
let error_early = abs(early - final)
let error_late = abs(late - final)
if step_start = -1 or settled = -1 or final = -1 or early = -1 or late = -1
  echo "dac_settling: a measure failed"
else
  if step < 0.4 or error_late > error_early
    echo "dac_settling: no clean step (step $&step V)"
  else
    let settle_error_lsb = abs(settled - final) / lsb
    let step_v = step
    echo "settle_error_lsb = $&settle_error_lsb"
    echo "step_v = $&step_v"
    * a step that has fully settled by 115 ns leaves no time constant to measure
    if error_late > 0
      let tau_ns = 10 / ln(error_early / error_late)
      echo "tau_ns = $&tau_ns"
    else
      echo "dac_settling: settled to the solver's precision within 15 ns"
    end
  end
end
.endc
.end
