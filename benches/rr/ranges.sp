ranges: static transfer of the rail-to-rail follower from 0.2 V to VDD - 0.25 V, with each pair's share
.include spice/refbuf_rr.spice
.param cload=10n

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 0.45
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf_rr
cload vout esr {cload}
resr esr 0 50m

* sweep to the top of the range in 5 mV steps, with the currents that locate the midpoint
.control
set num_threads=1
let top = 0
op
let top = v(vdd) - 0.25
save v(vout) @m.xdut.xc.x1.xmt.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xc.x1.xmsw.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xc.x1.xmnt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xc.x1.xmp0.msky130_fd_pr__pfet_01v8_lvt[id]
dc vsrc 0.2 $&top 5m
let pmos_pair = @m.xdut.xc.x1.xmt.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xc.x1.xmsw.msky130_fd_pr__pfet_01v8_lvt[id]
let nmos_pair = @m.xdut.xc.x1.xmnt.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xc.x1.xmp0.msky130_fd_pr__pfet_01v8_lvt[id]
set wr_singlescale
set wr_vecnames
wrdata ranges.dat v(vout) pmos_pair nmos_pair
.endc
.end
