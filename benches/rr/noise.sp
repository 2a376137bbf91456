noise: output noise density of the rail-to-rail follower
.include spice/refbuf_rr.spice
.param cload=10n

* supply, source and load; the 1 kOhm source resistor is counted, as in use
vdd vdd 0 {vdd}
vsrc src 0 dc 0.45 ac 1
rsrc src vin 1k
xdut vdd 0 vin vout vout refbuf_rr
cload vout esr {cload}
resr esr 0 50m

.control
set num_threads=1
noise v(vout) vsrc dec 20 100 1meg
setplot noise1

* read the point at exactly 10 kHz (index 40 of this grid); print nothing if the grid moved
let f10k = frequency[40]
if abs(f10k - 10k) < 1
  let ennv = onoise_spectrum[40] * 1e9
  echo "en_nv = $&ennv"
else
  echo "noise grid does not hold 10 kHz"
end
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
