lfl: local feedback loop of the rail-to-rail core, broken between out and cmo
.param cload=1n vref=0.45 level=-1

* supply, source at vref or at a level (0: 0.2 V, 2: VDD - 0.25 V, 1: the midpoint, set below), and load
vdd vdd 0 {vdd}
vsrc src 0 {level == 0 ? 0.2 : (level == 2 ? vdd - 0.25 : vref)}
rsrc src vin 1k
vlev lev 0 {level}
rlev lev 0 1k
xbias vdd 0 nb pb nc pc bias
xsw vdd 0 nb vsw swbias
xcore vdd 0 vin vfb vout cmo nb pb nc pc vsw core_rr
cload vout esr {cload}
resr esr 0 50m

* keep the follower closed for bias only: the outer loop is opened for AC, as in the LFL analysis
lsense vfb vout 1e9
csense vfb 0 1

* inject between out and Cm's bottom plate
vinj cmo vout dc 0 ac 1

.control
set num_threads=1
set stage = xcore.x1
.include benches/rr/midpoint.inc
save v(vout) v(cmo)
ac dec 40 1k 1g
let t = -v(vout)/v(cmo)
let re = real(t)
let im = imag(t)
set wr_singlescale
set wr_vecnames
wrdata lfl.dat re im
.endc
.end
