quiescent: output stage current of the rail-to-rail follower at a level and at 0.45 V
.include spice/refbuf_rr.spice
.param cload=10n level=1

* supply, source at a level (0: 0.2 V, 2: VDD - 0.25 V, 1: the midpoint, set below), and load
vdd vdd 0 {vdd}
vsrc src 0 {level == 0 ? 0.2 : (level == 2 ? vdd - 0.25 : 0.45)}
rsrc src vin 1k
vlev lev 0 {level}
rlev lev 0 1k
xdut vdd 0 vin vout vout refbuf_rr
cload vout esr {cload}
resr esr 0 50m

* Take each current as the mean over the last 10 us of a 60 us transient, because a failed operating
* point would silently fall back to a transient one. M16 is one device on the schematic.
.control
set num_threads=1
set stage = xdut.xc.x1
.include benches/rr/midpoint.inc
save @m.xdut.xc.x3.xm16.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 60u 0 100n
meas tran iq avg @m.xdut.xc.x3.xm16.msky130_fd_pr__pfet_01v8_lvt[id] from=50u to=60u

* keep the figure as a variable, since the next run opens a new plot
set iq_level = $&iq

* the same at 0.45 V, the level that the ratio is taken to
alter vsrc dc = 0.45
tran 10n 60u 0 100n
meas tran iq_mid avg @m.xdut.xc.x3.xm16.msky130_fd_pr__pfet_01v8_lvt[id] from=50u to=60u
let iq_ua = $iq_level * 1e6
let iq_045_ua = iq_mid * 1e6
let iq_ratio = $iq_level / iq_mid
echo "iq_ua = $&iq_ua"
echo "iq_045_ua = $&iq_045_ua"
echo "iq_ratio = $&iq_ratio"
.endc
.end
