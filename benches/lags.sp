lags: local loop link by link, broken between out and cmo
.param cload=1n vref=0.45

* supply, source and load
vdd vdd 0 {vdd}
vsrc src 0 {vref}
rsrc src vin 1k
xbias vdd 0 nb pb nc pc bias
xcore vdd 0 vin vfb vout cmo nb pb nc pc core
cload vout esr {cload}
resr esr 0 50m

* closed for bias only, as in the lfl bench
lsense vfb vout 1e9
csense vfb 0 1
vinj cmo vout dc 0 ac 1

* node names of the extracted core, where stage 2's v2 is x2_v2
.control
set num_threads=1
save v(vout) v(cmo) v(xcore.cm) v(xcore.o1) v(xcore.x2_v2) v(xcore.o3)
ac dec 80 100k 100meg
let t = -v(vout)/v(cmo)
let re = real(t)
let im = imag(t)
let r1 = v(xcore.cm)/v(cmo)
let r2 = v(xcore.o1)/v(xcore.cm)
let r3 = v(xcore.x2_v2)/v(xcore.o1)
let r4 = v(xcore.o3)/v(xcore.x2_v2)
let r5 = v(vout)/v(xcore.o3)
let cmo_cm_re = real(r1)
let cmo_cm_im = imag(r1)
let cm_o1_re = real(r2)
let cm_o1_im = imag(r2)
let o1_v2_re = real(r3)
let o1_v2_im = imag(r3)
let v2_o3_re = real(r4)
let v2_o3_im = imag(r4)
let o3_out_re = real(r5)
let o3_out_im = imag(r5)
set wr_singlescale
set wr_vecnames
wrdata lags.dat re im cmo_cm_re cmo_cm_im cm_o1_re cm_o1_im o1_v2_re o1_v2_im v2_o3_re v2_o3_im o3_out_re o3_out_im
.endc
.end
