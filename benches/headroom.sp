headroom: operating point of every MOSFET in the loaded follower
.param cload=10n vref=0.45
.include spice/refbuf.spice

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 {vref}
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf
cload vout esr {cload}
resr esr 0 50m

.control
set num_threads=1
op

* list the devices one by one under their full names; show's default columns cut a name at 21 characters
set altshow
show m : vds vdsat vgs vth > headroom.txt
.endc
.end
