* front-end residue: each DC level sampled, then the array set to its balanced code

.param vdd=1.8 vrefp=1.4 vcm=0.9 vrefn=0.4 ibias=10u
.param period=62.5n frame=1u lsb={2/1024}

* Eleven unequally spaced levels over +-0.95 V, one a frame, and the ideal
* code of each for the first pass. The code's bits 9 to 1 set the nine
* capacitors, and bit 0 switches nothing.
.param level0=-0.947 level1=-0.781 level2=-0.602 level3=-0.433 level4=-0.251 level5=-0.069
.param level6=0.118 level7=0.287 level8=0.466 level9=0.659 level10=0.941
.func ideal_code(v) {min(1023, max(0, floor(v/lsb + 512)))}

* supply, references and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_source vrefp_bench 0 {vrefp}
vcm_source vcm_bench 0 {vcm}
vrefn_source vrefn_bench 0 {vrefn}
rrefp vrefp_bench vrefp 50
rcm vcm_bench vcm 50
rrefn vrefn_bench vrefn 50
ibias vdd ibias {ibias}

* The input changes while the array holds the previous level, and the code
* while every capacitor sits on vcm.
vdiff diff 0 pwl(0 {level0}
+ 0.6u {level0} 0.61u {level1} 1.6u {level1} 1.61u {level2} 2.6u {level2} 2.61u {level3}
+ 3.6u {level3} 3.61u {level4} 4.6u {level4} 4.61u {level5} 5.6u {level5} 5.61u {level6}
+ 6.6u {level6} 6.61u {level7} 7.6u {level7} 7.61u {level8} 8.6u {level8} 8.61u {level9}
+ 9.6u {level9} 9.61u {level10})
vcode code 0 pwl(0 {ideal_code(level0)}
+ 1.1u {ideal_code(level0)} 1.1001u {ideal_code(level1)} 2.1u {ideal_code(level1)} 2.1001u {ideal_code(level2)}
+ 3.1u {ideal_code(level2)} 3.1001u {ideal_code(level3)} 4.1u {ideal_code(level3)} 4.1001u {ideal_code(level4)}
+ 5.1u {ideal_code(level4)} 5.1001u {ideal_code(level5)} 6.1u {ideal_code(level5)} 6.1001u {ideal_code(level6)}
+ 7.1u {ideal_code(level6)} 7.1001u {ideal_code(level7)} 8.1u {ideal_code(level7)} 8.1001u {ideal_code(level8)}
+ 9.1u {ideal_code(level8)} 9.1001u {ideal_code(level9)} 10.1u {ideal_code(level9)} 10.1001u {ideal_code(level10)})
einp inp_source 0 vol='vcm + v(diff)/2'
einn inn_source 0 vol='vcm - v(diff)/2'
rinp inp_source vinp 200
rinn inn_source vinn 200

* Frame timing of a conversion: tracking in cycles 0 to 4, preamp_en from the
* falling edge of cycle 5, the latch clocked in cycles 6 to 15. Every
* capacitor is released at the falling edge of cycle 6 and returns to vcm at
* the end of the frame.
vsample sample_source 0 pulse({vdd} 0 {5*period} 100p 100p {frame-5*period-100p} {frame})
rsample sample_source sample 50
venable enable_source 0 pulse(0 {vdd} {5.5*period} 100p 100p {frame-5.5*period-100p} {frame})
renable enable_source preamp_en 50
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
vwindow window 0 pulse(0 1 {5.6*period} 100p 100p {10*period} {frame})
blatch latch_source 0 v=v(clock_source)*v(window)
rlatch latch_source latch_clk 50
vhold hold_source 0 pulse({vdd} 0 {6.5*period} 100p 100p {frame-6.5*period-200p} {frame})
rhold hold_source hold 50

* capacitor k follows code bit k+1: a 1 takes the p side down and the n side up
bup_p8 up_p8_source 0 v={vdd*(1 - (floor(v(code)/512) - 2*floor(v(code)/1024)))}
bup_p7 up_p7_source 0 v={vdd*(1 - (floor(v(code)/256) - 2*floor(v(code)/512)))}
bup_p6 up_p6_source 0 v={vdd*(1 - (floor(v(code)/128) - 2*floor(v(code)/256)))}
bup_p5 up_p5_source 0 v={vdd*(1 - (floor(v(code)/64) - 2*floor(v(code)/128)))}
bup_p4 up_p4_source 0 v={vdd*(1 - (floor(v(code)/32) - 2*floor(v(code)/64)))}
bup_p3 up_p3_source 0 v={vdd*(1 - (floor(v(code)/16) - 2*floor(v(code)/32)))}
bup_p2 up_p2_source 0 v={vdd*(1 - (floor(v(code)/8) - 2*floor(v(code)/16)))}
bup_p1 up_p1_source 0 v={vdd*(1 - (floor(v(code)/4) - 2*floor(v(code)/8)))}
bup_p0 up_p0_source 0 v={vdd*(1 - (floor(v(code)/2) - 2*floor(v(code)/4)))}
rup_p8 up_p8_source up_p8 50
rup_p7 up_p7_source up_p7 50
rup_p6 up_p6_source up_p6 50
rup_p5 up_p5_source up_p5 50
rup_p4 up_p4_source up_p4 50
rup_p3 up_p3_source up_p3 50
rup_p2 up_p2_source up_p2 50
rup_p1 up_p1_source up_p1 50
rup_p0 up_p0_source up_p0 50
bup_n8 up_n8_source 0 v={vdd - v(up_p8_source)}
bup_n7 up_n7_source 0 v={vdd - v(up_p7_source)}
bup_n6 up_n6_source 0 v={vdd - v(up_p6_source)}
bup_n5 up_n5_source 0 v={vdd - v(up_p5_source)}
bup_n4 up_n4_source 0 v={vdd - v(up_p4_source)}
bup_n3 up_n3_source 0 v={vdd - v(up_p3_source)}
bup_n2 up_n2_source 0 v={vdd - v(up_p2_source)}
bup_n1 up_n1_source 0 v={vdd - v(up_p1_source)}
bup_n0 up_n0_source 0 v={vdd - v(up_p0_source)}
rup_n8 up_n8_source up_n8 50
rup_n7 up_n7_source up_n7 50
rup_n6 up_n6_source up_n6 50
rup_n5 up_n5_source up_n5 50
rup_n4 up_n4_source up_n4 50
rup_n3 up_n3_source up_n3 50
rup_n2 up_n2_source up_n2 50
rup_n1 up_n1_source up_n1 50
rup_n0 up_n0_source up_n0 50

* samplers, arrays, drivers and comparator as in the top level
xsample_p vdd vss vinp top_p sample vrefn vinn sampler
xsample_n vdd vss vinn top_n sample vrefn vinp sampler
xarray_p top_p bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 vcm vss cdac
xarray_n top_n bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vcm vss cdac
xdrivers_p vdd vss hold hold hold hold hold hold hold hold hold
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0 vrefp vcm vrefn
+ bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 dac_drivers
xdrivers_n vdd vss hold hold hold hold hold hold hold hold hold
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 vrefp vcm vrefn
+ bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 dac_drivers
xcompare vdd vss top_p top_n ibias preamp_en latch_clk decision comparator
* logic input of the register that takes the decision
cdecision decision vss 2f

* The default solver, because KLU takes steps of about 1 ns all through the
* tracking once each input reaches the other side's top plate through the
* sampler's feedthrough replica, and ran this deck five times slower.
.option method=gear
.csparam period={period}
.csparam frame={frame}
.csparam lsb={lsb}

.control
save diff code top_p top_n
echo "# level_v code residue_v" > residue_levels.txt

* First pass at the ideal codes. Each level's plates are read once held,
* before the preamplifier starts, and again at the ideal code, which gives the
* array's scale against the ideal DAC. The balanced code of a level is the
* ideal code of its held difference over that scale. The pass only picks
* codes, so it runs with a longer largest step.
tran 0.5n 11u 0 20n

let held = vector(11)
let scale_sum = 0
let dac_sum = 0
let failed = 0
let k = 0
while k < 11
  let sample_time = k*frame + 5*period - 1n
  let held_time = k*frame + 5*period + 25n
  let read_time = k*frame + 15*period - 0.5n
  let level = 10
  let level_code = -1
  let residue = 10
  let plates = 10
  meas tran level find v(diff) at=$&sample_time
  meas tran level_code find v(code) at=$&read_time
  let top_diff = v(top_p) - v(top_n)
  meas tran residue find top_diff at=$&read_time
  meas tran plates find top_diff at=$&held_time
  if level = 10 or level_code = -1 or residue = 10 or plates = 10
    echo "failed first pass in frame $&k" >> residue_levels.txt
    let failed = 1
  else
    let dac = (2*floor(floor(level_code + 0.5)/2) - 511)*lsb
    let held[k] = plates
    let scale_sum = scale_sum + (plates - residue)*dac
    let dac_sum = dac_sum + dac*dac
  end
  let k = k + 1
end

if failed = 0
  let scale = scale_sum/dac_sum
  echo "array scale against the ideal DAC: $&scale"

  * Second pass, every level at its balanced code. The code steps 0.1 us into
  * the next frame, while every capacitor sits on vcm.
  let balanced = vector(11)
  let k = 0
  while k < 11
    let balanced[k] = floor(held[k]/(scale*lsb) + 512)
    if balanced[k] < 0
      let balanced[k] = 0
    end
    if balanced[k] > 1023
      let balanced[k] = 1023
    end
    let k = k + 1
  end
  let code_pwl = vector(42)
  let code_pwl[1] = balanced[0]
  let k = 1
  while k < 11
    let code_pwl[4*k - 2] = (k + 0.1)*1u
    let code_pwl[4*k - 1] = balanced[k - 1]
    let code_pwl[4*k] = (k + 0.1001)*1u
    let code_pwl[4*k + 1] = balanced[k]
    let k = k + 1
  end
  alter @vcode[pwl] = code_pwl

  * Each level is read just before the frame's last decision, with the
  * preamplifier on and the array settled. Its input is read at the sampling
  * instant.
  tran 0.5n 11u 0 5n
  let k = 0
  while k < 11
    let sample_time = k*frame + 5*period - 1n
    let read_time = k*frame + 15*period - 0.5n
    let level = 10
    let level_code = -1
    let residue = 10
    meas tran level find v(diff) at=$&sample_time
    meas tran level_code find v(code) at=$&read_time
    let top_diff = v(top_p) - v(top_n)
    meas tran residue find top_diff at=$&read_time
    if level = 10 or level_code = -1 or residue = 10
      echo "failed frame $&k" >> residue_levels.txt
    else
      let rounded = floor(level_code + 0.5)
      echo "$&level $&rounded $&residue" >> residue_levels.txt
    end
    let k = k + 1
  end
end
rusage time
.endc

.end
