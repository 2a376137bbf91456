linearity: static transfer of the rail-to-rail follower over the reference range
.include spice/refbuf_rr.spice
.param cload=10n

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 0.45
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf_rr
cload vout esr {cload}
resr esr 0 50m

.control
set num_threads=1
save v(vout)
dc vsrc 0.2 0.7 0.01
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(vout)
.endc
.end
