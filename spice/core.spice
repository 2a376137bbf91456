* core: three stages with the compensation capacitors
.include build/xschem/stage1.spice
.include build/xschem/stage2.spice
.include build/xschem/stage3.spice

.subckt core vdd vss inp inn out cmo nb pb nc pc
* nc is not used here; it stays a port so the bias can serve later users
x1 vdd vss inp inn cm o1 pg nb pb pc stage1
x2 vdd vss o1 pg o3 stage2
x3 vdd vss o1 o3 out stage3

* Cm 5.1 pF: top plate on the current-buffer node, bottom plate on cmo
xcm cm cmo sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* local-loop gain: C1 (2.1 pF) on o1 and C2 (1.6 pF) on o3 set the LFL gain so that its
* unity-gain frequency sits about 2x above GBW at 10 nF and below P1 to P3 at 1 nF
xc1 o1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc2 o3 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* estimated wiring, removed once the core is extracted
cwire_out out vss 50f
cwire_cmo cmo vss 20f
cwire_cm cm vss 15f
cwire_o1 o1 vss 15f
cwire_o3 o3 vss 15f
cwire_pg pg vss 10f
cwire_inp inp vss 15f
cwire_inn inn vss 15f
cwire_nb nb vss 30f
cwire_pb pb vss 30f
cwire_pc pc vss 30f
.ends
