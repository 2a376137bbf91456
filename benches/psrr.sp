psrr: supply rejection of the loaded follower
.param cload=10n vref=0.45
.include spice/refbuf.spice

* supply carrying the AC signal, source and load
vdd vdd 0 dc {vdd} ac 1
vsrc src 0 {vref}
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf
cload vout esr {cload}
resr esr 0 50m

.control
set num_threads=1
save v(vout) v(vdd)

* step 20 points a decade from 10 Hz, so that 1 kHz and 100 kHz are points of the grid
ac dec 20 10 10meg
let h = v(vout)/v(vdd)
let re = real(h)
let im = imag(h)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat re im
.endc
.end
