* sar_logic cosim smoke test with a behavioural array and comparator

.param vdd=1.8
.param lsb={2.0/1024}
.param period=62.5n

.include $ROOT/spice/sar_logic.spice

* Supply, clock and reset
Vvdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
Rclk clk_source clk 50
* Reset is released in a low phase, 3.5 cycles in
Vrst_n rst_n_source 0 PWL(0 0 228.7n 0 228.8n {vdd})
Rrst_n rst_n_source rst_n 50

Xlogic vdd 0 clk rst_n decision sample preamp_en latch_clk
+ hold_cm8 hold_cm7 hold_cm6 hold_cm5 hold_cm4 hold_cm3 hold_cm2 hold_cm1 hold_cm0
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ sar_logic

* Inputs in LSB about mid-scale
* Conversion k reads its code at valid, 312.5 ns + k us. Each input sits
* 1/8 LSB inside its code next to a major transition, except the last.
.param in1={256.125-512}
.param in2={511.875-512}
.param in3={768.125-512}
.param in4={990.5-512}
Vin input 0 PWL(0 {in1} 1412.5n {in1} 1413.5n {in2} 2412.5n {in2} 2413.5n {in3}
+ 3412.5n {in3} 3413.5n {in4})

* Behavioural array
* Each released capacitor k moves the difference by 2^k LSB, down when up_n is
* high. The tracking input is not held, so inputs only change while sampling.
Bresidue residue 0 V={lsb * (v(input)
+ + 256*(1 - v(hold_cm8)/vdd)*(v(up_p8) - v(up_n8))/vdd
+ + 128*(1 - v(hold_cm7)/vdd)*(v(up_p7) - v(up_n7))/vdd
+ + 64*(1 - v(hold_cm6)/vdd)*(v(up_p6) - v(up_n6))/vdd
+ + 32*(1 - v(hold_cm5)/vdd)*(v(up_p5) - v(up_n5))/vdd
+ + 16*(1 - v(hold_cm4)/vdd)*(v(up_p4) - v(up_n4))/vdd
+ + 8*(1 - v(hold_cm3)/vdd)*(v(up_p3) - v(up_n3))/vdd
+ + 4*(1 - v(hold_cm2)/vdd)*(v(up_p2) - v(up_n2))/vdd
+ + 2*(1 - v(hold_cm1)/vdd)*(v(up_p1) - v(up_n1))/vdd
+ + 1*(1 - v(hold_cm0)/vdd)*(v(up_p0) - v(up_n0))/vdd)}

* Behavioural comparator
* A transparent latch on latch_clk stands in for the StrongARM and SR latch.
Bcompare compare 0 V={vdd/2 * (1 + tanh(v(residue)/50u))}
Acompare_in [compare latch_clk] [compare_d latch_clk_d] compare_input
Alatch compare_d latch_clk_d NULL NULL decision_d decision_bar_d compare_latch
Adecision [decision_d] [decision] compare_output
.model compare_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model compare_latch d_dlatch data_delay=3n enable_delay=3n set_delay=1n reset_delay=1n
+ rise_delay=200p fall_delay=200p
.model compare_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
Cdecision decision 0 5f

.control
set num_threads=1
save vdd clk rst_n valid sample latch_clk decision residue
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ up_p8 up_p4 up_p0 up_n8 up_n4 up_n0 hold_cm0 preamp_en
tran 0.2n 4.45u

let failures = 0
let expected = vector(4)
let expected[0] = 256
let expected[1] = 511
let expected[2] = 768
let expected[3] = 990
let vdd_level = -1
meas tran vdd_level find v(vdd) at=1n
if vdd_level < 1
  echo FAIL supply not found
  let failures = failures + 1
end
let half = vdd_level / 2
let low = 0.1 * vdd_level
let high = 0.9 * vdd_level

* Reset state before the first clock edge
foreach node sample hold_cm0 up_p0
  let level = -1
  meas tran level find v($node) at=40n
  if level < high
    echo FAIL $node is not high in reset
    let failures = failures + 1
  end
end
foreach node valid latch_clk preamp_en up_n0 data0
  let level = -1
  meas tran level find v($node) at=40n
  if level < 0 | level > low
    echo FAIL $node is not low in reset
    let failures = failures + 1
  end
end

* Codes at valid
let k = 0
while k < 4
  let t_valid = 312.5e-9 + (k + 1) * 1e-6
  let t_before = t_valid - 20e-9
  let t_read = t_valid + 20e-9
  let t_after = t_valid + 82.5e-9

  let level = -1
  meas tran level find v(valid) at=$&t_before
  if level < 0 | level > 0.1 * vdd_level
    echo FAIL conversion $&k valid is not low before its edge
    let failures = failures + 1
  end
  let level = -1
  meas tran level find v(valid) at=$&t_read
  if level < 0.99 * vdd_level
    echo FAIL conversion $&k valid is not high after its edge
    let failures = failures + 1
  end
  let level = -1
  meas tran level find v(valid) at=$&t_after
  if level < 0 | level > 0.1 * vdd_level
    echo FAIL conversion $&k valid is high for more than one cycle
    let failures = failures + 1
  end

  let code = 0
  let weight = 512
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(data$bit) at=$&t_read
    if level > 0.99 * vdd_level & level < 1.01 * vdd_level
      let code = code + weight
    else
      if level < 0 | level > 0.01 * vdd_level
        echo FAIL conversion $&k data$bit is at $&level V
        let failures = failures + 1
      end
    end
    let weight = weight / 2
  end

  let want = expected[k]
  if code = want
    echo conversion $&k code $&code expected $&want pass
  else
    echo FAIL conversion $&k code $&code expected $&want
    let failures = failures + 1
  end
  let k = k + 1
end

* up_p against up_n with every capacitor released
let t_check = 312.5e-9 + 1e-6 - 15e-9
foreach bit 8 4 0
  let level_p = -1
  let level_n = -1
  meas tran level_p find v(up_p$bit) at=$&t_check
  meas tran level_n find v(up_n$bit) at=$&t_check
  let sum = level_p + level_n
  if level_p < 0 | level_n < 0 | abs(sum - vdd_level) > 0.01 * vdd_level
    echo FAIL up_p$bit and up_n$bit are not complementary
    let failures = failures + 1
  end
end

* Bridge timing at the first valid edge
let t_clock = -1
let t_valid = -1
let t_rise = -1
meas tran t_clock when v(clk)=$&half rise=21
meas tran t_valid when v(valid)=$&half rise=1
meas tran t_rise trig v(valid) val=$&low rise=1 targ v(valid) val=$&high rise=1
let delay_ns = (t_valid - t_clock) * 1e9
let rise_ns = t_rise * 1e9
echo clock to valid delay_ns $&delay_ns
echo valid rise time 10 to 90 percent rise_ns $&rise_ns
if t_clock < 0 | t_valid < 0 | delay_ns < 0.2 | delay_ns > 0.4
  echo FAIL clock to output delay out of 0.2 to 0.4 ns
  let failures = failures + 1
end
if t_rise < 0 | rise_ns < 0.1 | rise_ns > 0.25
  echo FAIL output rise time out of 0.1 to 0.25 ns
  let failures = failures + 1
end

echo cosim_smoke failures $&failures
if failures > 0
  quit 1
end
quit 0
.endc

.end
