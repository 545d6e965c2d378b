* comparator offset and decision times for the model, in one transient

* benches/model_comparator.py puts the header, the cells and a .param line with
* search_window, search_steps, overdrive, small_overdrive and large_overdrive
* in place of this deck's title.

.param tcycle=62.5n

* supply, bias and the conversion's timing
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias {ibias}
vclock clock_source 0 pulse(0 {vdd} {tcycle} 100p 100p {tcycle/2-100p} {tcycle})
rclock clock_source latch_clk 50
venable enable_source 0 pwl(0 0 {tcycle/2} 0 {tcycle/2+100p} {vdd})
renable enable_source preamp_en 50

* inputs through the sampler's 200 ohm onto one array side's top plate each,
* 10.2 pF in the kit's MIM model
vdiff diff 0 dc 0
einp inp_source 0 vol='vcm + v(diff)/2'
einn inn_source 0 vol='vcm - v(diff)/2'
rinp inp_source inp 200
rinn inn_source inn 200
xtop_p inp vss sky130_fd_pr__cap_mim_m3_1 W=71.3 L=71.3 MF=1 m=1
xtop_n inn vss sky130_fd_pr__cap_mim_m3_1 W=71.3 L=71.3 MF=1 m=1

xdut vdd vss inp inn ibias preamp_en latch_clk decision comparator
* About 150 um of met2 to the logic at 0.13 fF/um, and the D input of a
* sky130_fd_sc_hd__dfxtp_1 (1.7 fF in the kit's tt Liberty)
cload decision vss 22f

* The small decisions hang on about 1 mV at the preamplifier's output, on a
* common mode of 1.3 V. At the default reltol the largest time step moved a
* 20 uV decision by up to 100 ps. At reltol=1e-5, steps of 100 and 200 ps agree
* within 1 ps at tt, and the run is faster than at 20 ps and the default.

.option method=gear reltol=1e-5
.csparam supply={vdd}
.csparam tcycle={tcycle}
.csparam search_window={search_window}
.csparam search_steps={search_steps}
.csparam overdrive={overdrive}
.csparam small_overdrive={small_overdrive}
.csparam large_overdrive={large_overdrive}

.control
save decision latch_clk
echo "supply_v = $&supply"
let half = supply/2

* Overdrives after the search, beyond the offset. Each timed decision follows
* one of the other sign, and the small ones follow the large ones.
let drive = vector(9)
let drive[0] = -large_overdrive
let drive[1] = overdrive
let drive[2] = -large_overdrive
let drive[3] = large_overdrive
let drive[4] = -overdrive
let drive[5] = large_overdrive
let drive[6] = -small_overdrive
let drive[7] = -large_overdrive
let drive[8] = small_overdrive
let cycles = search_steps + length(drive)

* The input for the next cycle is set while the run is stopped 1 ns after the
* latch clock falls, as the array switches in the converter. The 200 ohm and
* the top plate's 2 ns settle it well before the next edge.
let low = -search_window
let high = search_window
let trial = (low + high)/2
alter vdiff dc = $&trial
let cycle = 1
let stop_at = tcycle*(cycle + 0.5) + 1n
let end_at = tcycle*(cycles + 1)
set end_at = "$&end_at"
stop when time > $&stop_at
tran 20p $end_at 0 200p

* offset by bisection, one decision a cycle, then the timed decisions
while cycle le cycles
  let level = v(decision)[length(time) - 1]
  if cycle le search_steps
    if level > half
      let high = trial
    else
      let low = trial
    end
    let trial = (low + high)/2
    let next = trial
    if cycle eq search_steps
      echo "offset_low_v = $&low"
      echo "offset_high_v = $&high"
      let offset = trial
    end
  else
    let index = cycle - search_steps - 1
    echo "level_$&index = $&level"
  end
  if cycle ge search_steps and cycle lt cycles
    let next = offset + drive[cycle - search_steps]
  end
  if cycle lt cycles
    alter vdiff dc = $&next
    let cycle = cycle + 1
    let stop_at = tcycle*(cycle + 0.5) + 1n
    delete all
    stop when time > $&stop_at
    resume
  else
    let cycle = cycle + 1
  end
end

* latch clock edge to decision, both at half the supply
let first = search_steps + 1
let start = tcycle*(first + 1) - 1n
meas tran overdrive_rise_s trig v(latch_clk) val=$&half td=$&start rise=1 targ v(decision) val=$&half td=$&start rise=1
echo "overdrive_rise_s = $&overdrive_rise_s"
let start = tcycle*(first + 2) - 1n
meas tran floor_fall_s trig v(latch_clk) val=$&half td=$&start rise=1 targ v(decision) val=$&half td=$&start fall=1
echo "floor_fall_s = $&floor_fall_s"
let start = tcycle*(first + 3) - 1n
meas tran floor_rise_s trig v(latch_clk) val=$&half td=$&start rise=1 targ v(decision) val=$&half td=$&start rise=1
echo "floor_rise_s = $&floor_rise_s"
let start = tcycle*(first + 4) - 1n
meas tran overdrive_fall_s trig v(latch_clk) val=$&half td=$&start rise=1 targ v(decision) val=$&half td=$&start fall=1
echo "overdrive_fall_s = $&overdrive_fall_s"
let start = tcycle*(first + 6) - 1n
meas tran small_fall_s trig v(latch_clk) val=$&half td=$&start rise=1 targ v(decision) val=$&half td=$&start fall=1
echo "small_fall_s = $&small_fall_s"
let start = tcycle*(first + 8) - 1n
meas tran small_rise_s trig v(latch_clk) val=$&half td=$&start rise=1 targ v(decision) val=$&half td=$&start rise=1
echo "small_rise_s = $&small_rise_s"
.endc

.end
