v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wrefp=@wrefp wrefn=@wrefn wcmp=@wcmp wcmn=@wcmn"
template="name=x1 wrefp=1 wrefn=0.5 wcmp=1 wcmn=0.5"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=hold_cm dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vrefp dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vcm dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=vrefn dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {vdd} -75 -85 0 0 0.2 0.2 {}
T {vss} -75 -65 0 0 0.2 0.2 {}
T {hold_cm} -75 -25 0 0 0.2 0.2 {}
T {up} -75 -5 0 0 0.2 0.2 {}
T {vrefp} -75 35 0 0 0.2 0.2 {}
T {vcm} -75 55 0 0 0.2 0.2 {}
T {vrefn} -75 75 0 0 0.2 0.2 {}
T {out} 75 -5 0 1 0.2 0.2 {}
T {@symname} 0 -115 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.25 0.25 {hcenter=true}
T {wrefp=@wrefp wrefn=@wrefn
wcmp=@wcmp wcmn=@wcmn} 0 125 0 0 0.2 0.2 {hcenter=true}
