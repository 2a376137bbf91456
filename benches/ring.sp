ring: ripple left after a 10 mV step
.include spice/refbuf.spice
.param cload=10n vref=0.45 q=1

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {vref} 20u {vref} 20.01u {vref+0.01*q})
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf
cload vout esr {cload}
resr esr 0 50m

.control
set num_threads=1
save v(vout)
tran 2n 45u 0 10n
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(vout)
.endc
.end
