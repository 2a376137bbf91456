headroom: operating point of every MOSFET in the loaded rail-to-rail follower
.param cload=10n vref=0.45 level=-1
.include spice/refbuf_rr.spice

* supply, source at vref or at a level (0: 0.2 V, 2: VDD - 0.25 V, 1: the midpoint, set below), and load
vdd vdd 0 {vdd}
vsrc src 0 {level == 0 ? 0.2 : (level == 2 ? vdd - 0.25 : vref)}
rsrc src vin 1k
vlev lev 0 {level}
rlev lev 0 1k
xdut vdd 0 vin vout vout refbuf_rr
cload vout esr {cload}
resr esr 0 50m

.control
set num_threads=1
set stage = xdut.xc.x1
.include benches/rr/midpoint.inc
op

* list the devices one by one under their full names, with their currents, so that an idle device is known
set altshow
show m : id vds vdsat vgs vth > headroom.txt
.endc
.end
