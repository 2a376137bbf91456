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
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=cm dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=o1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=pg dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=nb dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=pb dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=pc dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vsw dir=in}
T {@symname} -80 -115 0 0 0.3 0.3 {}
T {@name} 20 -115 0 0 0.2 0.2 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
T {vss} -10 62 0 0 0.2 0.2 {}
T {inp} -75 -46 0 0 0.2 0.2 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
T {nb} -75 -6 0 0 0.2 0.2 {}
T {pb} -75 14 0 0 0.2 0.2 {}
T {pc} -75 34 0 0 0.2 0.2 {}
T {vsw} -75 54 0 0 0.2 0.2 {}
T {cm} 75 -26 0 1 0.2 0.2 {}
T {o1} 75 -6 0 1 0.2 0.2 {}
T {pg} 75 14 0 1 0.2 0.2 {}
