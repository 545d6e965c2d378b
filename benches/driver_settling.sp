Bit 8 driver settling into its share of the array, up and down
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/dac_drivers.spice

.param vdd=1.8 vrefp=1.4 vcm=0.9 vrefn=0.4 ibias=10u

* Load of bit 8, one kit MIM from its bottom plate to ground. Its size comes
* from the array's extraction (signoff extract signoff/cdac.toml, which writes
* build/extracted/cdac.spice): 256 units of 3 x 3 um from top to bot8, 5.080 pF
* at 2 fF/um2 on (w + 0.15)(l + 0.15), and 0.802 pF of wiring on bot8 (the sum
* of every extracted capacitor that names bot8), 5.882 pF in all, which is a
* square of 54.08 um. In the array the top plate floats on the other units, so
* the driver sees less than this.
.param load_side=54.08

* supply and references
vsupply vdd 0 {vdd}
vrefp_source vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 50
vcm_source vcm_source 0 {vcm}
rcm vcm_source vcm 50
vrefn_source vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 50

* bit 8 is released at 100 ns, the others stay on vcm
vhold8 hold8_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rhold8 hold8_source hold8 50
vhold hold_source 0 {vdd}
rhold hold_source hold 50
vup up_source 0 {vdd}
rup up_source up 50
vdown down_source 0 0
rdown down_source down 50

xup vdd 0 hold8 hold hold hold hold hold hold hold hold up up up up up up up up up vrefp vcm vrefn
+ bot_up8 bot_up7 bot_up6 bot_up5 bot_up4 bot_up3 bot_up2 bot_up1 bot_up0 dac_drivers
xdown vdd 0 hold8 hold hold hold hold hold hold hold hold down down down down down down down down down
+ vrefp vcm vrefn
+ bot_down8 bot_down7 bot_down6 bot_down5 bot_down4 bot_down3 bot_down2 bot_down1 bot_down0 dac_drivers

xload_up 0 bot_up8 sky130_fd_pr__cap_mim_m3_1 w={load_side} l={load_side}
xload_down 0 bot_down8 sky130_fd_pr__cap_mim_m3_1 w={load_side} l={load_side}

.control
set num_threads=1
save v(bot_up8) v(bot_down8)
tran 20p 260n

let lsb = 1.953125m
let up_start = -1
let up_settled = -1
let up_final = -1
let up_early = -1
let up_late = -1
let down_start = -1
let down_settled = -1
let down_final = -1
let down_early = -1
let down_late = -1
meas tran up_start find v(bot_up8) at=99.9n
meas tran up_settled find v(bot_up8) at=128n
meas tran up_final find v(bot_up8) at=250n
meas tran up_early find v(bot_up8) at=105n
meas tran up_late find v(bot_up8) at=115n
meas tran down_start find v(bot_down8) at=99.9n
meas tran down_settled find v(bot_down8) at=128n
meas tran down_final find v(bot_down8) at=250n
meas tran down_early find v(bot_down8) at=105n
meas tran down_late find v(bot_down8) at=115n

* a step under 0.4 V, the wrong way, or an error that grows means a stuck or crossed switch
let up_step = up_final - up_start
let down_step = down_start - down_final
let up_growth = abs(up_late - up_final) - abs(up_early - up_final)
let down_growth = abs(down_late - down_final) - abs(down_early - down_final)
if up_start = -1 or up_settled = -1 or up_final = -1 or up_early = -1 or up_late = -1
  echo "driver_settling: a measure failed (up)"
else
  if down_start = -1 or down_settled = -1 or down_final = -1 or down_early = -1 or down_late = -1
    echo "driver_settling: a measure failed (down)"
  else
    if up_step < 0.4 or down_step < 0.4 or up_growth > 0 or down_growth > 0
      echo "driver_settling: no clean step (up $&up_step V, down $&down_step V)"
    else
      let settle_up_lsb = abs(up_settled - up_final) / lsb
      let settle_down_lsb = abs(down_settled - down_final) / lsb
      let settle_error_lsb = max(settle_up_lsb, settle_down_lsb)
      echo "settle_up_lsb = $&settle_up_lsb"
      echo "settle_down_lsb = $&settle_down_lsb"
      echo "settle_error_lsb = $&settle_error_lsb"
      echo "step_up_v = $&up_step"
      echo "step_down_v = $&down_step"
    end
  end
end
.endc
.end
