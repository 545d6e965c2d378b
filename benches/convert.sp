* whole converter on transistors: eight DC inputs, each at four offsets

.param vdd=1.8 vrefp=1.4 vcm=0.9 vrefn=0.4 ibias=10u
.param period=62.5n

.include $ROOT/spice/jurvane.spice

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

* clock, and reset released in a low phase 3.5 cycles in
vclock clock_source 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 228.7n 0 228.8n {vdd})
rreset reset_source rst_n 50

* Conversion k tracks from 312.5 ns + k us and samples 312.5 ns later. Its
* input is set 100 ns after the previous conversion sampled.
vdiff diff 0 pwl(
+ 0 -0.9313965
+ 725n -0.9313965 735n -0.9309082
+ 1725n -0.9309082 1735n -0.9304199
+ 2725n -0.9304199 2735n -0.9299316
+ 3725n -0.9299316 3735n -0.6716309
+ 4725n -0.6716309 4735n -0.6711426
+ 5725n -0.6711426 5735n -0.6706543
+ 6725n -0.6706543 6735n -0.6701660
+ 7725n -0.6701660 7735n -0.4118652
+ 8725n -0.4118652 8735n -0.4113770
+ 9725n -0.4113770 9735n -0.4108887
+ 10725n -0.4108887 10735n -0.4104004
+ 11725n -0.4104004 11735n -0.1267090
+ 12725n -0.1267090 12735n -0.1262207
+ 13725n -0.1262207 13735n -0.1257324
+ 14725n -0.1257324 14735n -0.1252441
+ 15725n -0.1252441 15735n 0.1330566
+ 16725n 0.1330566 16735n 0.1335449
+ 17725n 0.1335449 17735n 0.1340332
+ 18725n 0.1340332 18735n 0.1345215
+ 19725n 0.1345215 19735n 0.3908691
+ 20725n 0.3908691 20735n 0.3913574
+ 21725n 0.3913574 21735n 0.3918457
+ 22725n 0.3918457 22735n 0.3923340
+ 23725n 0.3923340 23735n 0.6779785
+ 24725n 0.6779785 24735n 0.6784668
+ 25725n 0.6784668 25735n 0.6789551
+ 26725n 0.6789551 26735n 0.6794434
+ 27725n 0.6794434 27735n 0.9338379
+ 28725n 0.9338379 28735n 0.9343262
+ 29725n 0.9343262 29735n 0.9348145
+ 30725n 0.9348145 30735n 0.9353027)
einp inp_source 0 vol='vcm + v(diff)/2'
einn inn_source 0 vol='vcm - v(diff)/2'
rinp inp_source vinp 200
rinn inn_source vinn 200

xdut vdd vss vinp vinn vrefp vcm vrefn ibias clk rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid jurvane

* logic inputs of the register that takes the code
cdata9 data9 vss 2f
cdata8 data8 vss 2f
cdata7 data7 vss 2f
cdata6 data6 vss 2f
cdata5 data5 vss 2f
cdata4 data4 vss 2f
cdata3 data3 vss 2f
cdata2 data2 vss 2f
cdata1 data1 vss 2f
cdata0 data0 vss 2f
cvalid valid vss 2f

* KLU runs this deck faster than the default solver
.option method=gear klu
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam refp={vrefp}
.csparam common={vcm}
.csparam refn={vrefn}

.control
save data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid diff
save xdut.sample xdut.top_p xdut.top_n
save vsupply#branch vrefp_source#branch vcm_source#branch vrefn_source#branch
tran 0.5n 32.35u 0 5n

* analysis time, which the post script reports as the bench's run time
rusage time

* the inputs change only while the array holds a sample
set inputs_held = 1
let k = 1
repeat 31
  let change = k*1u - 275n
  meas tran sample_at_change find v(xdut.sample) at=$&change
  if sample_at_change > half
    set inputs_held = 0
  end
  let k = k + 1
end

* codes at valid, which rises at 1312.5 ns + k us with the code of conversion k,
* in the order of the input source: eight levels, each at four offsets in LSB
if $inputs_held = 1
  echo "# level_v dither_lsb code" > convert_codes.txt
  let k = 0
  foreach level_v -0.930664 -0.670898 -0.411133 -0.125977 0.133789 0.391602 0.678711 0.934570
    foreach offset_lsb -0.375 -0.125 0.125 0.375
      let read_time = 1332.5n + k*1u
      let code = 0
      let weight = 512
      foreach bit 9 8 7 6 5 4 3 2 1 0
        meas tran level find v(data$bit) at=$&read_time
        if level > half
          let code = code + weight
        end
        let weight = weight/2
      end
      meas tran valid_level find v(valid) at=$&read_time
      if valid_level > half
        echo "$level_v $offset_lsb $&code" >> convert_codes.txt
      else
        echo "valid is low at conversion $&k"
      end
      let k = k + 1
    end
  end
else
  echo "an input changed while the array was tracking"
end

* power over 31 whole conversions, from the supply and the three reference inputs
let power = -(supply*vsupply#branch + refp*vrefp_source#branch + common*vcm_source#branch + refn*vrefn_source#branch)
meas tran power_average avg power from=1312.5n to=32312.5n
let power_uw = power_average*1e6
echo "power_uw = $&power_uw"

* top-plate common mode just before each of the 320 comparisons, where the
* comparator sees it; switching glitches in between are not counted
let top_cm = (v(xdut.top_p) + v(xdut.top_n))/2
let top_cm_min_v = 10
let top_cm_max_v = -10
let k = 0
repeat 32
  let cycle = 6
  repeat 10
    let decide_time = 312.5n + k*1u + cycle*62.5n - 0.5n
    meas tran cm_at_decision find top_cm at=$&decide_time
    if cm_at_decision < top_cm_min_v
      let top_cm_min_v = cm_at_decision
    end
    if cm_at_decision > top_cm_max_v
      let top_cm_max_v = cm_at_decision
    end
    let cycle = cycle + 1
  end
  let k = k + 1
end
echo "top_cm_min_v = $&top_cm_min_v"
echo "top_cm_max_v = $&top_cm_max_v"
.endc

.end
