v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -360 -760 0 0 0.5 0.5 {}
T {Beta multiplier, K = 4, in weak inversion} -20 -680 0 0 0.25 0.25 {}
T {gm of the weak-inversion devices it biases tracks 1/Rb} -20 -658 0 0 0.25 0.25 {}
T {About 1 uA a branch at tt} -20 -636 0 0 0.25 0.25 {}
T {Start-up: MSN, twice MN1, holds su low once n1 runs,} -420 -180 0 0 0.25 0.25 {}
T {so MS is off with its gate at ground} -420 -158 0 0 0.25 0.25 {}
T {MSP is a weak pull-up, 0.4 to 0.8 uA, that turns MS on} -420 -136 0 0 0.25 0.25 {}
T {while n1 is still near ground} -420 -114 0 0 0.25 0.25 {}
T {Replica of the stage-1 sinks at 1/6 width,} 1020 -60 0 0 0.25 0.25 {}
T {2.2 uA, so nb charges four cores' sinks fast} 1020 -38 0 0 0.25 0.25 {}
T {Sinks carry about 7.7 uA at tt} 1020 -16 0 0 0.25 0.25 {}
T {lvt diode at W/L = 0.2 puts the} 1300 -60 0 0 0.25 0.25 {}
T {load cascode gates about one} 1300 -38 0 0 0.25 0.25 {}
T {Vdsat below the mirror} 1300 -16 0 0 0.25 0.25 {}
T {NMOS cascode gate for later} 1580 -60 0 0 0.25 0.25 {}
T {users, unused by the core} 1580 -38 0 0 0.25 0.25 {}
C {iopin.sym} -340 -660 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -630 0 0 {name=p2 lab=vss}
C {opin.sym} -340 -600 0 0 {name=p3 lab=nb}
C {opin.sym} -340 -570 0 0 {name=p4 lab=pb}
C {opin.sym} -340 -540 0 0 {name=p5 lab=nc}
C {opin.sym} -340 -510 0 0 {name=p6 lab=pc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MP1
W=4
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -500 0 0 {name=MP2
W=4
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -570 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 60 -500 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 260 -570 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -500 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -60 -500 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 200 -440 0 0 {name=l6 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -40 -360 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 -230 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 60 -300 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -300 0 0 {name=MN2A
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 300 -300 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=MN2B
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -300 0 0 {name=l12 lab=n1}
C {lab_pin.sym} 500 -300 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=MN2C
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 700 -300 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -300 0 0 {name=MN2D
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -300 0 0 {name=l16 lab=n1}
C {lab_pin.sym} 900 -300 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 -170 2 0 {name=RB
W=0.35
L=22.02
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 260 -240 0 0 {name=l18 lab=nr}
C {lab_pin.sym} 540 -100 0 0 {name=l19 lab=rbm}
C {lab_pin.sym} 600 -170 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -240 -300 0 0 {name=MS
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 -370 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -300 -300 0 0 {name=l22 lab=su}
C {lab_pin.sym} -220 -230 0 0 {name=l23 lab=n1}
C {lab_pin.sym} -180 -300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -500 0 0 {name=MP3
W=8
L=4
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -300 0 0 {name=MN3
W=10
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1100 -170 2 0 {name=R3
W=0.69
L=13.41
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1100 -570 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1140 -500 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1020 -500 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 1140 -400 0 1 {name=l28 lab=nb}
C {lab_pin.sym} 1140 -300 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1060 -240 0 0 {name=l30 lab=s3}
C {lab_pin.sym} 1100 -100 0 0 {name=l31 lab=r3m}
C {lab_pin.sym} 1160 -170 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -500 0 0 {name=MP4
W=4.5
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -300 0 0 {name=MN4
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 -570 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1420 -500 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1420 -400 0 1 {name=l35 lab=pc}
C {lab_pin.sym} 1300 -300 0 0 {name=l36 lab=n1}
C {lab_pin.sym} 1380 -230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1420 -300 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -500 0 0 {name=MP5
W=4
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -300 0 0 {name=MN5
W=0.5
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 -570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1700 -500 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1580 -500 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 1700 -400 0 1 {name=l42 lab=nc}
C {lab_pin.sym} 1660 -230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1700 -300 0 1 {name=l44 lab=vss}
N 20 -530 20 -570 {lab=vdd}
N 20 -500 60 -500 {lab=vdd}
N 260 -530 260 -570 {lab=vdd}
N 260 -500 300 -500 {lab=vdd}
N -20 -500 -60 -500 {lab=pb}
N 220 -500 200 -500 {lab=pb}
N 200 -500 200 -440 {lab=pb}
N 200 -440 260 -440 {lab=pb}
N 260 -470 260 -440 {lab=pb}
N 260 -440 260 -360 {lab=pb}
N 20 -470 20 -360 {lab=n1}
N 20 -360 20 -330 {lab=n1}
N -20 -300 -40 -300 {lab=n1}
N -40 -300 -40 -360 {lab=n1}
N -40 -360 20 -360 {lab=n1}
N 20 -270 20 -230 {lab=vss}
N 20 -300 60 -300 {lab=vss}
N 260 -330 260 -360 {lab=pb}
N 260 -270 260 -240 {lab=nr}
N 220 -300 180 -300 {lab=n1}
N 260 -300 300 -300 {lab=vss}
N 460 -330 460 -360 {lab=pb}
N 460 -270 460 -240 {lab=nr}
N 420 -300 380 -300 {lab=n1}
N 460 -300 500 -300 {lab=vss}
N 660 -330 660 -360 {lab=pb}
N 660 -270 660 -240 {lab=nr}
N 620 -300 580 -300 {lab=n1}
N 660 -300 700 -300 {lab=vss}
N 860 -330 860 -360 {lab=pb}
N 860 -270 860 -240 {lab=nr}
N 820 -300 780 -300 {lab=n1}
N 860 -300 900 -300 {lab=vss}
N 260 -360 460 -360 {lab=pb}
N 460 -360 660 -360 {lab=pb}
N 660 -360 860 -360 {lab=pb}
N 260 -240 460 -240 {lab=nr}
N 460 -240 540 -240 {lab=nr}
N 540 -240 660 -240 {lab=nr}
N 660 -240 860 -240 {lab=nr}
N 540 -240 540 -200 {lab=nr}
N 540 -140 540 -100 {lab=rbm}
N 560 -170 600 -170 {lab=vss}
N -220 -330 -220 -370 {lab=vdd}
N -260 -300 -300 -300 {lab=su}
N -220 -270 -220 -230 {lab=n1}
N -220 -300 -180 -300 {lab=vss}
N 1100 -530 1100 -570 {lab=vdd}
N 1100 -500 1140 -500 {lab=vdd}
N 1060 -500 1020 -500 {lab=pb}
N 1100 -470 1100 -400 {lab=nb}
N 1100 -400 1100 -360 {lab=nb}
N 1100 -360 1100 -330 {lab=nb}
N 1060 -300 1040 -300 {lab=nb}
N 1040 -300 1040 -360 {lab=nb}
N 1040 -360 1100 -360 {lab=nb}
N 1100 -400 1140 -400 {lab=nb}
N 1100 -300 1140 -300 {lab=vss}
N 1100 -270 1100 -240 {lab=s3}
N 1100 -240 1100 -200 {lab=s3}
N 1100 -240 1060 -240 {lab=s3}
N 1100 -140 1100 -100 {lab=r3m}
N 1120 -170 1160 -170 {lab=vss}
N 1380 -530 1380 -570 {lab=vdd}
N 1380 -500 1420 -500 {lab=vdd}
N 1340 -500 1320 -500 {lab=pc}
N 1320 -500 1320 -440 {lab=pc}
N 1320 -440 1380 -440 {lab=pc}
N 1380 -470 1380 -440 {lab=pc}
N 1380 -440 1380 -400 {lab=pc}
N 1380 -400 1380 -330 {lab=pc}
N 1380 -400 1420 -400 {lab=pc}
N 1340 -300 1300 -300 {lab=n1}
N 1380 -270 1380 -230 {lab=vss}
N 1380 -300 1420 -300 {lab=vss}
N 1660 -530 1660 -570 {lab=vdd}
N 1660 -500 1700 -500 {lab=vdd}
N 1620 -500 1580 -500 {lab=pb}
N 1660 -470 1660 -400 {lab=nc}
N 1660 -400 1660 -360 {lab=nc}
N 1660 -360 1660 -330 {lab=nc}
N 1620 -300 1600 -300 {lab=nc}
N 1600 -300 1600 -360 {lab=nc}
N 1600 -360 1660 -360 {lab=nc}
N 1660 -400 1700 -400 {lab=nc}
N 1660 -270 1660 -230 {lab=vss}
N 1660 -300 1700 -300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -540 -400 0 0 {name=MSP
W=0.42
L=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -520 -430 -520 -470 {lab=vdd}
C {lab_pin.sym} -520 -470 0 0 {name=l45 lab=vdd}
N -520 -400 -480 -400 {lab=vdd}
C {lab_pin.sym} -480 -400 0 1 {name=l46 lab=vdd}
N -560 -400 -600 -400 {lab=vss}
C {lab_pin.sym} -600 -400 0 0 {name=l47 lab=vss}
N -520 -370 -520 -350 {lab=sx}
C {lab_pin.sym} -520 -350 0 0 {name=l60 lab=sx}
C {lab_pin.sym} -520 -330 0 0 {name=l48 lab=su}
C {sky130_fd_pr/nfet_01v8.sym} -540 -260 0 0 {name=MSN
W=40
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -520 -290 -520 -330 {lab=su}
N -560 -260 -600 -260 {lab=n1}
C {lab_pin.sym} -600 -260 0 0 {name=l49 lab=n1}
N -520 -260 -480 -260 {lab=vss}
C {lab_pin.sym} -480 -260 0 1 {name=l50 lab=vss}
N -520 -230 -520 -190 {lab=vss}
C {lab_pin.sym} -520 -190 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -720 -400 0 0 {name=MSP2
W=0.42
L=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -700 -430 -700 -470 {lab=sx}
C {lab_pin.sym} -700 -470 0 0 {name=l61 lab=sx}
N -700 -370 -700 -330 {lab=su}
C {lab_pin.sym} -700 -330 0 0 {name=l62 lab=su}
N -740 -400 -780 -400 {lab=vss}
C {lab_pin.sym} -780 -400 0 0 {name=l63 lab=vss}
N -700 -400 -660 -400 {lab=vdd}
C {lab_pin.sym} -660 -400 0 1 {name=l64 lab=vdd}
T {MSP split in two: one L = 20 device has a negative Pclm at ss and stops a deck that checks models} -880 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 540 -30 2 0 {name=RB2
W=0.35
L=22.02
model=res_high_po
spiceprefix=X
mult=1
}
N 540 -100 540 -60 {lab=rbm}
N 540 0 540 40 {lab=vss}
C {lab_pin.sym} 540 40 0 0 {name=lrb2m lab=vss}
N 560 -30 600 -30 {lab=vss}
C {lab_pin.sym} 600 -30 0 1 {name=lrb2b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -30 2 0 {name=R3B
W=0.69
L=13.41
model=res_high_po
spiceprefix=X
mult=1
}
N 1100 -100 1100 -60 {lab=r3m}
N 1100 0 1100 40 {lab=vss}
C {lab_pin.sym} 1100 40 0 0 {name=lr3bm lab=vss}
N 1120 -30 1160 -30 {lab=vss}
C {lab_pin.sym} 1160 -30 0 1 {name=lr3bb lab=vss}
T {Rb and R3 as two segments each, as drawn, 0.5 um short of half the single piece: each extra pair of heads adds about a micron of body} 360 80 0 0 0.25 0.25 {}
