v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input buffers} -860 -420 0 0 0.4 0.4 {}
T {Break-before-make decode} -260 -460 0 0 0.4 0.4 {}
T {Switches} 1400 -420 0 0 0.4 0.4 {}
T {Estimated wire loads} 1400 80 0 0 0.4 0.4 {}
T {release rises only after gate_cmn has fallen, and gate_cmp
falls only after gate_refp is high and gate_refn is low, so
the vcm gate and the reference switches are never on together.
up must not change while hold_cm is low.} -260 120 0 0 0.25 0.25 {}
T {Widths come from the instance, one set per bit.
The vcm gate is LVT because at 0.9 V a standard
pair has under 0.2 V of overdrive at ss_cold.} 1400 -520 0 0 0.25 0.25 {}
C {iopin.sym} -1000 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -340 0 0 {name=p3 lab=hold_cm}
C {ipin.sym} -1000 -310 0 0 {name=p4 lab=up}
C {iopin.sym} -1000 -280 0 0 {name=p5 lab=vrefp}
C {iopin.sym} -1000 -250 0 0 {name=p6 lab=vcm}
C {iopin.sym} -1000 -220 0 0 {name=p7 lab=vrefn}
C {opin.sym} -1000 -190 0 0 {name=p8 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=M1
L=0.15
W=1
nf=1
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
C {lab_pin.sym} -820 -300 0 0 {name=l1 sig_type=std_logic lab=hold_cm}
C {lab_pin.sym} -780 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -270 0 1 {name=l4 sig_type=std_logic lab=hold_b}
C {sky130_fd_pr/nfet_01v8.sym} -800 -100 0 0 {name=M2
L=0.15
W=0.5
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
C {lab_pin.sym} -820 -100 0 0 {name=l5 sig_type=std_logic lab=hold_cm}
C {lab_pin.sym} -780 -130 0 1 {name=l6 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -780 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 -70 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -650 -300 0 0 {name=M3
L=0.15
W=1
nf=1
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
C {lab_pin.sym} -670 -300 0 0 {name=l9 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -630 -330 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -630 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -630 -270 0 1 {name=l12 sig_type=std_logic lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} -650 -100 0 0 {name=M4
L=0.15
W=0.5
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
C {lab_pin.sym} -670 -100 0 0 {name=l13 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -630 -130 0 1 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} -630 -100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -630 -70 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=M5
L=0.15
W=1
nf=1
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
C {lab_pin.sym} -520 -300 0 0 {name=l17 sig_type=std_logic lab=up}
C {lab_pin.sym} -480 -330 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -300 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -270 0 1 {name=l20 sig_type=std_logic lab=up_b}
C {sky130_fd_pr/nfet_01v8.sym} -500 -100 0 0 {name=M6
L=0.15
W=0.5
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
C {lab_pin.sym} -520 -100 0 0 {name=l21 sig_type=std_logic lab=up}
C {lab_pin.sym} -480 -130 0 1 {name=l22 sig_type=std_logic lab=up_b}
C {lab_pin.sym} -480 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -70 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -350 -300 0 0 {name=M7
L=0.15
W=1
nf=1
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
C {lab_pin.sym} -370 -300 0 0 {name=l25 sig_type=std_logic lab=up_b}
C {lab_pin.sym} -330 -330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -330 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -330 -270 0 1 {name=l28 sig_type=std_logic lab=up_buf}
C {sky130_fd_pr/nfet_01v8.sym} -350 -100 0 0 {name=M8
L=0.15
W=0.5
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
C {lab_pin.sym} -370 -100 0 0 {name=l29 sig_type=std_logic lab=up_b}
C {lab_pin.sym} -330 -130 0 1 {name=l30 sig_type=std_logic lab=up_buf}
C {lab_pin.sym} -330 -100 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -330 -70 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -350 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 -350 0 0 {name=l33 sig_type=std_logic lab=hold}
C {lab_pin.sym} -180 -380 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -350 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -320 0 1 {name=l36 sig_type=std_logic lab=release_x}
C {sky130_fd_pr/pfet_01v8.sym} -200 -250 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 -250 0 0 {name=l37 sig_type=std_logic lab=gate_cmn}
C {lab_pin.sym} -180 -280 0 1 {name=l38 sig_type=std_logic lab=release_x}
C {lab_pin.sym} -180 -250 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -220 0 1 {name=l40 sig_type=std_logic lab=release}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M11
L=0.15
W=1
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
C {lab_pin.sym} -220 -100 0 0 {name=l41 sig_type=std_logic lab=hold}
C {lab_pin.sym} -180 -130 0 1 {name=l42 sig_type=std_logic lab=release}
C {lab_pin.sym} -180 -100 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -70 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -80 -100 0 0 {name=M12
L=0.15
W=1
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
C {lab_pin.sym} -100 -100 0 0 {name=l45 sig_type=std_logic lab=gate_cmn}
C {lab_pin.sym} -60 -130 0 1 {name=l46 sig_type=std_logic lab=release}
C {lab_pin.sym} -60 -100 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -70 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 50 -300 0 0 {name=M13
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 30 -300 0 0 {name=l49 sig_type=std_logic lab=release}
C {lab_pin.sym} 70 -330 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 70 -300 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 70 -270 0 1 {name=l52 sig_type=std_logic lab=release_b}
C {sky130_fd_pr/nfet_01v8.sym} 50 -100 0 0 {name=M14
L=0.15
W=1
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
C {lab_pin.sym} 30 -100 0 0 {name=l53 sig_type=std_logic lab=release}
C {lab_pin.sym} 70 -130 0 1 {name=l54 sig_type=std_logic lab=release_b}
C {lab_pin.sym} 70 -100 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 70 -70 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M15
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -300 0 0 {name=l57 sig_type=std_logic lab=release}
C {lab_pin.sym} 220 -330 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -270 0 1 {name=l60 sig_type=std_logic lab=gate_refp}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 -300 0 0 {name=l61 sig_type=std_logic lab=up_buf}
C {lab_pin.sym} 340 -330 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -300 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -270 0 1 {name=l64 sig_type=std_logic lab=gate_refp}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M17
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
C {lab_pin.sym} 180 -150 0 0 {name=l65 sig_type=std_logic lab=release}
C {lab_pin.sym} 220 -180 0 1 {name=l66 sig_type=std_logic lab=gate_refp}
C {lab_pin.sym} 220 -150 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -120 0 1 {name=l68 sig_type=std_logic lab=refp_x}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=M18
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
C {lab_pin.sym} 180 -50 0 0 {name=l69 sig_type=std_logic lab=up_buf}
C {lab_pin.sym} 220 -80 0 1 {name=l70 sig_type=std_logic lab=refp_x}
C {lab_pin.sym} 220 -50 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -20 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 -350 0 0 {name=M19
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
C {lab_pin.sym} 430 -350 0 0 {name=l73 sig_type=std_logic lab=up_buf}
C {lab_pin.sym} 470 -380 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 -350 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 -320 0 1 {name=l76 sig_type=std_logic lab=refn_x}
C {sky130_fd_pr/pfet_01v8.sym} 450 -250 0 0 {name=M20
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
C {lab_pin.sym} 430 -250 0 0 {name=l77 sig_type=std_logic lab=release_b}
C {lab_pin.sym} 470 -280 0 1 {name=l78 sig_type=std_logic lab=refn_x}
C {lab_pin.sym} 470 -250 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 -220 0 1 {name=l80 sig_type=std_logic lab=gate_refn}
C {sky130_fd_pr/nfet_01v8.sym} 450 -100 0 0 {name=M21
L=0.15
W=1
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
C {lab_pin.sym} 430 -100 0 0 {name=l81 sig_type=std_logic lab=release_b}
C {lab_pin.sym} 470 -130 0 1 {name=l82 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 470 -100 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -70 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 570 -100 0 0 {name=M22
L=0.15
W=1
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
C {lab_pin.sym} 550 -100 0 0 {name=l85 sig_type=std_logic lab=up_buf}
C {lab_pin.sym} 590 -130 0 1 {name=l86 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 590 -100 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 590 -70 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M23
L=0.15
W=1
nf=1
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
C {lab_pin.sym} 680 -300 0 0 {name=l89 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 720 -330 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=l92 sig_type=std_logic lab=gate_refn_b}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M24
L=0.15
W=0.5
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
C {lab_pin.sym} 680 -100 0 0 {name=l93 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 720 -130 0 1 {name=l94 sig_type=std_logic lab=gate_refn_b}
C {lab_pin.sym} 720 -100 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -70 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 -300 0 0 {name=M25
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 830 -300 0 0 {name=l97 sig_type=std_logic lab=hold}
C {lab_pin.sym} 870 -330 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 870 -300 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 870 -270 0 1 {name=l100 sig_type=std_logic lab=gate_cmp}
C {sky130_fd_pr/pfet_01v8.sym} 970 -300 0 0 {name=M26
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 950 -300 0 0 {name=l101 sig_type=std_logic lab=gate_refp}
C {lab_pin.sym} 990 -330 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 990 -300 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 990 -270 0 1 {name=l104 sig_type=std_logic lab=gate_cmp}
C {sky130_fd_pr/pfet_01v8.sym} 1090 -300 0 0 {name=M27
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1070 -300 0 0 {name=l105 sig_type=std_logic lab=gate_refn_b}
C {lab_pin.sym} 1110 -330 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1110 -300 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1110 -270 0 1 {name=l108 sig_type=std_logic lab=gate_cmp}
C {sky130_fd_pr/nfet_01v8.sym} 850 -150 0 0 {name=M28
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
C {lab_pin.sym} 830 -150 0 0 {name=l109 sig_type=std_logic lab=hold}
C {lab_pin.sym} 870 -180 0 1 {name=l110 sig_type=std_logic lab=gate_cmp}
C {lab_pin.sym} 870 -150 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -120 0 1 {name=l112 sig_type=std_logic lab=cmp_x1}
C {sky130_fd_pr/nfet_01v8.sym} 850 -50 0 0 {name=M29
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
C {lab_pin.sym} 830 -50 0 0 {name=l113 sig_type=std_logic lab=gate_refp}
C {lab_pin.sym} 870 -80 0 1 {name=l114 sig_type=std_logic lab=cmp_x1}
C {lab_pin.sym} 870 -50 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -20 0 1 {name=l116 sig_type=std_logic lab=cmp_x2}
C {sky130_fd_pr/nfet_01v8.sym} 850 50 0 0 {name=M30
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
C {lab_pin.sym} 830 50 0 0 {name=l117 sig_type=std_logic lab=gate_refn_b}
C {lab_pin.sym} 870 20 0 1 {name=l118 sig_type=std_logic lab=cmp_x2}
C {lab_pin.sym} 870 50 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 80 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -300 0 0 {name=M31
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1230 -300 0 0 {name=l121 sig_type=std_logic lab=gate_cmp}
C {lab_pin.sym} 1270 -330 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 -300 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 -270 0 1 {name=l124 sig_type=std_logic lab=gate_cmn}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -100 0 0 {name=M32
L=0.15
W=1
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
C {lab_pin.sym} 1230 -100 0 0 {name=l125 sig_type=std_logic lab=gate_cmp}
C {lab_pin.sym} 1270 -130 0 1 {name=l126 sig_type=std_logic lab=gate_cmn}
C {lab_pin.sym} 1270 -100 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -70 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -300 0 0 {name=M33
L=0.15
W=wrefp
nf=1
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
C {lab_pin.sym} 1430 -300 0 0 {name=l129 sig_type=std_logic lab=gate_refp}
C {lab_pin.sym} 1470 -330 0 1 {name=l130 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1470 -300 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 -270 0 1 {name=l132 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -100 0 0 {name=M34
L=0.15
W=wrefn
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
C {lab_pin.sym} 1430 -100 0 0 {name=l133 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 1470 -130 0 1 {name=l134 sig_type=std_logic lab=out}
C {lab_pin.sym} 1470 -100 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 -70 0 1 {name=l136 sig_type=std_logic lab=vrefn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 -300 0 0 {name=M35
L=0.35
W=wcmp
nf=1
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
C {lab_pin.sym} 1630 -300 0 0 {name=l137 sig_type=std_logic lab=gate_cmp}
C {lab_pin.sym} 1670 -330 0 1 {name=l138 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1670 -300 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 -270 0 1 {name=l140 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 -100 0 0 {name=M36
L=0.15
W=wcmn
nf=1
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
C {lab_pin.sym} 1630 -100 0 0 {name=l141 sig_type=std_logic lab=gate_cmn}
C {lab_pin.sym} 1670 -130 0 1 {name=l142 sig_type=std_logic lab=out}
C {lab_pin.sym} 1670 -100 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 -70 0 1 {name=l144 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 1450 200 0 0 {name=C1
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1450 170 0 1 {name=l145 sig_type=std_logic lab=gate_refp}
C {lab_pin.sym} 1450 230 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1550 200 0 0 {name=C2
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1550 170 0 1 {name=l147 sig_type=std_logic lab=gate_refn}
C {lab_pin.sym} 1550 230 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1650 200 0 0 {name=C3
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1650 170 0 1 {name=l149 sig_type=std_logic lab=gate_cmp}
C {lab_pin.sym} 1650 230 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1750 200 0 0 {name=C4
m=1
value=2f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1750 170 0 1 {name=l151 sig_type=std_logic lab=gate_cmn}
C {lab_pin.sym} 1750 230 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1850 200 0 0 {name=C5
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1850 170 0 1 {name=l153 sig_type=std_logic lab=out}
C {lab_pin.sym} 1850 230 0 1 {name=l154 sig_type=std_logic lab=vss}
