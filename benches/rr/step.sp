step: offset step of the rail-to-rail follower across the transition, one mismatch sample a run
.include spice/refbuf_rr.spice

* supply and source; a resistive input path carries no current, so vout - vin is the offset
vdd vdd 0 {vdd}
vsrc src 0 0.45
rsrc src vin 1k
vlev lev 0 1
rlev lev 0 1k
xdut vdd 0 vin vout vout refbuf_rr

* find this sample's midpoint, then take the offset 0.15 V below and above it, where each pair's own
* range ends
.control
set num_threads=1
set stage = xdut.xc.x1
.include benches/rr/midpoint.inc
* hold each figure in a variable, since every run opens a new plot
let below = vmid - 0.15
let above = vmid + 0.15
set below = "$&below"
set above = "$&above"
save v(vout) v(vin)
alter vsrc dc = $below
op
let vos = (v(vout) - v(vin)) * 1000
set vos_below = "$&vos"
alter vsrc dc = $above
op
let vos_above = (v(vout) - v(vin)) * 1000
let offset_step = vos_above - $vos_below
echo "vos_below_mv = $vos_below"
echo "vos_above_mv = $&vos_above"
echo "step_mv = $&offset_step"
.endc
.end
