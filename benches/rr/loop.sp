loop: outer loop gain of the rail-to-rail follower, broken at the Kelvin sense
.param cload=10n vref=0.45 level=-1
.include spice/refbuf_rr.spice

* supply, source at vref or at a level (0: 0.2 V, 2: VDD - 0.25 V, 1: the midpoint, set below), and load
vdd vdd 0 {vdd}
vsrc src 0 {level == 0 ? 0.2 : (level == 2 ? vdd - 0.25 : vref)}
rsrc src vin 1k
vlev lev 0 {level}
rlev lev 0 1k
xdut vdd 0 vin vfb vout refbuf_rr
cload vout esr {cload}
resr esr 0 50m

* inject in series with the sense line; vfb is a gate, so T = -v(vout)/v(vfb) exactly
vinj vfb vout dc 0 ac 1

.control
set num_threads=1
set stage = xdut.xc.x1
.include benches/rr/midpoint.inc
save v(vout) v(vfb)
ac dec 40 10 1g

* print each pair's gm at the run's operating point, for the plot of Gm1 against the input
let gm_pmos_us = @m.xdut.xc.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let gm_nmos_us = @m.xdut.xc.x1.xm1n.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
echo "gm_pmos_us = $&gm_pmos_us"
echo "gm_nmos_us = $&gm_nmos_us"
let t = -v(vout)/v(vfb)
let re = real(t)
let im = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop.dat re im
.endc
.end
