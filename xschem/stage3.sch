v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB output stage with o1 clamp} 0 -420 0 0 0.5 0.5 {}
T {Gmf: 12x M11 at the same L, so about 185 uA at tt} 300 -270 0 0 0.25 0.25 {}
T {L = 2 like M11; Vsg near 0.92 V leaves the load cascode room} 300 -245 0 0 0.25 0.25 {}
T {GmL: about 3.3 mS at 185 uA (tt), Vdsat under 0.11 V at ff_hot} 300 -20 0 0 0.25 0.25 {}
T {o1 clamp: MC lifts o1 once M16 would source several times its quiescent current} 640 -460 0 0 0.25 0.25 {}
T {MR: a narrow replica of M16, at L = 2.5 to hold MC further off in quiescence; cg = VDD - Vsg(MR) + Vgs(MD)} 640 -435 0 0 0.25 0.25 {}
T {I(MR) = I(MSK) - I(MCI): four nb units less one pb unit, about 3.4 uA} 640 -410 0 0 0.25 0.25 {}
T {RSK: the bias degeneration at a quarter of its squares, on the 1.41 um kit width} 640 -385 0 0 0.25 0.25 {}
T {MC like MD at 10x, so it sources about 10 uA at the clamp level} 640 60 0 0 0.25 0.25 {}
C {iopin.sym} -120 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -120 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 -260 0 0 {name=p3 lab=o1}
C {ipin.sym} -120 -230 0 0 {name=p4 lab=o3}
C {opin.sym} -40 -200 0 0 {name=p5 lab=out}
C {ipin.sym} -120 -170 0 0 {name=p6 lab=nb}
C {ipin.sym} -120 -140 0 0 {name=p7 lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M16
W=72
L=2
nf=12
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -230 220 -270 {lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=l1 lab=vdd}
N 220 -200 260 -200 {lab=vdd}
C {lab_pin.sym} 260 -200 0 1 {name=l2 lab=vdd}
N 140 -200 180 -200 {lab=o1}
C {lab_pin.sym} 140 -200 0 0 {name=l3 lab=o1}
N 220 -170 220 -100 {lab=out}
N 220 -100 220 -30 {lab=out}
N 220 -100 280 -100 {lab=out}
C {lab_pin.sym} 280 -100 0 1 {name=l4 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M15
W=120
L=0.5
nf=10
mult=1
model=nfet_01v8
spiceprefix=X
}
N 140 0 180 0 {lab=o3}
C {lab_pin.sym} 140 0 0 0 {name=l5 lab=o3}
N 220 0 260 0 {lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l6 lab=vss}
N 220 30 220 70 {lab=vss}
C {lab_pin.sym} 220 70 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MCI
W=4
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 720 -330 720 -370 {lab=vdd}
C {lab_pin.sym} 720 -370 0 0 {name=l8 lab=vdd}
N 720 -300 760 -300 {lab=vdd}
C {lab_pin.sym} 760 -300 0 1 {name=l9 lab=vdd}
N 640 -300 680 -300 {lab=pb}
C {lab_pin.sym} 640 -300 0 0 {name=l10 lab=pb}
N 720 -270 720 -230 {lab=cg}
C {lab_pin.sym} 720 -230 0 0 {name=l11 lab=cg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -160 0 0 {name=MD
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 720 -190 720 -230 {lab=cg}
N 640 -160 680 -160 {lab=cg}
C {lab_pin.sym} 640 -160 0 0 {name=l12 lab=cg}
N 720 -160 760 -160 {lab=vss}
C {lab_pin.sym} 760 -160 0 1 {name=l13 lab=vss}
N 720 -130 720 -90 {lab=cr}
C {lab_pin.sym} 720 -90 0 0 {name=l14 lab=cr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MR
W=0.42
L=2.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1020 -330 1020 -370 {lab=vdd}
C {lab_pin.sym} 1020 -370 0 0 {name=l15 lab=vdd}
N 1020 -300 1060 -300 {lab=vdd}
C {lab_pin.sym} 1060 -300 0 1 {name=l16 lab=vdd}
N 940 -300 980 -300 {lab=cr}
C {lab_pin.sym} 940 -300 0 0 {name=l17 lab=cr}
N 1020 -270 1020 -230 {lab=cr}
C {lab_pin.sym} 1020 -230 0 0 {name=l18 lab=cr}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=MSK
W=20
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 -150 1020 -190 {lab=cr}
C {lab_pin.sym} 1020 -190 0 0 {name=l19 lab=cr}
N 940 -120 980 -120 {lab=nb}
C {lab_pin.sym} 940 -120 0 0 {name=l20 lab=nb}
N 1020 -120 1060 -120 {lab=vss}
C {lab_pin.sym} 1060 -120 0 1 {name=l21 lab=vss}
N 1020 -90 1020 -50 {lab=cs}
C {sky130_fd_pr/res_high_po.sym} 1020 -20 0 0 {name=RSK
W=1.41
L=29
model=res_high_po
spiceprefix=X
mult=1}
N 1020 10 1020 50 {lab=vss}
C {lab_pin.sym} 1020 50 0 0 {name=l22 lab=vss}
N 1000 -20 960 -20 {lab=vss}
C {lab_pin.sym} 960 -20 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 -50 0 1 {name=l28 lab=cs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MC
W=10
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 720 -30 720 -70 {lab=vdd}
C {lab_pin.sym} 720 -70 0 1 {name=l24 lab=vdd}
N 640 0 680 0 {lab=cg}
C {lab_pin.sym} 640 0 0 0 {name=l25 lab=cg}
N 720 0 760 0 {lab=vss}
C {lab_pin.sym} 760 0 0 1 {name=l26 lab=vss}
N 720 30 720 70 {lab=o1}
C {lab_pin.sym} 720 70 0 0 {name=l27 lab=o1}
