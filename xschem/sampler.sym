v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
L 4 80 40 100 40 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=sample dir=in}
B 5 97.5 37.5 102.5 42.5 {name=pwell dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=opposite dir=in}
T {vdd} -75 -45 0 0 0.2 0.2 {}
T {vss} -75 -25 0 0 0.2 0.2 {}
T {in} -75 -5 0 0 0.2 0.2 {}
T {out} 75 -5 0 1 0.2 0.2 {}
T {sample} -75 35 0 0 0.2 0.2 {}
T {pwell} 75 35 0 1 0.2 0.2 {}
T {opposite} -75 15 0 0 0.2 0.2 {}
T {@symname} 0 -75 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
