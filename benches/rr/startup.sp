startup: power-up of the rail-to-rail follower from all nodes at 0 V
.include spice/refbuf_rr.spice
.param cload=10n tramp=2u vref=0.45 level=-1

* supply ramp, source held from t = 0 at vref or at an end (0: 0.2 V, 2: VDD - 0.25 V), and load
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vsrc src 0 {level == 0 ? 0.2 : (level == 2 ? vdd - 0.25 : vref)}
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf_rr
cload vout esr {cload}
resr esr 0 50m

* record 150 us past the ramp so that a late excursion or a latch-up at a rail shows
.tran 20n {tramp+150u} 0 {min(tramp/20, 200n)} uic

.control
set num_threads=1
save v(vdd) v(vout) v(vin)
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(vout) v(vin)
.endc
.end
