power: quiescent supply power of the rail-to-rail follower
.include spice/refbuf_rr.spice
.param cload=10n vref=0.45 level=-1

* supply, source at vref or at an end (0: 0.2 V, 2: VDD - 0.25 V), and load
vdd vdd 0 {vdd}
vsrc src 0 {level == 0 ? 0.2 : (level == 2 ? vdd - 0.25 : vref)}
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf_rr
cload vout esr {cload}
resr esr 0 50m

* take the mean over the last 10 us of a transient, because a failed operating point would
* silently fall back to a transient one
.control
set num_threads=1
save i(vdd) v(vdd)
tran 10n 60u 0 100n
meas tran imean avg i(vdd) from=50u to=60u
meas tran vsup find v(vdd) at=60u
let pmw = -imean * vsup * 1000
echo "p_mw = $&pmw"
.endc
.end
