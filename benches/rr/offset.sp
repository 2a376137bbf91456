offset: output error of the rail-to-rail follower at the reference level, one mismatch sample a run
.param vref=0.45 level=-1
.include spice/refbuf_rr.spice

* supply and source at vref or at an end (0: 0.2 V, 2: VDD - 0.25 V); a resistive input path carries no
* current, so vout - vin is the offset
vdd vdd 0 {vdd}
vsrc src 0 {level == 0 ? 0.2 : (level == 2 ? vdd - 0.25 : vref)}
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf_rr

.control
set num_threads=1
op
let vos = (v(vout) - v(vin)) * 1000
echo "vos_mv = $&vos"
.endc
.end
