v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -40 -100 -40 -80 {}
T {vdd} -37 -65 0 0 0.12 0.12 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
L 7 -60 100 -60 80 {}
T {vss} -57 60 0 0 0.12 0.12 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vss dir=inout}
L 7 20 -100 20 -80 {}
T {pbias} 23 -65 0 0 0.12 0.12 {}
B 5 17.5 -102.5 22.5 -97.5 {name=pbias dir=inout}
L 7 -20 100 -20 80 {}
T {ctrl} -17 60 0 0 0.12 0.12 {}
B 5 -22.5 97.5 -17.5 102.5 {name=ctrl dir=inout}
L 7 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
L 7 100 0 80 0 {}
T {out} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
L 7 60 -100 60 -80 {}
T {ph} 63 -65 0 0 0.12 0.12 {}
B 5 57.5 -102.5 62.5 -97.5 {name=ph dir=inout}
L 7 40 100 40 80 {}
T {source} 43 60 0 0 0.12 0.12 {}
B 5 37.5 97.5 42.5 102.5 {name=source dir=inout}
L 7 70 100 70 80 {}
T {sink} 73 60 0 0 0.12 0.12 {}
B 5 67.5 97.5 72.5 102.5 {name=sink dir=inout}
T {@symname} -60 -40 0 0 0.18 0.18 {}
T {@name} -60 20 0 0 0.2 0.2 {}
