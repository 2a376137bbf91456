model lfl: local loop broken between out and cmo, with Cm's share of the first stage's node
.param cload=10n vref=0.45
.include includes.spice

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 {vref}
rsrc src vin 1k
xbias vdd 0 nb pb nc pc bias
xcore vdd 0 vin vfb vout cmo nb pb nc pc core
cload vout esr {cload}
resr esr 0 50m

* close the follower for bias only
lsense vfb vout 1e9
csense vfb 0 1

* inject between out and Cm's bottom plate
vinj cmo vout dc 0 ac 1

.control
set num_threads=1
save v(vout) v(cmo) v(xcore.o1)
ac dec 40 1k 1g
let t = -v(vout)/v(cmo)
let re = real(t)
let im = imag(t)
let share = v(xcore.o1)/v(cmo)
let share_re = real(share)
let share_im = imag(share)
set wr_singlescale
set wr_vecnames
wrdata lfl.dat re im share_re share_im
.endc
.end
