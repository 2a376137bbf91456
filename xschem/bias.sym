v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -60 -40 -80 -40 {}
L 4 -60 40 -80 40 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=nb dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=pb dir=out}
B 5 77.5 17.5 82.5 22.5 {name=nc dir=out}
B 5 77.5 57.5 82.5 62.5 {name=pc dir=out}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} 20 -100 0 0 0.2 0.2 {}
T {vdd} -55 -46 0 0 0.2 0.2 {}
T {vss} -55 34 0 0 0.2 0.2 {}
T {nb} 55 -66 0 1 0.2 0.2 {}
T {pb} 55 -26 0 1 0.2 0.2 {}
T {nc} 55 14 0 1 0.2 0.2 {}
T {pc} 55 54 0 1 0.2 0.2 {}
