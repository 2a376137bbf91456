linearity: static transfer over the reference range
.include spice/refbuf.spice
.param cload=10n

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 0.45
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf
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
