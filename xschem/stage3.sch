v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB output stage} 0 -620 0 0 0.5 0.5 {}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -500 0 0 {name=p3 lab=o1}
C {ipin.sym} -200 -470 0 0 {name=p4 lab=o3}
C {ipin.sym} -200 -440 0 0 {name=p5 lab=o3p}
C {ipin.sym} -200 -410 0 0 {name=p6 lab=pb}
C {opin.sym} -200 -380 0 0 {name=p7 lab=out}
T {GmL} 260 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M15
W=60
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l101 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l102 lab=o3}
C {lab_pin.sym} 220 30 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l104 lab=vss}
T {Class-AB PMOS} 260 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M17
W=60
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -170 0 1 {name=l105 lab=out}
C {lab_pin.sym} 180 -200 0 0 {name=l106 lab=o3p}
C {lab_pin.sym} 220 -230 0 1 {name=l107 lab=s17}
C {lab_pin.sym} 220 -200 0 1 {name=l108 lab=vdd}
T {RS17: about 400 Ohm bounds the PMOS gain at large current} 260 -420 0 0 0.25 0.25 {}
T {so the local loop holds after a packet at 1 nF} 260 -395 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=RS17
W=5.73
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 200 -270 0 1 {name=l110 lab=s17}
C {lab_pin.sym} 180 -300 0 0 {name=l111 lab=vss}
T {Gmf, feedforward from o1} 560 -260 0 0 0.25 0.25 {}
T {High overdrive keeps o1 low} 560 -235 0 0 0.25 0.25 {}
T {for the load cascode at ff_hot} 560 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M16
W=5
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 -170 0 1 {name=l112 lab=out}
C {lab_pin.sym} 480 -200 0 0 {name=l113 lab=o1}
C {lab_pin.sym} 520 -230 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 520 -200 0 1 {name=l115 lab=vdd}
T {Floating class-AB pair carries} 860 -160 0 0 0.25 0.25 {}
T {M12's current from o3p to o3} 860 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=MAN
W=8
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 1 {name=l116 lab=o3p}
C {lab_pin.sym} 780 -100 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 820 -70 0 1 {name=l118 lab=o3}
C {lab_pin.sym} 820 -100 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MAP
W=24
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 130 0 1 {name=l120 lab=o3}
C {lab_pin.sym} 780 100 0 0 {name=l121 lab=vbp}
C {lab_pin.sym} 820 70 0 1 {name=l122 lab=o3p}
C {lab_pin.sym} 820 100 0 1 {name=l123 lab=vdd}
T {vbn: replica of MAN over a replica of M15} 1160 -360 0 0 0.25 0.25 {}
T {4.4 uA; M15 runs at about 128 uA at tt} 1160 -335 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=MBN0
W=16
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -270 0 1 {name=l124 lab=vbn}
C {lab_pin.sym} 1080 -300 0 0 {name=l125 lab=pb}
C {lab_pin.sym} 1120 -330 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -150 0 0 {name=MBN1
W=8
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -180 0 1 {name=l128 lab=vbn}
C {lab_pin.sym} 1080 -150 0 0 {name=l129 lab=vbn}
C {lab_pin.sym} 1120 -120 0 1 {name=l130 lab=rn}
C {lab_pin.sym} 1120 -150 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MBN2
W=1.32
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 1 {name=l132 lab=rn}
C {lab_pin.sym} 1080 0 0 0 {name=l133 lab=rn}
C {lab_pin.sym} 1120 30 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l135 lab=vss}
T {vbp: replica of M17 over a replica of MAP} 1560 -360 0 0 0.25 0.25 {}
T {Sink gated from rn: a degenerated sink has no room at ss_cold} 1560 -335 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MBP2
W=1.76
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 -270 0 1 {name=l136 lab=rp}
C {lab_pin.sym} 1480 -300 0 0 {name=l137 lab=rp}
C {lab_pin.sym} 1520 -330 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -150 0 0 {name=MBP1
W=12
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 -120 0 1 {name=l140 lab=vbp}
C {lab_pin.sym} 1480 -150 0 0 {name=l141 lab=vbp}
C {lab_pin.sym} 1520 -180 0 1 {name=l142 lab=rp}
C {lab_pin.sym} 1520 -150 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MBP0
W=1.32
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l144 lab=vbp}
C {lab_pin.sym} 1480 0 0 0 {name=l145 lab=rn}
C {lab_pin.sym} 1520 30 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l147 lab=vss}
