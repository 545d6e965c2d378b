v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier} 0 -620 0 0 0.5 0.5 {}
T {Pair: 12 fingers of 4 x 0.5 um, WL 24 um2 as before, so the top plate sees the same gate. The wider, longer finger takes the mismatch geometry factor from 1.37 to 1.18 (1.14 mV). Cross-coupled ABBA in two rows} 560 -280 0 0 0.2 0.2 {}
T {Loads: six stripes of res_high_po 1.41 um wide in series, as drawn, each with its own head. 25.9 kohm at tt, the longest stripe that keeps 30.5 kohm at ss_hot (output above 1.1 V)} 880 -480 0 0 0.2 0.2 {}
T {Mirror: gm/Id 17.6 at L 0.75, unit of 5 fingers x 2 um, tail is four units, the shortest L that keeps 88% of 40 uA at VDS 0.2 V} 0 380 0 0 0.2 0.2 {}
T {Tail switch: minimum L, wide enough for 10 mV at 40 uA} 760 -60 0 0 0.2 0.2 {}
T {Pulls the pair's sources to vdd while preamp_en is low, so that the pair holds no inversion charge while the top plates track} 760 40 0 0 0.2 0.2 {}
T {StrongARM latch} 1400 -620 0 0 0.5 0.5 {}
T {Latch pair: one 4 x 0.5 um finger (factor 1.18), about 0.4 mV at the input. Twice the width slowed the preamp outputs after a 0.5 V input (gain 6.3 at ss_hot). Cross-coupled nfets at L 0.5 (factor 1.29 against 1.83 at 2/0.15), about 0.2 mV, at the cost of decision time only} 1400 -120 0 0 0.2 0.2 {}
T {Set-reset latch and output buffer} 2400 -620 0 0 0.5 0.5 {}
T {Clock and enable buffers} 2400 80 0 0 0.5 0.5 {}
C {devices/iopin.sym} -200 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -520 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -480 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -440 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -200 -400 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -200 -360 0 0 {name=p6 lab=preamp_en}
C {devices/ipin.sym} -200 -320 0 0 {name=p7 lab=latch_clk}
C {devices/opin.sym} -200 -280 0 0 {name=p8 lab=decision}
C {sky130_fd_pr/res_high_po.sym} 100 -460 0 0 {name=R1a W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -490 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l302 lab=load_n1}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 -460 0 0 {name=R1b W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -490 0 0 {name=l304 lab=load_n1}
C {devices/lab_pin.sym} 160 -430 0 0 {name=l305 lab=load_n2}
C {devices/lab_pin.sym} 140 -460 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 -460 0 0 {name=R1c W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -490 0 0 {name=l307 lab=load_n2}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l308 lab=load_n3}
C {devices/lab_pin.sym} 200 -460 0 0 {name=l309 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 -460 0 0 {name=R1d W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -490 0 0 {name=l310 lab=load_n3}
C {devices/lab_pin.sym} 280 -430 0 0 {name=l311 lab=load_n4}
C {devices/lab_pin.sym} 260 -460 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 340 -460 0 0 {name=R1e W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -490 0 0 {name=l313 lab=load_n4}
C {devices/lab_pin.sym} 340 -430 0 0 {name=l314 lab=load_n5}
C {devices/lab_pin.sym} 320 -460 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -460 0 0 {name=R1f W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -490 0 0 {name=l316 lab=load_n5}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l317 lab=pre_n}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -460 0 0 {name=R2a W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -490 0 0 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l320 lab=load_p1}
C {devices/lab_pin.sym} 480 -460 0 0 {name=l321 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -460 0 0 {name=R2b W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -490 0 0 {name=l322 lab=load_p1}
C {devices/lab_pin.sym} 560 -430 0 0 {name=l323 lab=load_p2}
C {devices/lab_pin.sym} 540 -460 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 -460 0 0 {name=R2c W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -490 0 0 {name=l325 lab=load_p2}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l326 lab=load_p3}
C {devices/lab_pin.sym} 600 -460 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 680 -460 0 0 {name=R2d W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -490 0 0 {name=l328 lab=load_p3}
C {devices/lab_pin.sym} 680 -430 0 0 {name=l329 lab=load_p4}
C {devices/lab_pin.sym} 660 -460 0 0 {name=l330 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 -460 0 0 {name=R2e W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -490 0 0 {name=l331 lab=load_p4}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l332 lab=load_p5}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l333 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -460 0 0 {name=R2f W=1.41 L=17.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -490 0 0 {name=l334 lab=load_p5}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l335 lab=pre_p}
C {devices/lab_pin.sym} 780 -460 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=M1 L=0.5 W=48 nf=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l7 lab=pre_n}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l9 lab=common}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=M2 L=0.5 W=48 nf=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l11 lab=pre_p}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l13 lab=common}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=M3 L=0.15 W=8 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l15 lab=common}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l16 lab=enable}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 40 0 0 {name=M4 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l19 lab=common}
C {devices/lab_pin.sym} 680 40 0 0 {name=l20 lab=enable}
C {devices/lab_pin.sym} 720 10 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 720 40 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5 L=0.75 W=10 nf=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 180 200 0 0 {name=l24 lab=ibias}
C {devices/lab_pin.sym} 220 230 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=0.75 W=10 nf=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l28 lab=ibias}
C {devices/lab_pin.sym} 420 230 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=0.75 W=10 nf=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 580 200 0 0 {name=l32 lab=ibias}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M8 L=0.75 W=10 nf=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 780 200 0 0 {name=l36 lab=ibias}
C {devices/lab_pin.sym} 820 230 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M9 L=0.75 W=10 nf=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 980 200 0 0 {name=l40 lab=ibias}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M10 L=0.15 W=4 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l49 lab=latch_tail}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l50 lab=clock}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M11 L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l53 lab=mid_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l54 lab=pre_p}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l55 lab=latch_tail}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M12 L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l57 lab=mid_p}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l58 lab=pre_n}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l59 lab=latch_tail}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M13 L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l61 lab=latch_n}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l62 lab=latch_p}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l63 lab=mid_n}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M14 L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l65 lab=latch_p}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l66 lab=latch_n}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l67 lab=mid_p}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M15 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l69 lab=latch_n}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l70 lab=latch_p}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M16 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l73 lab=latch_p}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l74 lab=latch_n}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=M17 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l77 lab=latch_n}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l78 lab=clock}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1920 -400 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=M18 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l81 lab=latch_p}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l82 lab=clock}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M19 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l85 lab=mid_n}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l86 lab=clock}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M20 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l89 lab=mid_p}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l90 lab=clock}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -500 0 0 {name=M21 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -470 0 0 {name=l97 lab=set}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l98 lab=sense_n}
C {devices/lab_pin.sym} 2620 -530 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2620 -500 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -500 0 0 {name=M22 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -470 0 0 {name=l101 lab=set}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l102 lab=reset}
C {devices/lab_pin.sym} 2820 -530 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2820 -500 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -340 0 0 {name=M23 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -370 0 0 {name=l105 lab=set}
C {devices/lab_pin.sym} 2580 -340 0 0 {name=l106 lab=sense_n}
C {devices/lab_pin.sym} 2620 -310 0 0 {name=l107 lab=set_stack}
C {devices/lab_pin.sym} 2620 -340 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=M24 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l109 lab=set_stack}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l110 lab=reset}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=M25 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -470 0 0 {name=l113 lab=reset}
C {devices/lab_pin.sym} 2980 -500 0 0 {name=l114 lab=sense_p}
C {devices/lab_pin.sym} 3020 -530 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 3020 -500 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -500 0 0 {name=M26 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -470 0 0 {name=l117 lab=reset}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=l118 lab=set}
C {devices/lab_pin.sym} 3220 -530 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 3220 -500 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -340 0 0 {name=M27 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -370 0 0 {name=l121 lab=reset}
C {devices/lab_pin.sym} 2980 -340 0 0 {name=l122 lab=sense_p}
C {devices/lab_pin.sym} 3020 -310 0 0 {name=l123 lab=reset_stack}
C {devices/lab_pin.sym} 3020 -340 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -200 0 0 {name=M28 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l125 lab=reset_stack}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l126 lab=set}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -500 0 0 {name=M29 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -470 0 0 {name=l129 lab=set_b}
C {devices/lab_pin.sym} 3380 -500 0 0 {name=l130 lab=set}
C {devices/lab_pin.sym} 3420 -530 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 3420 -500 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -340 0 0 {name=M30 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -370 0 0 {name=l133 lab=set_b}
C {devices/lab_pin.sym} 3380 -340 0 0 {name=l134 lab=set}
C {devices/lab_pin.sym} 3420 -310 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 3420 -340 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -500 0 0 {name=M31 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -470 0 0 {name=l137 lab=decision}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=l138 lab=set_b}
C {devices/lab_pin.sym} 3620 -530 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 3620 -500 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -340 0 0 {name=M32 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -370 0 0 {name=l141 lab=decision}
C {devices/lab_pin.sym} 3580 -340 0 0 {name=l142 lab=set_b}
C {devices/lab_pin.sym} 3620 -310 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3620 -340 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=M33 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -170 0 0 {name=l145 lab=reset_b}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l146 lab=reset}
C {devices/lab_pin.sym} 3220 -230 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 3220 -200 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -40 0 0 {name=M34 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -70 0 0 {name=l149 lab=reset_b}
C {devices/lab_pin.sym} 3180 -40 0 0 {name=l150 lab=reset}
C {devices/lab_pin.sym} 3220 -10 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3220 -40 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=M35 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l155 lab=clock_b}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l156 lab=latch_clk}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 360 0 0 {name=M36 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l159 lab=clock_b}
C {devices/lab_pin.sym} 2580 360 0 0 {name=l160 lab=latch_clk}
C {devices/lab_pin.sym} 2620 390 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 2620 360 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=M37 L=0.15 W=6 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l163 lab=clock}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l164 lab=clock_b}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 360 0 0 {name=M38 L=0.15 W=3 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l167 lab=clock}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l168 lab=clock_b}
C {devices/lab_pin.sym} 2820 390 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 2820 360 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=M39 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l171 lab=enable_b}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l172 lab=preamp_en}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 360 0 0 {name=M40 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l175 lab=enable_b}
C {devices/lab_pin.sym} 2980 360 0 0 {name=l176 lab=preamp_en}
C {devices/lab_pin.sym} 3020 390 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 3020 360 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=M41 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l179 lab=enable}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l180 lab=enable_b}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 360 0 0 {name=M42 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l183 lab=enable}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l184 lab=enable_b}
C {devices/lab_pin.sym} 3220 390 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 3220 360 0 0 {name=l186 lab=vss}
T {Latch output buffers: the set-reset latch's inputs load both latch nodes alike whatever it holds, so it leaves no memory in the next decision} 2400 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -900 0 0 {name=M43 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -870 0 0 {name=l189 lab=sense_n_b}
C {devices/lab_pin.sym} 2580 -900 0 0 {name=l190 lab=latch_n}
C {devices/lab_pin.sym} 2620 -930 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2620 -900 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -780 0 0 {name=M44 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -810 0 0 {name=l193 lab=sense_n_b}
C {devices/lab_pin.sym} 2580 -780 0 0 {name=l194 lab=latch_n}
C {devices/lab_pin.sym} 2620 -750 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2620 -780 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -900 0 0 {name=M45 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -870 0 0 {name=l197 lab=sense_n}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l198 lab=sense_n_b}
C {devices/lab_pin.sym} 2820 -930 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 2820 -900 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -780 0 0 {name=M46 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -810 0 0 {name=l201 lab=sense_n}
C {devices/lab_pin.sym} 2780 -780 0 0 {name=l202 lab=sense_n_b}
C {devices/lab_pin.sym} 2820 -750 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2820 -780 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -900 0 0 {name=M47 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -870 0 0 {name=l205 lab=sense_p_b}
C {devices/lab_pin.sym} 2980 -900 0 0 {name=l206 lab=latch_p}
C {devices/lab_pin.sym} 3020 -930 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 3020 -900 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -780 0 0 {name=M48 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -810 0 0 {name=l209 lab=sense_p_b}
C {devices/lab_pin.sym} 2980 -780 0 0 {name=l210 lab=latch_p}
C {devices/lab_pin.sym} 3020 -750 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 3020 -780 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -900 0 0 {name=M49 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -870 0 0 {name=l213 lab=sense_p}
C {devices/lab_pin.sym} 3180 -900 0 0 {name=l214 lab=sense_p_b}
C {devices/lab_pin.sym} 3220 -930 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 3220 -900 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -780 0 0 {name=M50 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -810 0 0 {name=l217 lab=sense_p}
C {devices/lab_pin.sym} 3180 -780 0 0 {name=l218 lab=sense_p_b}
C {devices/lab_pin.sym} 3220 -750 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 3220 -780 0 0 {name=l220 lab=vss}
T {Pair dummies: the end finger of each row, off, so the preamp output does not carry their gates} 400 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -680 0 0 {name=M51 L=0.5 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -710 0 0 {name=l221 lab=pre_n}
C {devices/lab_pin.sym} 380 -680 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 420 -680 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -680 0 0 {name=M52 L=0.5 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -710 0 0 {name=l225 lab=pre_p}
C {devices/lab_pin.sym} 580 -680 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 620 -650 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 620 -680 0 0 {name=l228 lab=vss}
