startup4: power-up of the four channels from all nodes at 0 V
.include spice/refbuf4.spice
.param cload=10n tramp=2u

* supply ramp, references held from t = 0
vdd vdd 0 pwl(0 0 {tramp} {vdd})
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

* record 150 us past the ramp so that a late excursion or a latch-up at a rail shows
.tran 20n {tramp+150u} 0 {min(tramp/20, 200n)} uic

.control
set num_threads=1
save v(vdd) v(vout1) v(vout2) v(vout3) v(vout4) v(vin1) v(vin2) v(vin3) v(vin4)
run
set wr_singlescale
set wr_vecnames
wrdata startup4.dat v(vdd) v(vout1) v(vin1) v(vout2) v(vin2) v(vout3) v(vin3) v(vout4) v(vin4)
.endc
.end
