ring: ripple left after a 10 mV step on the rail-to-rail follower
.include spice/refbuf_rr.spice
.param cload=10n vref=0.45 level=-1 q=1

* supply, source at vref or at a level (0: 0.2 V, 2: VDD - 0.25 V, 1: the midpoint, set below) with the
* step in series, and load
vdd vdd 0 {vdd}
vsrc src step {level == 0 ? 0.2 : (level == 2 ? vdd - 0.25 : vref)}
vstep step 0 pwl(0 0 20u 0 20.01u {0.01*q})
rsrc src vin 1k
vlev lev 0 {level}
rlev lev 0 1k
xdut vdd 0 vin vout vout refbuf_rr
cload vout esr {cload}
resr esr 0 50m

.control
set num_threads=1
set stage = xdut.xc.x1
.include benches/rr/midpoint.inc
save v(vout)
tran 2n 45u 0 10n
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(vout)
.endc
.end
