dac_driver instance parameters
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/netlist/dac_driver.spice

vdd vdd 0 1.8
vhold hold_cm 0 1.8
vup up 0 0
vrefp vrefp 0 1.4
vcm vcm 0 0.9
vrefn vrefn 0 0.4

xset vdd 0 hold_cm up vrefp vcm vrefn out_set dac_driver wrefp=16 wrefn=8 wcmp=12 wcmn=6
xdefault vdd 0 hold_cm up vrefp vcm vrefn out_default dac_driver
cset out_set 0 10f
cdefault out_default 0 10f

.control
op
let widths = vector(8)
let widths[0] = @m.xset.xm33.msky130_fd_pr__pfet_01v8[w]
let widths[1] = @m.xset.xm34.msky130_fd_pr__nfet_01v8[w]
let widths[2] = @m.xset.xm35.msky130_fd_pr__pfet_01v8_lvt[w]
let widths[3] = @m.xset.xm36.msky130_fd_pr__nfet_01v8_lvt[w]
let widths[4] = @m.xdefault.xm33.msky130_fd_pr__pfet_01v8[w]
let widths[5] = @m.xdefault.xm34.msky130_fd_pr__nfet_01v8[w]
let widths[6] = @m.xdefault.xm35.msky130_fd_pr__pfet_01v8_lvt[w]
let widths[7] = @m.xdefault.xm36.msky130_fd_pr__nfet_01v8_lvt[w]
echo widths = $&widths
print v(out_set) v(out_default)
.endc
.end
