slew: 0.5 V steps of the rail-to-rail follower into the load
.include spice/refbuf_rr.spice
.param cload=10n

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 0.2 20u 0.2 20.01u 0.7 60u 0.7 60.01u 0.2)
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf_rr
cload vout esr {cload}
resr esr 0 50m

.control
set num_threads=1
save v(vout)
tran 5n 100u 0 20n
set wr_singlescale
set wr_vecnames
wrdata slew.dat v(vout)
.endc
.end
