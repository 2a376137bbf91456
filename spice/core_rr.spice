* core_rr: the rail-to-rail input stage with the core's stages 2 and 3 and its compensation
.include build/xschem/stage1_rr.spice
.include build/xschem/stage2.spice
.include build/xschem/stage3.spice

.subckt core_rr vdd vss inp inn out cmo nb pb nc pc vsw
* nc is not used here; it stays a port so that core_rr takes the same bias lines as core
x1 vdd vss inp inn cm o1 pg nbi pb pc vsw stage1_rr
x2 vdd vss o1 pg o3 stage2
x3 vdd vss o1 o3 out nbi pb stage3

* Cm, C1 and C2 as in core
xcm cm cmo sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mf=37 m=37
xc1 o1 vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mf=13 m=13
xc2 o3 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mf=2 m=2

* nb's isolating 300 kOhm is high_po here, not core's xhigh_po: with xhigh_po between nb and the sinks'
* gates, which carry no DC current, an operating point of this core put nbi at 7e14 V
xrnb nb nbi vss sky130_fd_pr__res_high_po W=0.35 L=330 mult=1 m=1
.ends
