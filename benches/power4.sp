power4: quiescent supply power of the four channels
.include spice/refbuf4.spice
.param cload=10n

* supply, the four references and their loads
vdd vdd 0 {vdd}
vsrc1 src1 0 0.45
vsrc2 src2 0 0.2
vsrc3 src3 0 0.45
vsrc4 src4 0 0.7
rsrc1 src1 vin1 1k
rsrc2 src2 vin2 1k
rsrc3 src3 vin3 1k
rsrc4 src4 vin4 1k
xdut vdd 0 vin1 vout1 vout1 vin2 vout2 vout2 vin3 vout3 vout3 vin4 vout4 vout4 refbuf4
cload1 vout1 esr1 {cload}
resr1 esr1 0 50m
cload2 vout2 esr2 {cload}
resr2 esr2 0 50m
cload3 vout3 esr3 {cload}
resr3 esr3 0 50m
cload4 vout4 esr4 {cload}
resr4 esr4 0 50m

* take the mean over the last 10 us of a transient, as the single-channel power bench does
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
