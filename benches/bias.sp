bias: start-up of the bias lines under replicas of the core's loads
.param tramp=2u

* supply ramp from t = 0
vdd vdd 0 pwl(0 0 {tramp} {vdd})
xdut vdd 0 nb pb nc pc bias

* Hold each replica's drain at its node's operating point in the core at tt, so that its current reads
* as the bias line settles. The load cascodes' sources sit 0.31 V under vdd, as n9 and n10 do.
* pb: tail MT and the clamp source MCI
xmt dmt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=22 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
vmt dmt 0 1.09
xmci dmci pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmci dmci 0 1.15

* nb: folding sinks M3 and M4, and the clamp sink MSK, each over its degeneration
xm3 dm3 nb s3 0 sky130_fd_pr__nfet_01v8 L=16 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xr3 0 s3 0 sky130_fd_pr__res_high_po W=1.41 L=38
vm3 dm3 0 0.38
xm4 dm4 nb s4 0 sky130_fd_pr__nfet_01v8 L=16 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xr4 0 s4 0 sky130_fd_pr__res_high_po W=1.41 L=38
vm4 dm4 0 0.38
xmsk dmsk nb ssk 0 sky130_fd_pr__nfet_01v8 L=16 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrsk 0 ssk 0 sky130_fd_pr__res_high_po W=1.41 L=29
vmsk dmsk 0 0.51

* pc: load cascodes M9C and M10C
vn9 vdd n9 0.31
xm9c dm9c pc n9 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
vm9c dm9c 0 1.09
vn10 vdd n10 0.31
xm10c dm10c pc n10 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
vm10c dm10c 0 0.89

* record 150 us past the ramp: the last 50 us show that every current has stopped moving
.tran 20n {tramp+150u} 0 {min(tramp/20, 200n)} uic

.control
set num_threads=1
save v(vdd) i(vmt) i(vmci) i(vm3) i(vm4) i(vmsk) i(vm9c) i(vm10c)
run
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(vdd) i(vmt) i(vmci) i(vm3) i(vm4) i(vmsk) i(vm9c) i(vm10c)
.endc
.end
