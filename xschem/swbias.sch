v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Steering reference for the rail-to-rail input stage} -300 -700 0 0 0.5 0.5 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -540 0 0 {name=p3 lab=nb}
C {opin.sym} -300 -510 0 0 {name=p4 lab=vsw}
T {lvt diode like a pair device: vsw follows the pair's} 200 -630 0 0 0.25 0.25 {}
T {own Vsg, so the PMOS pair hands over before its tail} 200 -605 0 0 0.25 0.25 {}
T {runs out of room (0.7 V at ss_cold, 1.7 V)} 200 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -560 0 0 {name=MSD
W=24
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -590 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -560 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 -560 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -530 0 0 {name=l4 lab=a}
T {About 0.3 V at the bias current: vsw sits about} 200 -430 0 0 0.25 0.25 {}
T {0.95 V below vdd at tt; the drop tracks Rb} 200 -405 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 120 -400 0 0 {name=RSW
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 -430 0 0 {name=l5 lab=a}
C {lab_pin.sym} 120 -370 0 0 {name=l6 lab=vsw}
C {lab_pin.sym} 100 -400 0 0 {name=l7 lab=vss}
T {Long L, like the folding sinks it copies} 200 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -240 0 0 {name=MSN
W=10
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -270 0 0 {name=l8 lab=vsw}
C {lab_pin.sym} 80 -240 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 120 -240 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 120 -210 0 0 {name=l11 lab=vss}
