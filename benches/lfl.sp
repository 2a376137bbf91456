lfl: local feedback loop broken between out and cmo
.param cload=10n vref=0.45

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 {vref}
rsrc src vin 1k
xbias vdd 0 nb pb nc pc bias
xcore vdd 0 vin vfb vout cmo nb pb nc pc core
cload vout esr {cload}
resr esr 0 50m

* keep the follower closed for bias only: the outer loop is opened for AC, as in the LFL analysis
lsense vfb vout 1e9
csense vfb 0 1

* inject between out and Cm's bottom plate; Cm's 1/(sCm) is far above the output impedance
vinj cmo vout dc 0 ac 1

.control
set num_threads=1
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
