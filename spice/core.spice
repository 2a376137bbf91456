* core: three stages with the compensation capacitors
.include build/xschem/stage1.spice
.include build/xschem/stage2.spice
.include build/xschem/stage3.spice

.subckt core vdd vss inp inn out cmo nb pb nc pc
* nc is not used here; it stays a port so the bias can serve later users
x1 vdd vss inp inn cm o1 pg nbi pb pc stage1
x2 vdd vss o1 pg o3 stage2
x3 vdd vss o1 o3 out nbi pb stage3

* Cm 11 pF: top plate on the current-buffer node, bottom plate on cmo
xcm cm cmo sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mf=37 m=37

* local-loop gain set by C1 on o1 and C2 on o3; each returns to the rail of the devices its node
* drives, so a supply step is not a gate-source step
* C1 is kept small because o1 must recover quickly after a full step; C2 at two units damps the
* local loop at 1 nF and keeps the o3 pole above the active zero
xc1 o1 vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mf=13 m=13
xc2 o3 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mf=2 m=2


* nb through about 300 kOhm of xhigh_po into the sinks' gates, about 12 pF: a core that shares its bias
* with others keeps their steps and kickback off its sinks, and its own off theirs
xrnb nb nbi vss sky130_fd_pr__res_xhigh_po W=0.35 L=52 mult=1 m=1
.ends
