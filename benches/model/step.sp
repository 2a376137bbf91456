model step: a full-range step for the limits, then the 200 mV step of the settling row
.param cload=10n vlow=0.2 vhigh=0.7
.include includes.spice

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {vlow} 20u {vlow} 20.01u {vhigh} 60u {vhigh} 60.01u {vlow})
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf
cload vout esr {cload}
vsense esr esr_gnd 0
resr esr_gnd 0 50m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vsense) v(xdut.xc.o1) v(xdut.xc.cm)
tran 5n 100u 0 20n
wrdata large.dat v(vout) i(vsense) v(xdut.xc.o1) v(xdut.xc.cm)
alterparam vlow=0.35
alterparam vhigh=0.55
reset
tran 5n 100u 0 20n
wrdata small.dat v(vout)
.endc
.end
