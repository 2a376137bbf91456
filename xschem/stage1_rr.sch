v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail-to-rail folded-cascode input stage with current buffer} -300 -1020 0 0 0.5 0.5 {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -840 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -810 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -780 0 0 {name=p5 lab=cm}
C {opin.sym} -300 -750 0 0 {name=p6 lab=o1}
C {opin.sym} -300 -720 0 0 {name=p7 lab=pg}
C {ipin.sym} -300 -690 0 0 {name=p8 lab=nb}
C {ipin.sym} -300 -660 0 0 {name=p9 lab=pb}
C {ipin.sym} -300 -630 0 0 {name=p10 lab=pc}
C {ipin.sym} -300 -600 0 0 {name=p11 lab=vsw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -860 0 0 {name=MT
W=22
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 -890 120 -930 {lab=vdd}
C {lab_pin.sym} 120 -930 0 0 {name=l1 lab=vdd}
N 80 -860 40 -860 {lab=pb}
C {lab_pin.sym} 40 -860 0 0 {name=l2 lab=pb}
N 120 -860 160 -860 {lab=vdd}
C {lab_pin.sym} 160 -860 0 1 {name=l3 lab=vdd}
T {Tail: lvt, 5.5x the bias reference, 5.8 uA at tt} 200 -890 0 0 0.25 0.25 {}
T {L = 4 for output resistance} 200 -865 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=M1
W=48
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -610 20 -570 {lab=f1}
C {lab_pin.sym} 20 -570 0 0 {name=l4 lab=f1}
N -20 -640 -60 -640 {lab=inp}
C {lab_pin.sym} -60 -640 0 0 {name=l5 lab=inp}
N 20 -640 60 -640 {lab=tail}
C {lab_pin.sym} 60 -640 0 1 {name=l6 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -640 0 0 {name=M2
W=48
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -610 220 -570 {lab=f2}
C {lab_pin.sym} 220 -570 0 0 {name=l7 lab=f2}
N 180 -640 140 -640 {lab=inn}
C {lab_pin.sym} 140 -640 0 0 {name=l8 lab=inn}
N 220 -640 260 -640 {lab=tail}
C {lab_pin.sym} 260 -640 0 1 {name=l9 lab=tail}
T {Input pair: lvt fits a 0.7 V input at ss_cold} -60 -540 0 0 0.25 0.25 {}
T {576 um2 each for lvt Vth mismatch} -60 -515 0 0 0.25 0.25 {}
T {W/L of 4 keeps it near weak inversion} -60 -490 0 0 0.25 0.25 {}
T {Wells tied to the common source} -60 -465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -860 0 0 {name=M9
W=14
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 -890 820 -930 {lab=vdd}
C {lab_pin.sym} 820 -930 0 0 {name=l10 lab=vdd}
N 780 -860 740 -860 {lab=pg}
C {lab_pin.sym} 740 -860 0 0 {name=l11 lab=pg}
N 820 -860 860 -860 {lab=vdd}
C {lab_pin.sym} 860 -860 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -860 0 0 {name=M10
W=14
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1120 -890 1120 -930 {lab=vdd}
C {lab_pin.sym} 1120 -930 0 0 {name=l13 lab=vdd}
N 1080 -860 1040 -860 {lab=pg}
C {lab_pin.sym} 1040 -860 0 0 {name=l14 lab=pg}
N 1120 -860 1160 -860 {lab=vdd}
C {lab_pin.sym} 1160 -860 0 1 {name=l15 lab=vdd}
T {Load mirror: lvt keeps pg above the M7 cascode} 1240 -890 0 0 0.25 0.25 {}
T {L = 4 keeps pg's gate area small, 4.8 uA at tt} 1240 -865 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -680 0 0 {name=M9C
W=30
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 -650 820 -610 {lab=pg}
C {lab_pin.sym} 820 -610 0 0 {name=l16 lab=pg}
N 780 -680 740 -680 {lab=pc}
C {lab_pin.sym} 740 -680 0 0 {name=l17 lab=pc}
N 820 -680 860 -680 {lab=vdd}
C {lab_pin.sym} 860 -680 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -680 0 0 {name=M10C
W=30
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1120 -650 1120 -610 {lab=o1}
C {lab_pin.sym} 1120 -610 0 0 {name=l19 lab=o1}
N 1080 -680 1040 -680 {lab=pc}
C {lab_pin.sym} 1040 -680 0 0 {name=l20 lab=pc}
N 1120 -680 1160 -680 {lab=vdd}
C {lab_pin.sym} 1160 -680 0 1 {name=l21 lab=vdd}
T {Load cascodes: short L, low Vdsat} 1240 -710 0 0 0.25 0.25 {}
T {Headroom under o1 at ff_hot} 1240 -685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -420 0 0 {name=M7
W=10
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 -450 820 -490 {lab=pg}
C {lab_pin.sym} 820 -490 0 0 {name=l22 lab=pg}
N 820 -390 820 -350 {lab=cx}
C {lab_pin.sym} 820 -350 0 0 {name=l23 lab=cx}
N 780 -420 740 -420 {lab=y7}
C {lab_pin.sym} 740 -420 0 0 {name=l24 lab=y7}
N 820 -420 860 -420 {lab=vss}
C {lab_pin.sym} 860 -420 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -420 0 0 {name=M8
W=10
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1120 -450 1120 -490 {lab=o1}
C {lab_pin.sym} 1120 -490 0 0 {name=l26 lab=o1}
N 1120 -390 1120 -350 {lab=cm}
C {lab_pin.sym} 1120 -350 0 0 {name=l27 lab=cm}
N 1080 -420 1040 -420 {lab=y8}
C {lab_pin.sym} 1040 -420 0 0 {name=l28 lab=y8}
N 1120 -420 1160 -420 {lab=vss}
C {lab_pin.sym} 1160 -420 0 1 {name=l29 lab=vss}
T {Current buffer: 5 uA at tt, so Cm's current at} 850 -520 0 0 0.25 0.25 {}
T {a 1 nF packet does not cut it off; lvt lowers y7, y8} 850 -495 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 560 -440 0 0 {name=R1
W=0.35
L=75
model=res_high_po
spiceprefix=X
mult=1}
N 560 -470 560 -510 {lab=vdd}
C {lab_pin.sym} 560 -510 0 0 {name=l30 lab=vdd}
N 540 -440 500 -440 {lab=vss}
C {lab_pin.sym} 500 -440 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -280 0 0 {name=M5
W=40
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 560 -250 560 -210 {lab=vss}
C {lab_pin.sym} 560 -210 0 0 {name=l32 lab=vss}
N 520 -280 480 -280 {lab=cx}
C {lab_pin.sym} 480 -280 0 0 {name=l33 lab=cx}
N 560 -280 600 -280 {lab=vss}
C {lab_pin.sym} 600 -280 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -440 0 0 {name=R2
W=0.35
L=75
model=res_high_po
spiceprefix=X
mult=1}
N 1400 -470 1400 -510 {lab=vdd}
C {lab_pin.sym} 1400 -510 0 0 {name=l35 lab=vdd}
N 1380 -440 1340 -440 {lab=vss}
C {lab_pin.sym} 1340 -440 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -280 0 0 {name=M6
W=40
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1400 -250 1400 -210 {lab=vss}
C {lab_pin.sym} 1400 -210 0 0 {name=l37 lab=vss}
N 1360 -280 1320 -280 {lab=cm}
C {lab_pin.sym} 1320 -280 0 0 {name=l38 lab=cm}
N 1400 -280 1440 -280 {lab=vss}
C {lab_pin.sym} 1440 -280 0 1 {name=l39 lab=vss}
T {Regulation amps: gain about 16, R1 and R2 short} 1560 -450 0 0 0.25 0.25 {}
T {Wide lvt holds cm near 0.39 V at ff_hot} 1560 -425 0 0 0.25 0.25 {}
T {so the pair stays saturated at a 0.2 V input} 1560 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=M3
W=60
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 820 -170 820 -210 {lab=f2}
C {lab_pin.sym} 820 -210 0 0 {name=l40 lab=f2}
N 780 -140 740 -140 {lab=nb}
C {lab_pin.sym} 740 -140 0 0 {name=l41 lab=nb}
N 820 -140 860 -140 {lab=vss}
C {lab_pin.sym} 860 -140 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -140 0 0 {name=M4
W=60
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1120 -170 1120 -210 {lab=f1}
C {lab_pin.sym} 1120 -210 0 0 {name=l43 lab=f1}
N 1080 -140 1040 -140 {lab=nb}
C {lab_pin.sym} 1040 -140 0 0 {name=l44 lab=nb}
N 1120 -140 1160 -140 {lab=vss}
C {lab_pin.sym} 1160 -140 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 20 0 0 {name=R3
W=1.41
L=38
model=res_high_po
spiceprefix=X
mult=1}
N 820 50 820 90 {lab=vss}
C {lab_pin.sym} 820 90 0 0 {name=l46 lab=vss}
N 800 20 760 20 {lab=vss}
C {lab_pin.sym} 760 20 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 20 0 0 {name=R4
W=1.41
L=38
model=res_high_po
spiceprefix=X
mult=1}
N 1120 50 1120 90 {lab=vss}
C {lab_pin.sym} 1120 90 0 0 {name=l48 lab=vss}
N 1100 20 1060 20 {lab=vss}
C {lab_pin.sym} 1060 20 0 0 {name=l49 lab=vss}
T {Folding sinks: 7.7 uA each, long L for matching} 1240 -170 0 0 0.25 0.25 {}
T {Degeneration holds their gm down} 1240 -145 0 0 0.25 0.25 {}
T {for offset and noise} 1240 -120 0 0 0.25 0.25 {}
N 120 -830 120 -740 {lab=tail}
N 20 -740 120 -740 {lab=tail}
N 120 -740 220 -740 {lab=tail}
N 20 -740 20 -670 {lab=tail}
N 220 -740 220 -670 {lab=tail}
C {lab_pin.sym} 120 -740 0 1 {name=l50 lab=tail}
N 820 -830 820 -770 {lab=n9}
N 820 -770 820 -710 {lab=n9}
C {lab_pin.sym} 820 -770 0 0 {name=l51 lab=n9}
N 1120 -830 1120 -770 {lab=n10}
N 1120 -770 1120 -710 {lab=n10}
C {lab_pin.sym} 1120 -770 0 0 {name=l52 lab=n10}
N 560 -410 560 -360 {lab=y7}
N 560 -360 560 -310 {lab=y7}
C {lab_pin.sym} 560 -360 0 0 {name=l53 lab=y7}
N 1400 -410 1400 -360 {lab=y8}
N 1400 -360 1400 -310 {lab=y8}
C {lab_pin.sym} 1400 -360 0 0 {name=l54 lab=y8}
N 820 -110 820 -60 {lab=s3}
N 820 -60 820 -10 {lab=s3}
C {lab_pin.sym} 820 -60 0 0 {name=l55 lab=s3}
N 1120 -110 1120 -60 {lab=s4}
N 1120 -60 1120 -10 {lab=s4}
C {lab_pin.sym} 1120 -60 0 0 {name=l56 lab=s4}
T {Folding resistors: the pair and the sinks sit} 360 -120 0 0 0.25 0.25 {}
T {I*RF below cm and cx, so the pair keeps} 360 -95 0 0 0.25 0.25 {}
T {room at a 0.2 V input (fs, 85 C); short RF}
T {leaves the sinks room at ff_hot} 360 -45 0 0 0.25 0.25 {} 360 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 20 0 0 {name=RF1
W=0.35
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -10 0 0 {name=l57 lab=cm}
C {lab_pin.sym} 300 50 0 0 {name=l58 lab=f1}
C {lab_pin.sym} 280 20 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 20 0 0 {name=RF2
W=0.35
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 440 -10 0 0 {name=l60 lab=cx}
C {lab_pin.sym} 440 50 0 0 {name=l61 lab=f2}
C {lab_pin.sym} 420 20 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -640 0 0 {name=MDUM1
W=24
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N -580 -610 -580 -570 {lab=f1}
C {lab_pin.sym} -580 -570 0 0 {name=lmdum1d lab=f1}
N -580 -670 -580 -710 {lab=f1}
C {lab_pin.sym} -580 -710 0 0 {name=lmdum1s lab=f1}
N -620 -640 -660 -640 {lab=tail}
C {lab_pin.sym} -660 -640 0 0 {name=lmdum1g lab=tail}
N -580 -640 -540 -640 {lab=tail}
C {lab_pin.sym} -540 -640 0 1 {name=lmdum1b lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -640 0 0 {name=MDUM2
W=24
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N -380 -610 -380 -570 {lab=f2}
C {lab_pin.sym} -380 -570 0 0 {name=lmdum2d lab=f2}
N -380 -670 -380 -710 {lab=f2}
C {lab_pin.sym} -380 -710 0 0 {name=lmdum2s lab=f2}
N -420 -640 -460 -640 {lab=tail}
C {lab_pin.sym} -460 -640 0 0 {name=lmdum2g lab=tail}
N -380 -640 -340 -640 {lab=tail}
C {lab_pin.sym} -340 -640 0 1 {name=lmdum2b lab=tail}
T {Pair's end dummies, off with their gates on the tail} -660 -540 0 0 0.25 0.25 {}
T {Steering switch: W/L twice a pair device's, so it} 1800 -1010 0 0 0.25 0.25 {}
T {takes half the tail when the input is near vsw} 1800 -985 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -900 0 0 {name=MSW
W=24
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1920 -930 0 0 {name=l101 lab=tail}
C {lab_pin.sym} 1880 -900 0 0 {name=l102 lab=vsw}
C {lab_pin.sym} 1920 -900 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 1920 -870 0 0 {name=l104 lab=dsw}
T {Steered current's mirror, L = 4 for ratio accuracy} 1800 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -700 0 0 {name=MND
W=10
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 -730 0 0 {name=l105 lab=dsw}
C {lab_pin.sym} 1880 -700 0 0 {name=l106 lab=dsw}
C {lab_pin.sym} 1920 -700 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1920 -670 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=MNF
W=5
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -730 0 0 {name=l109 lab=df}
C {lab_pin.sym} 2080 -700 0 0 {name=l110 lab=dswf}
C {lab_pin.sym} 2120 -700 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2120 -670 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -700 0 0 {name=MNT
W=10
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 -730 0 0 {name=l113 lab=tn}
C {lab_pin.sym} 2280 -700 0 0 {name=l114 lab=dswf}
C {lab_pin.sym} 2320 -700 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2320 -670 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -700 0 0 {name=MNM
W=5
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -730 0 0 {name=l117 lab=dm}
C {lab_pin.sym} 2480 -700 0 0 {name=l118 lab=dswf}
C {lab_pin.sym} 2520 -700 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2520 -670 0 0 {name=l120 lab=vss}
T {MNT copies the steered current, less MP0's} 2200 -630 0 0 0.25 0.25 {}
T {0.55x the tail: the NMOS pair starts only once} 2200 -605 0 0 0.25 0.25 {}
T {the PMOS pair is mostly off, so Gm1 dips in} 2200 -580 0 0 0.25 0.25 {}
T {the transition instead of peaking} 2200 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -900 0 0 {name=MP0
W=12
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2320 -930 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2280 -900 0 0 {name=l122 lab=pb}
C {lab_pin.sym} 2320 -900 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2320 -870 0 0 {name=l124 lab=tn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -900 0 0 {name=MP0H
W=6
L=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2520 -930 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2480 -900 0 0 {name=l126 lab=pb}
C {lab_pin.sym} 2520 -900 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2520 -870 0 0 {name=l128 lab=dm}
T {NMOS pair: lvt, W/L 12 in weak inversion, so its} 1800 -480 0 0 0.25 0.25 {}
T {gm follows its tail current; bulk on vss} 1800 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -360 0 0 {name=M1N
W=48
L=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1920 -390 0 0 {name=l129 lab=n10}
C {lab_pin.sym} 1880 -360 0 0 {name=l130 lab=inp}
C {lab_pin.sym} 1920 -360 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1920 -330 0 0 {name=l132 lab=tn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -360 0 0 {name=M2N
W=48
L=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 -390 0 0 {name=l133 lab=n9}
C {lab_pin.sym} 2080 -360 0 0 {name=l134 lab=inn}
C {lab_pin.sym} 2120 -360 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2120 -330 0 0 {name=l136 lab=tn}
T {Sources that hold the loads' and sinks' currents:} 1800 -250 0 0 0.25 0.25 {}
T {MPC, MPE give the folds what the PMOS pair gave up,} 1800 -225 0 0 0.25 0.25 {}
T {MPA, MPB feed the NMOS pair; 288 um2 each for matching} 1800 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -100 0 0 {name=MPF
W=24
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1920 -130 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1880 -100 0 0 {name=l138 lab=df}
C {lab_pin.sym} 1920 -100 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1920 -70 0 0 {name=l140 lab=df}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -100 0 0 {name=MPC
W=24
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 -130 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2080 -100 0 0 {name=l142 lab=df}
C {lab_pin.sym} 2120 -100 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2120 -70 0 0 {name=l144 lab=f1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -100 0 0 {name=MPE
W=24
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2320 -130 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2280 -100 0 0 {name=l146 lab=df}
C {lab_pin.sym} 2320 -100 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2320 -70 0 0 {name=l148 lab=f2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 100 0 0 {name=MPD
W=24
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1920 70 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1880 100 0 0 {name=l150 lab=dm}
C {lab_pin.sym} 1920 100 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1920 130 0 0 {name=l152 lab=dm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 100 0 0 {name=MPA
W=24
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 70 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2080 100 0 0 {name=l154 lab=dm}
C {lab_pin.sym} 2120 100 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2120 130 0 0 {name=l156 lab=n9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 100 0 0 {name=MPB
W=24
L=12
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2320 70 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2280 100 0 0 {name=l158 lab=dm}
C {lab_pin.sym} 2320 100 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2320 130 0 0 {name=l160 lab=n10}
T {Mirror gates through 300 kOhm of high_po and 4.6 pF (115 kHz):} 2700 -1010 0 0 0.25 0.25 {}
T {the input's common mode moves the steered current, and} 2700 -985 0 0 0.25 0.25 {}
T {the mirrors' lagging copies of it cost 0.6 dB of gain} 2700 -960 0 0 0.25 0.25 {}
T {margin at the midpoint, so they are held still above it} 2700 -935 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -800 0 0 {name=RSF
W=0.35
L=330
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 -830 0 0 {name=l161 lab=dsw}
C {lab_pin.sym} 2800 -770 0 0 {name=l162 lab=dswf}
C {lab_pin.sym} 2780 -800 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -800 0 0 {name=CSF
model=cap_mim_m3_1
W=12
L=12
MF=16
spiceprefix=X}
C {lab_pin.sym} 3000 -830 0 0 {name=l164 lab=dswf}
C {lab_pin.sym} 3000 -770 0 0 {name=l165 lab=vss}
