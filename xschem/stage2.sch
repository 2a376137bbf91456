v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Push-pull second stage with active LHP zero} -120 -480 0 0 0.5 0.5 {}
T {Gm2: 16 uA at tt; the current raises P1 = Gmb1/Cz} 150 -360 0 0 0.25 0.25 {}
T {push-pull from the stage-1 load mirror} 460 -360 0 0 0.25 0.25 {}
T {Gmb1 through Rz: zero at 1/(Rz*Cz) near 1.5 MHz,
P1 = Gmb1/Cz and P2 = 1/(Rz*Cpb) set the LFL margin at 1 nF} 150 -60 0 0 0.25 0.25 {}
T {Gmb2:Gmb1 = 2:3} 460 -60 0 0 0.25 0.25 {}
T {Rz about 365 kOhm in 23 segments, Cz 0.30 pF as one 12 um MIM unit} -260 -20 0 0 0.25 0.25 {}
T {M11 at L = 2 like M16, which is twelve of it} -260 -250 0 0 0.25 0.25 {}
T {M13, M14 as 3.5 um units at L = 0.25: little gate area on v2 and vx} -260 -160 0 0 0.25 0.25 {}
C {iopin.sym} -240 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 -390 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -350 0 0 {name=p3 lab=o1}
C {ipin.sym} -240 -320 0 0 {name=p4 lab=pg}
C {opin.sym} -160 -290 0 0 {name=p5 lab=o3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=M11
W=6
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 -330 120 -370 {lab=vdd}
C {lab_pin.sym} 120 -370 0 0 {name=l1 lab=vdd}
N 120 -300 150 -300 {lab=vdd}
C {lab_pin.sym} 150 -300 0 1 {name=l2 lab=vdd}
N 40 -300 80 -300 {lab=o1}
C {lab_pin.sym} 40 -300 0 0 {name=l3 lab=o1}
N 120 -270 120 -200 {lab=v2}
N 120 -200 120 -130 {lab=v2}
N 0 -200 120 -200 {lab=v2}
N 0 -200 0 -180 {lab=v2}
N 120 -200 300 -200 {lab=v2}
N 300 -200 300 -100 {lab=v2}
N 300 -100 380 -100 {lab=v2}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M13
W=3.5
L=0.25
nf=1
mult=3
model=nfet_01v8
spiceprefix=X
}
N 0 -100 80 -100 {lab=vx}
N 0 -120 0 -100 {lab=vx}
N -100 -100 0 -100 {lab=vx}
N -100 -100 -100 -90 {lab=vx}
N 120 -100 150 -100 {lab=vss}
C {lab_pin.sym} 150 -100 0 1 {name=l4 lab=vss}
N 120 -70 120 -40 {lab=vss}
C {lab_pin.sym} 120 -40 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=RZ
W=0.35
L=345
model=res_high_po
spiceprefix=X
mult=1}
N -20 -150 -50 -150 {lab=vss}
C {lab_pin.sym} -50 -150 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -60 0 0 {name=CZ
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X}
N -100 -30 -100 0 {lab=vss}
C {lab_pin.sym} -100 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M14
W=3.5
L=0.25
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 420 -100 450 -100 {lab=vss}
C {lab_pin.sym} 450 -100 0 1 {name=l8 lab=vss}
N 420 -70 420 -40 {lab=vss}
C {lab_pin.sym} 420 -40 0 0 {name=l9 lab=vss}
N 420 -130 420 -200 {lab=o3}
N 420 -200 420 -270 {lab=o3}
N 420 -200 500 -200 {lab=o3}
C {lab_pin.sym} 500 -200 0 1 {name=l10 lab=o3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M12
W=13.5
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 -330 420 -370 {lab=vdd}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=vdd}
N 420 -300 450 -300 {lab=vdd}
C {lab_pin.sym} 450 -300 0 1 {name=l12 lab=vdd}
N 340 -300 380 -300 {lab=pg}
C {lab_pin.sym} 340 -300 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 200 -200 0 0 {name=l14 lab=v2}
C {lab_pin.sym} -60 -100 0 0 {name=l15 lab=vx}
