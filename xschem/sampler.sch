v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate buffer} -360 -360 0 0 0.4 0.4 {}
T {pfet gate, one inverter later} -360 60 0 0 0.3 0.3 {}
T {Switch} 120 -360 0 0 0.4 0.4 {}
T {The nfet opens two inverters after sample
falls and the pfet three, about 0.1 ns later.
With the pfet opening first, its charge ran
back through the nfet by an amount that
depended on the input, which bowed the
residue by 0.55 LSB at tt.} -560 -60 0 0 0.25 0.25 {}
T {LVT pair. The nfet sits in a deep n-well on vdd
with its p-well on the pwell port (vrefn at every
instance), so it keeps little body effect in the
middle of the range, where the gate is weakest.
The pfet's n-well stays on vdd, because on vrefp it
leaks during the hold and conducts at power-up.
The pfet's gate area sets the bow that is left, so
it is 56 um, and the nfet, at 85 um, carries the
middle of the range. Both scale with the 3 um unit.
pfet_01v8_lvt needs L >= 0.35 um.
out is on the smaller drains.} 120 -60 0 0 0.25 0.25 {}
T {opposite takes the other side's input. The layout
draws a replica of the switch's in-to-out coupling
from it to out, li strips on field oxide with no
device, so a differential input cancels its own
feedthrough on the held top plate. It has no element
here and nothing to match in LVS.} 120 140 0 0 0.25 0.25 {}
N -280 -220 -280 -150 {lab=stage1}
N -320 -250 -320 -120 {lab=sample}
N 0 -220 0 -150 {lab=gate_n}
N -40 -250 -40 -120 {lab=stage1}
N -280 -185 -40 -185 {lab=stage1}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=in}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=out}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=sample}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=pwell}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=opposite}
C {sky130_fd_pr/pfet_01v8.sym} -300 -250 0 0 {name=M1
L=0.15
W=12
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 -120 0 0 {name=M2
L=0.15
W=6
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -20 -250 0 0 {name=M3
L=0.15
W=6
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -20 -120 0 0 {name=M4
L=0.15
W=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -250 0 0 {name=M5
L=0.35
W=56
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -120 0 0 {name=M6
L=0.15
W=85
nf=17
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -320 -250 0 0 {name=l1 sig_type=std_logic lab=sample}
C {lab_pin.sym} -280 -280 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -250 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -90 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -120 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -280 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -250 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -90 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -120 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -185 0 1 {name=l10 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -160 -185 0 0 {name=l25 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 240 -250 0 0 {name=l11 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 280 -280 0 1 {name=l12 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 -220 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -250 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -120 0 0 {name=l15 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 280 -150 0 1 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -90 0 1 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 -120 0 1 {name=l18 sig_type=std_logic lab=pwell}
C {sky130_fd_pr/pfet_01v8.sym} -300 120 0 0 {name=M7
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 250 0 0 {name=M8
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -20 120 0 0 {name=M9
L=0.15
W=12
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -20 250 0 0 {name=M10
L=0.15
W=6
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -320 120 0 0 {name=l26 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -280 90 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 120 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 150 0 1 {name=l29 sig_type=std_logic lab=stage2}
C {lab_pin.sym} -320 250 0 0 {name=l30 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -280 220 0 1 {name=l31 sig_type=std_logic lab=stage2}
C {lab_pin.sym} -280 250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 280 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 120 0 0 {name=l34 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 0 90 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 120 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 150 0 1 {name=l37 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -40 250 0 0 {name=l38 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 0 220 0 1 {name=l39 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 0 250 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 280 0 1 {name=l41 sig_type=std_logic lab=vss}
