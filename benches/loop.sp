loop: outer loop gain broken at the Kelvin sense
.param cload=10n vref=0.45
.include spice/refbuf.spice

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 {vref}
rsrc src vin 1k
xdut vdd 0 vin vfb vout refbuf
cload vout esr {cload}
resr esr 0 50m

* inject in series with the sense line; vfb is a gate, so T = -v(vout)/v(vfb) exactly
vinj vfb vout dc 0 ac 1

.control
set num_threads=1
save v(vout) v(vfb)
ac dec 40 10 1g
let t = -v(vout)/v(vfb)
let re = real(t)
let im = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop.dat re im
.endc
.end
