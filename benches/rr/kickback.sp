kickback: 20 pC comparator packets on the reference held by the rail-to-rail follower
.param cload=10n vref=0.45 level=-1 q=1
.include spice/refbuf_rr.spice

* supply, source at vref or at a level (0: 0.2 V, 2: VDD - 0.25 V, 1: the midpoint, set below), and load
vdd vdd 0 {vdd}
vsrc src 0 {level == 0 ? 0.2 : (level == 2 ? vdd - 0.25 : vref)}
rsrc src vin 1k
vlev lev 0 {level}
rlev lev 0 1k
xdut vdd 0 vin vout vout refbuf_rr
cload vout esr {cload}
resr esr 0 50m

* packets: 0.4 mA for 50 ns, alternating sign every 5 us after 20 us of settling
ipos vout 0 pulse(0 {0.4m*q} 20u 5n 5n 45n 10u)
ineg vout 0 pulse(0 {-0.4m*q} 25u 5n 5n 45n 10u)

.control
set num_threads=1
set stage = xdut.xc.x1
.include benches/rr/midpoint.inc
save v(vout)
tran 2n 70u 0 10n
set wr_singlescale
set wr_vecnames
wrdata kickback.dat v(vout)
.endc
.end
