offset: output error at the reference level, one mismatch sample a run
.param vref=0.45
.include spice/refbuf.spice

* supply and source; a resistive input path carries no current, so vout - vin is the offset
vdd vdd 0 {vdd}
vsrc src 0 {vref}
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf

.control
set num_threads=1
op
let vos = (v(vout) - v(vin)) * 1000
echo "vos_mv = $&vos"
.endc
.end
