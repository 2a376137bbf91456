v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB output stage} 0 -420 0 0 0.5 0.5 {}
T {Gmf: quiescent current about 4x M11's, since both share o1} 300 -270 0 0 0.25 0.25 {}
T {L = 1 raises Vsg, so o1 leaves the load cascode room at ff_hot} 300 -245 0 0 0.25 0.25 {}
T {GmL: about 1.8 mS at 102 uA (tt), Vdsat under 0.12 V at ff_hot} 300 -20 0 0 0.25 0.25 {}
C {iopin.sym} -120 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -120 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 -260 0 0 {name=p3 lab=o1}
C {ipin.sym} -120 -230 0 0 {name=p4 lab=o3}
C {opin.sym} -40 -200 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M16
W=12
L=1
nf=1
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
W=60
L=0.5
nf=1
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
