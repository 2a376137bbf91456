Design failures
===============

Each note gives the failing case, its cause and the fix. "Scratch netlist" means a throwaway ngspice
netlist of the stages, written outside the project with estimated wiring and simulated directly with
the kit's models at the named corner; it was used to size the amplifier and to try variants quickly.
Every other figure comes from ``signoff sim`` or ``signoff run``, on the schematic before the core
was drawn and on the extracted core after.

Local loop with the paper's ratios
----------------------------------
With Cm, Cz and Rz scaled from the paper and no other capacitance on o1 and o3, the local loop
crossed at 5.6 MHz with 7 degrees of margin at 10 nF and at 18 MHz with 29 degrees at 1 nF (scratch
netlist, tt). The outer loop still read 90 degrees at 680 kHz, because the loop-gain measure stops at
the first crossing. The cause is the LFL gain: Cm/Cp1 was 14 and stage 2 flat at its full DC gain, so
omega_u * CL / GmL was near 200. C1 on o1 and C2 on o3 now set that gain, and the active zero sits near
370 kHz, below the 10 nF crossover.

Offset of 10.5 mV
-----------------
The first sizing gave an offset sigma of 10.5 mV over 24 samples (scratch netlist, tt). The lvt
devices mismatch far more than pfet_01v8 (sigma of Vth difference 4.4 mV for two 16/4 devices), and
the 2/2 pfet_01v8 loads carried gm twice Gm1. The pair is now 48/12 and the loads 10/12 lvt, which
gives 2.0 mV over 30 samples (``signoff run``).

Input pair in triode at ff_hot
------------------------------
At ff_hot with a 0.2 V input the output was 13 mV off (scratch netlist). The folding node cm sat at
0.52 V, above the pair's gate plus its lvt threshold of 0.27 V. The regulation amplifiers are now wide
lvt devices with short R1 and R2, which hold cm at 0.39 V there. The pair is still at the edge of
saturation in that corner, and static_error reads 0.018 mV.

Load headroom at ff_hot
-----------------------
The PMOS loads and their cascodes had 0.43 V under o1 at ff_hot, less than their two Vdsat (scratch
netlist). The first fix, a higher current density in the output PMOS and M11 with short lvt load
cascodes, was written up here as done, but it was not: a later rerun found M10C at -59 mV of
Vds - Vdsat at ff_hot and -117 mV at fs, 1.9 V, 85 C. M11 is now 3/1 and M16 12/1. Their higher
overdrive lowers o1, and M10C keeps 300 mV or more over Vdsat at every corner and input level
(``make headroom``).

Junction areas moved the local loop
-----------------------------------
Once the stages came from xschem with the kit's junction areas, the outer margin at 10 nF dropped from
59 to 42 degrees at tt, and the local loop at 1 nF lost about 15 degrees at the same crossover. The
drains of the wide devices added capacitance on o1, o3 and the regulation nodes. C1 and C2 were
reduced, the tail was cut to 0.8 uA to lower GBW at ff_hot, and R1 and R2 were halved because the
regulation node's pole had moved to about 10 MHz (its phase lag at 10 MHz fell from 34 to 18
degrees).

Start-up latch at ss_cold
-------------------------
With the 1 ms ramp at ss_cold the output rode VDD until 65 us after the ramp ended, so ready_us read
171 us against 50 us (``signoff run``). The bias used a pfet_01v8 mirror whose threshold of 1.17 V at
-40 C let the beta multiplier run only near the full 1.7 V, and with no bias o1 stayed low and the
output PMOS conducted. The bias mirror and the stage-1 tail are now lvt, and the output is ready
15 us after the 2 us ramp and at the end of the 1 ms ramp at every corner.

Start-up device left on
-----------------------
The lvt mirror raised pb, and the start-up device, whose gate was on pb, then drew 0.33 uA at ff_hot
while the reference ran. A second diode-connected device in series turned it off but left the bias
unstarted at ss_cold. The start-up gate now sits on pc, the lowest bias node while the reference
runs, and the device draws 3.6 nA at ff_hot and under 3 pA at tt.

Local loop at 1 nF and ss_cold
------------------------------
The local loop had 30.0 degrees of margin at ss_cold and 1 nF, and 42.3 at tt (``signoff run`` of
the first circuit), against the 45 of its row. At its 5.3 MHz crossover stage 2 lagged about
38 degrees, mostly P2 (Rz against about 50 fF on v2), and the current buffer about 20 degrees.

- Attempt 1: shorter R1 and R2 raised the 1 nF margin by 3 to 4 degrees, while smaller M13 and M14
  and other splits of Rz and Cz made it worse.
- Attempt 2 (met): stage 2 at about three times its current (M12 13.5/2, M13 18/0.5, M14 12/0.5)
  raises P1 = Gmb1/Cz, the folded branches at 2.3 times raise Gma, and C2 grows so that the loop's
  unity-gain frequency at 1 nF falls from 6.6 to about 5 MHz. On the schematic the worst margin is
  54 degrees. The drawn wiring took about 12 degrees more (40.0 at ss_cold on the first
  extraction), so C2 went from 11 to 16 MIM units. With the later tail and Cm change the extracted
  core keeps 49.4 degrees worst (fs_hot, 1 nF) and 64.2 degrees of outer margin at ff_hot and
  10 nF.

Offset after the current increase
---------------------------------
The higher folding currents raised the offset sigma to 3.39 mV at tt over 30 samples (``signoff sim``
of offset), against 3 mV. The sinks and loads carry more gm for the same pair. The tail went up 1.5
times to raise Gm1, and Cm and C1 grew with it so that GBW and the local loop's gain stayed where
they were. The sigma came to 2.42 mV at tt, but a review with 200 samples found 2.71 mV at
ss_cold, and 30 fixed-seed samples gave 3.27 mV there. The tail is now 1.8 times the first (7.2/4)
and Cm and C1 1.5 times larger (37 and 15 units), which brings the sigma to 1.37 mV at tt and
1.53 mV at ss_cold. The larger Cm slows the current buffer's recovery from a 1 nF packet, so the
1 nF kickback residual at tt rose from just over the band (4.66 us) to 0.34 mV left at the next
packet.

Class-AB output at 1 nF
-----------------------
Finding J asks for an output stage whose two devices both swing. Four class-AB stages were built and
simulated (scratch netlists of the same stages with estimated wiring, four corners), and none was
kept, because each one fell into a large-signal limit cycle at 1 nF that the first circuit does not
have.

- Attempt 1, a floating class-AB pair (Monticelli) between the PMOS gate o3p and o3, fed by M12 and
  M14: the 10 mV step at 10 nF no longer overshoots, but after a full-range input step or a 2 us
  supply ramp the output oscillates at 1 nF, 0.3 to 1 V peak to peak at 1 to 2.5 MHz. The output
  slews 1 nF faster than the current buffer can carry Cm's current (I_M8/Cm is under 1 V/us), so
  the buffer cuts off, the local loop opens, and o3 swings rail to rail. The review of this proposal
  found the same case and two more: the local loop at ss_cold, 1 nF, 0.7 V had -10 degrees, and the
  pair's current fell to zero whenever M14 pulled more than M12 supplied.
- Attempt 2, the floating pair fed by fixed currents, with M14 pulling the PMOS gate node: the pair
  now holds its current, but the limit cycle stays (0.37 V peak to peak at tt after the full step).
- Attempt 3, attempt 2 with 1.1 to 1.7 kOhm of source degeneration on the class-AB PMOS to hold its
  current under about 0.6 mA: 0.12 to 0.2 V peak to peak remains, and the outer margin at ss_cold
  and 10 nF falls to 21 to 43 degrees because the degeneration takes the PMOS's small-signal gm.
- Attempt 4, a quasi-floating-gate PMOS whose gate is coupled to o3 through a 1.2 pF MIM and biased
  through 0.65 MOhm of res_high_po from a replica: overshoot of the 10 mV step at 10 nF falls to
  5.8 % at tt and the 1 nF rebound to 16 %, but the buffer starts into a limit cycle at 1 nF with a
  0.2 V input (0.21 V peak to peak at tt, 0.30 V at ff, 1.7 V, -40 C).

The output stage is therefore still M16 from o1 and M15 from o3, and the kickback rebound row stays
open. The full-range step at 1 nF and start-up at 1 nF at three input levels are now rows, so that a
later class-AB stage is held to the case that these four failed.

Kickback recovery at 1 nF and ss_cold
-------------------------------------
At 1 nF the packets of one sign are not back within 0.25 mV before the next one at tt, ss_cold and
fs_hot (1.15 mV left at ss_cold, ``signoff run`` on the extracted core), against 4.5 us. The first
circuit took 4.82 us at ss_cold and 3.42 us at tt. The tail after the 19 to 28 mV dip decays with
the 0.18 to 0.22 MHz GBW.

- Attempt 1: 1.5 times the cascode current gave 4.64 us and raised the offset sigma to 2.4 mV, and a
  deeper weak-inversion pair, meant to narrow the GBW spread between ss_cold and ff_hot, widened it
  to 1.76.
- Attempt 2: the class-AB stages above. The floating pair with 2.3 times the current-buffer current
  met it (4.09 us at ss_cold, scratch netlist) but was not kept for its limit cycle.
- Attempt 3: the tail at 1.4 times with the floating pair gave 4.49 us at ss_cold, but the outer
  margin fell to 47 degrees at ff_hot and 38 degrees at ss, 1.9 V, 85 C with low passives.
- On the kept circuit, a wider M16 (18/1 in place of 12/1) left the ss_cold packets unrecovered
  (0.35 mV left, scratch netlist).
- Attempt 4: attempt 2 of "Output stage at its budget and a faster loop" (the folding sinks at twice
  their current, Cm at 22 units, small loads). The 1 nF packets were recovered in 2.16 us at tt and
  3.31 us at ss_cold, but the offset sigma rose to 7.1 mV, so it was not kept. The rebound stayed
  at 59 % (tt) and 90 % (ss_cold) at 1 nF and 44 to 49 % at 10 nF.
- Attempt 5: attempt 4 of the same note (output stage at 191 uA with a matched Gmf) left the ss_cold
  packets unrecovered and the rebound at 55 to 90 %.
- Attempt 6: attempt 5 of the same note with Cm at 30 and C1 at 10 units, on the redrawn core. The
  1 nF packets took 4.58 us at tt and 4.56 us at fs_hot and were still not recovered at ss_cold
  (extraction of a scratch copy).
- At the crossings (extracted core, see the datasheet) the 1 nF packets miss at ss, 1.7 V, 85 C
  (4.65 us) and are not recovered at ff, 1.7 V, 85 C, at ff, 1.7 V, -40 C with high passives and at
  sf, 1.7 V, -40 C.

Model with the paper's second-order local loop
----------------------------------------------
The first model followed the paper's equation (9) alone: GBW, a local loop of one integrator and one
pole P1 set by the fitted unity-gain frequency and K = tan(PM), a first-stage slew and a clamped
output current. It settled the 200 mV step 14 % early at tt (11.0 us against 13.4 us on the
extracted core, a Python prototype of the equations outside the project). Two things were missing.
The local loop of this core holds a pole-zero doublet near 100 and 320 kHz from the active zero, so
its margin at 10 nF comes from the doublet more than from P1, and the doublet's slow state stretches
the recovery after a slew. On a rising step o1 falls below cm, the current buffer goes into triode,
and Cm then loads o1 directly, so the node slews about five times slower there. The model now holds
the doublet (its slow state kept within the second stage's range), a separate slew rate past the
collapse level, the class-A output in square law, and the input path outside the local loop. It
agrees within 0.8 to 4.7 % at the four corners (``signoff sim signoff/refbuf.toml model``).

Local-loop fit with a free doublet
----------------------------------
With the doublet free, the fit of a plain second-order local loop (K = 2) returned K = 3.7: the
doublet's zero cancelled P1 and its pole took P1's place, so K could be anything. The synthetic test
of the fit found it. The doublet's pole is now held below the loop's crossing and P1 above it.

Plain-Miller fault not caught
-----------------------------
The first run of fault_plain_miller was no catch. The patched copy fails LVS, so its extraction had
no schematic names, and the model bench could not probe o1 and cm. The core now labels both nets.
The second run simulated, but the model's packets under the fault were not back within 0.25 mV
before the next one, so model_recover_us had no value, which is an error and not a catch. The last
packet of the model's train now gets 50 us, so a slow recovery is timed. The fault now fails
model_recover at every corner (6.5 to 7.3 us against 4.5 us on the current drawing).

Output stage at its budget and a faster loop
--------------------------------------------
The output stage runs at about half of its 200 uA budget, with Gmf a quarter of GmL, and GBW at
10 nF is 0.19 to 0.29 MHz. Four resizings were tried and none was kept, because each one broke a
row that the current circuit meets. Every figure below comes from ``signoff sim --schematic`` on a
scratch copy of the project whose stage netlists were resized, at tt, ss_cold and ff_hot, with the
input at 0.2 and 0.7 V unless noted. At a 0.45 V input the current circuit gives a 1 nF local loop
of 61.3 degrees at ss_cold and an outer margin of 61.2 degrees at ff_hot and 10 nF on the same runs.

- Attempt 1: M15 at 120/0.5 and M16 as eight copies of M11 (16/0.5), which puts 210 uA in the
  output at tt by a ratio of like devices, with Cm halved to 18 units. The unity-gain bandwidth at 10 nF
  rose to 0.45 MHz at tt, but the local loop at 1 nF crossed at 7.9 MHz with 34.7 degrees (tt, 0.45 V).
  Nearly all of the lag came from v2. M11 at L = 0.5 adds 10 uS of output conductance there, which
  damps the resonance of the active zero's network with the capacitance on v2. M11 and M16 at
  L = 1 (32/1) gave back about 10 degrees (36.4 to 50.5 degrees at 0.45 V). M13 and M14 at L = 0.25,
  or a shorter Rz with a larger Cz, gained 2 degrees at most, and shorter devices lost up to 10.
- Attempt 2: loads M9 and M10 at 12/4, with M12 as four 6/4 units on pg so that the output current
  follows a ratio of like devices, and folding sinks at twice their current so that the current
  buffer (M8 at 9.3 uA) raises P3. The local loop at 1 nF met 56.4 degrees at ss_cold, the outer
  margin 53.1 degrees, the 1 nF packets were recovered (2.16 us at tt, 3.31 us at ss_cold, at
  0.45 V) and the full step settled in 11.5 us (tt and ss_cold). The offset sigma rose to 6.1 and
  7.1 mV (30 samples at tt and ss_cold), against 3 mV, because the loads lost five sixths of their gate area
  and both the sinks and the loads carry twice the current.
- Attempt 3: loads back at 25/12, M12 as a copy of M9, and the pair at 96/5 (Gm1 17 uS at 0.95 uA,
  up from 12.7 uS) with Cm at 33 units. The offset sigma fell to 1.5 mV at tt and 1.77 mV at
  ss_cold, but the outer margin at 10 nF fell to 21 to 32 degrees at ff_hot (C1 at 12 and 16 units).
  With three 300 um2 gates on pg its pole sits near 1 MHz, while the unity-gain bandwidth reaches
  0.46 MHz at ff_hot.
- Attempt 4: stage 1 as it is, M15 at 120/0.5, M16 as seven 32/1 fingers against M11 at 16/1
  (191 uA at tt, Gmf 1.9 mS against GmL 3.4 mS), M12 at 7.3/2 (still unlike M9) and C1 at 40 units.
  The full step into 10 nF settled in 13.8 us at ss_cold (27.3 us today), slew rose to 0.080 V/us
  at ss_cold, and the offset sigma stayed at 1.86 and 2.02 mV (tt and ss_cold). The 1 nF local loop
  fell to 57.9 degrees and the outer margin to 52.9 degrees at ff_hot, about 9 degrees of which the
  drawn wiring would take again. The rising full step into 10 nF overshot 18 to 32 %, more than the
  24 to 29 % of today's extraction, because the stronger source winds further while o1 recovers from its floor. The 1 nF packets
  at ss_cold were still not recovered. Moving MIM units between C1 and C2 trades the two margins
  almost one for one (59.1 and 49.4 degrees with C1 at 34 and C2 at 20 units, 60.3 and 45.9 with
  30 and 24, every vref, at four corners), so the larger output stage costs about 10 degrees of
  their sum against the current circuit. The core script, run on a scratch copy with these sizes
  and C1 split into two rows of 20 units, drew a layout that ``signoff extract`` took without an LVS
  error. On that extraction the 1 nF local loop kept only 40.6 degrees at ss_cold (outer margin
  56.1 degrees at ff_hot, 10 nF, every vref, four corners).
- Attempt 5, on the redrawn core (see "Wiring on the zero network"), with every size kept but Cm
  and C1: Cm at 30 units with C1 at 12, 10 or 9 units raises the unity-gain bandwidth at 10 nF to
  0.22 to 0.34 MHz, but the outer margin at ff_hot falls to 47.3, 53.6 and 56.9 degrees while the
  1 nF local loop falls to 57.1, 49.8 and 44.3 degrees (extraction of a scratch copy drawn with
  these counts, every vref, four corners). Cm at 33 units with C1 at 11 gives 59.6 and 48.3 degrees
  for 0.20 to 0.30 MHz. With C1 at 10 units the 1 nF packets at ss_cold are still not recovered
  (attempt 6 of the kickback note), so the counts were kept.

The cause is one trade between offset, the pg pole and GBW. P3/GBW equals Gma/Gm1 and does not
depend on Cm. The pg pole is gm9 over the gate area on pg. The offset that the loads add is
gm9 times their threshold mismatch over Gm1, and that mismatch falls only as the square root of the
same gate area. A higher GBW at a held offset therefore needs a larger Gm1 with Cm and C1 raised
together, which costs MIM area that the core already exceeds, or loads degenerated with
res_high_po, which o1's level leaves no room for at ff_hot. The overshoot of the full step is a
separate wind-up of o1 and needs a clamp of o1 near its operating range. These rows stay in the
pending list with their figures.

Wiring on the zero network
--------------------------
The drawn core lost about 9 degrees of the local loop at 1 nF against its schematic (52.2 against
61.3 degrees at ss_cold and 0.45 V). The extracted netlist of that run was simulated again in
ngspice with groups of its wiring capacitors removed. Without every capacitor on vx and v2 the
margin came back to 61.8 degrees, and the couplings, not the loads, did most of it. The o3
couplings were the largest (4.3 fF to vx, where the vx bar of Cz ran 50 um beside the o3 bar of C2
in the same row, and 1.7 fF to v2), then 4.2 fF from v2 to vx, whose tracks were neighbours in the
channel. Removed alone they gave back 4.7 and 2.5 degrees, because Rz makes both nodes
high-impedance. Removing every capacitor on cm instead gave back 3.3 degrees, and the m5 trunk of
cm crossed the plates of C1 and C2 on its way (10 fF to o1 and 3.4 fF to o3). Cz now sits in a row
of its own under its trunk, the Cm rows come before C2 and C1, and nb runs between the vx and v2
tracks. The
extracted local loop at 1 nF and 0.45 V rose to 56.4 degrees at ss_cold and 55.0 degrees at fs_hot
(from 52.2 and 49.4), with DRC and LVS clean (``signoff run signoff/core.toml``).

The resized core (C3 of the review of the output-stage attempts, with M16 at 72/2 as twelve copies
of M11, the o1 clamp, C1 at 13 units and C2 at 2) closes these rows on its schematic. The notes below
record the steps on the way.

o1 wind-up on the full step
---------------------------
With M16 at 72/2 (193 uA at tt by its 12:1 ratio to M11) and no clamp, the rising 0.2 to 0.7 V step
overshot 37 to 40 % at 10 nF and 14 to 20 % at 1 nF, although the full step settled in 11.0 us at
ss_cold. While the output slews, the first stage drives o1 to its floor, and after the output
arrives, o1 has to climb back through C1 with a few microamps. The o1 clamp (MC, fed from the
replica MR and MD in stage 3) holds o1 near the level at which M16 sources about three times its
quiescent current. It cut the 10 nF overshoot to 6.4 to 10.3 %, but the 1 nF overshoot stayed at
7.9 to 16.9 % with C1 at 28 units, because o1 still had to recover the clamp's excursion through C1.
C1 at 20 units left 12.4 % at ff_hot and 1 nF, and C1 at 14 units met 8.2 %, but cost the local loop
(40.5 degrees at ss_cold and 1 nF, 0.7 V). C2 at 2 units gave the local loop back, so C1 sits at 13
units with C2 at 2 (next note). The clamp also limits the sourcing current, so the slew into 10 nF
is 0.036 to 0.060 V/us, against 0.12 to 0.20 V/us without it. Every figure is from
``signoff sim --schematic`` on scratch copies of the project at the four corners.

Gain margin against the local loop at 1 nF
------------------------------------------
The outer gain margin at 1 and 3.3 nF is set by how far the local loop's crossover lies above the
outer crossover, and the local loop's own margin at 1 nF falls as that crossover rises. On the C3
sizing with M16 at 72/2, every lever that was tried moved the two figures against each other, at
ff_hot for the gain margin and ss_cold for the local loop (schematic, four corners, every vref):

- C1 at 20, 17, 14 and 12 units with C2 at 1: gain margin 9.3, 8.6 to 10.2, 10.4 and about 10.7 dB,
  local loop 51.5, 49 to 53, 40.5 to 43 and about 42 degrees.
- Rz at 260 and 200 um (from 345) with C1 at 14 to 17 units: gain margin 8.0 to 9.2 dB, because the
  local loop slows with Rz.
- Loads at 14/4 and 10.5/3 (from 21/6) raise the pg pole: 10.2 to 11.1 dB, at an offset sigma of
  1.96 and 2.59 mV (30 samples at tt). 14/4 was kept.
- More current-buffer current (sinks at 70/16) cost 7 degrees of local loop, R1 and R2 at 100 um
  and M7 and M8 at 7 or 14 um moved nothing by more than a degree.
- C2 at 2 units raised the local loop by about 7 degrees and cost about 1 dB. C2 at 3 units cost
  the outer margin at 10 nF (9.0 to 9.2 dB).
- The tail at 22/4 (from 24/4) lowers GBW at ff_hot by about 8 % and gives back 0.4 dB, with GBW
  at 10 nF still 0.43 MHz at ss_cold.

The kept point is loads 14/4, C1 13, C2 2, tail 22/4: 10.46 dB worst (ff_hot, 3.3 nF, 0.2 V) and a
local loop of 51.0 degrees worst (ss_cold, 1 nF, 0.7 V) on the schematic.

M12 as a like device of the loads
---------------------------------
The output current follows M16:M11 (like devices at L = 2) and M11:M12 through the 2:3 mirror, but
M12 (13.5/2) against the loads (14/4) is still a ratio of unlike devices. M12 drawn as 2.5 copies of
a load (35/4) put 240 uA in the output at tt and dropped the 1 nF local loop to 38.8 degrees,
because its gate adds 140 um2 on pg. M12 at 28/4 with M16 and M11 at 84/2 and 7/2 gave 191 uA and
45.3 degrees, with a gain margin of 9.2 dB. Neither was kept. The spread that the unlike ratio adds
is recorded in the datasheet's current split.

Load cascode out of saturation at fs_hot
----------------------------------------
On the new sizing M9C had 118 mV of Vds against 163 mV of Vdsat at fs_hot (-45 mV, ``make
headroom``). M9 and M9C share the Vsg of M9 between them, so their margins add up to Vsg(M9) -
Vdsat(M9) - Vdsat(M9C), only 77 mV at fs_hot, whatever pc is. M9C and M10C at 30/0.5 lower their
Vdsat by about 60 mV, and the bias's pc diode MP4 at 4.5/8 (from 1.6/8) moves the split toward M9C.
MP4 at 6/8 left every device at least 56 mV, but the supply rejection at ff_hot fell to 58.4 dB at
1 kHz, because M9 then sits close to its own Vdsat. At 4.5/8 the worst margin is 34 mV (M9C,
fs_hot, 0.2 V) and the rejection 68.2 dB worst.

Start-up device on after the cascode bias moved
-----------------------------------------------
MS, the bias's start-up device, had its gate on pc. With pc raised by about 0.18 V, MS conducted
0.1 uA into n1 at ff_hot, a tenth of the branch current. A diode in series with MS (MS2) shut it off,
but the start-up then needed two thresholds: at ss_cold the bias came up only near the end of a 1 ms
ramp (ready after 131 to 190 us) and did not come up after a 2 us ramp. MS now has its gate on su, a
node that MSN (gate n1) holds low while the reference runs and that the weak MSP pulls to vdd while
n1 is still near ground. MS is off by 0.45 to 0.5 V of Vgs in operation, and start-up meets its rows
at every corner (24.5 us worst, ss_cold, 2 us ramp). MSP draws 0.5 to 0.74 uA.

R3 and R4 at a width the kit does not draw
------------------------------------------
The C3 sizing asked for the sinks' degeneration at W = 2.1 um. The kit's res_high_po cells come only
at 0.35, 0.69, 1.41, 2.85 and 5.73 um, so R3 and R4 are 1.41 x 38 um, the same 27 squares, drawn as
two segments of 19 um. RSK, the clamp sink's degeneration, is 1.41 x 29 um, a quarter of the bias's
82.6 squares.

Kickback rebound
----------------
The rebound after a packet stays at 43 to 68 % against 25 %. At ss_cold and 1 nF the -20 pC packet
dips vout by 14.7 mV and vout swings back to +10.0 mV 250 ns later, with o3 between 0.40 and 0.74 V,
so no device cuts off. The closed-loop output impedance at that corner peaks near 10 MHz at 1.7 times
the load capacitor's own impedance. The attempts, on the schematic at the four corners:

- Attempt 1: C2 at 4 units. The local loop at 1 nF rose from 51.1 to 58.2 degrees (ss_cold,
  0.45 V) but its crossover fell from 6.5 to 4.2 MHz, and the rebound rose to 75.4 % (the gain
  margin fell to 7.9 dB).
- Attempt 2: Rz at 260 um. Local loop 54.4 degrees at 5.1 MHz, rebound 69.8 %.
- Attempt 3: M15 at 160/0.5 for a larger GmL. Rebound 70.0 %.
- Attempt 4: the tail at 14/4 (GBW about 35 % lower, local loop 8.5 MHz with 47.3 degrees at 1 nF).
  Rebound 58.5 % at 1 nF and 33.8 % at 10 nF (ss_cold only).

The rebound follows the speed of the loops rather than the local loop's margin: it falls as the
local loop's crossover rises and as GBW falls, which matches the undershoot of 1/(1 + T) with an
inductive closed-loop output against the load. A lower GBW would cost bandwidth_10n. On the kept
sizing the schematic gives 42.9 to 68.2 % (``signoff sim --schematic``) and the extraction 45.3 to
78.6 %, worst at ss_cold and 1 nF (``signoff run signoff/refbuf.toml``). The row stays in the pending
list with these figures.

Generated cells that share a name
---------------------------------
The first redraw failed DRC with hundreds of front-end errors inside M7, M8 and MD. The kit's
generator names each cell by a short hash of its parameter values, and MD (1/0.5, one finger) hashed
to the same name as M7 and M8 (5/0.5, two fingers), so MD was drawn into their cell on top of them.
layout/core.tcl now stops when a generated name comes back for other parameters, and writes widths
in their shortest form, which moved MD to a name of its own.

Short gates in the stage-2 mirror
---------------------------------
M13 and M14 at L = 0.25 put their two columns 0.54 um apart, closer than two third-metal stubs may
stand, and left the kit's far gate contact a first-metal piece under the minimum area. A stub that
would crowd another now runs along its own strap to the strap's far via, and a short gate's far
contact gets a wider first-metal piece. Removing the far contact instead moved the device off its
cell's centre and broke the gate wiring.

o1 beside o3 in the channel
---------------------------
On the first extraction of the redrawn core the 1 nF local loop fell from 51.0 degrees on the
schematic to 45.8 degrees at ss_cold (``signoff run signoff/core.toml``). The o1 and o3 tracks ran
side by side over most of the channel in both halves, 37 fF between them, against C2's two units
(about 0.4 pF). A quiet line (vdd below, pb above) now runs between them, which left 11 fF and gave
47.4 degrees. Stripping wiring capacitance from the extracted deck one net at a time shows where the
rest goes: vx's 27 fF to vss (most of it at Cz's plate) costs 4.3 degrees, v2's 10.6 fF 2.9 degrees
and the wiring between cm and cmo 2.2 degrees.

Gain margin lost on the extraction
----------------------------------
The first full run on the redrawn core missed gain_margin at 10 of 36 points, 8.55 dB worst at ff_hot,
10 nF and 0.2 V, against 10.74 dB on the schematic at the same point. Stripping every wiring
capacitance from the extracted deck gave back only 0.3 dB. Two differences of the drawn devices
carried the rest. The pair's four end dummies had their gates on f1 and f2, which hung about 1 pF of
gate on the folding nodes (1 dB at 10 nF). The stage-2 mirror drawn as 3 um units at L = 0.25 does
not behave as the single 9 and 6 um devices of the schematic (a further 0.95 dB, and 5 % more GBW).
Trials on the extracted deck: C1 at 11 or 15 units, Cm at 40, C2 at 1 or 3 and Rz 1.2 or 1.4 times
longer each moved the gain margin against the local loop or bandwidth_10n, and none met all three.
The dummies now have their gates on the tail through the pair's ring, and the mirror is drawn as
3.5 um units (M13 10.5, M14 7), also in the schematic. The extraction then gives 10.07 dB worst
(ff_hot, 10 nF, 0.2 V), a local loop of 46.3 degrees (ss_cold, 1 nF, 0.7 V) and 409 kHz at 10 nF
(ss_cold, 0.7 V). Units of 4 and 4.5 um gave more gain margin but left bandwidth_10n at 403 and
398 kHz.

Model of the clamped first stage
--------------------------------
The model's fit of the large step assumed that o1 falls past the current buffer's level, where the
buffer leaves saturation and the node slews more slowly. The o1 clamp now holds o1 above that level at
tt, ff_hot and fs_hot, so the fit stopped at every corner but ss_cold. The fit now takes the clamped
swing as the largest drive and puts the collapse level at the clamp. The outer-loop fit also stopped
(rms log error 0.12 to 0.18 against 0.1), because at 10 nF the local loop now crosses near 1 MHz and
its lag above five times the outer crossing is more than the model's input path holds. The fit now
ends at five times the crossing (0.01 to 0.05 rms).

Offset at the ends of the range
-------------------------------
After the dummies and the mirror changed, offset_sigma_ends read 3.13 mV at ss_cold and 0.7 V over
its 30 samples, from 2.25 mV before. With the extracted deck held fixed, neither change moves any
sample by more than 0.1 mV: the extractor had reordered the devices, and with them the draws of the
fixed seeds. Over 210 seeds the same deck gives 2.47 mV at ss_cold and 0.7 V and 2.23 mV at tt, and
seeds 1 to 30 are the highest of the seven blocks of 30 at both points. On the final drawing, with
the clamp's replica at L = 2.5, the row reads 3.04 mV, and 210 seeds give 2.46 and 2.23 mV, with
blocks of 30 from 1.78 to 3.04 mV. A sensitivity run puts about
four fifths of the variance on the load mirror M9 and M10 (14/4). Three attempts on the schematic, 120
samples at tt against 2.46 mV for the kept sizing:

- Loads at 10.5/3, the same pg pole at half the gate area, degenerated by 0.35 x 25 um resistors, with
  M12 degenerated to match: 1.90 mV, but M9 and M10 left saturation by 60 mV and the gain margin fell
  to 9.61 dB (ff_hot, 3.3 nF).
- The same with the cascode bias diode MP4 at 2.3/8: every device at least 46 mV in saturation,
  2.08 mV, gain margin 9.92 dB (ff_hot, 10 nF).
- Degeneration at 18 um and MP4 at 2.8/8: 2.26 mV, gain margin 9.97 dB.

Each lowers the pg pole against the load's own gm, which the gain margin at ff_hot cannot spare. On
the drawn bias the row reads 2.11 mV worst on its seeds and passes, but 210 seeds now give 2.39 mV at
tt and 2.62 mV at ss_cold and 0.7 V, with blocks of 30 up to 3.2 mV, so the margin rests on the draw.

o1 clamp on in quiescence
-------------------------
The review of the clamp ran the schematic on the kit's binned library and found MC carrying 45 to
59 nA in quiescence at fs, about 2 mV of offset, and up to 365 nA under mismatch at fs, -40 C and
1.7 V. On the continuous models that the benches use it carried 2 to 8 nA. MR, the replica of M16,
sat at M16's own L, so the clamp level stood only a few tens of millivolts below o1 at rest. MR at
L = 2.5 holds MC at 0.1 to 0.45 nA at every corner and at fs and ff at -40 C (schematic). The cost is
a later clamp: the overshoot of the full step on the extraction rose to 8.6 % worst (fs_hot, 10 nF)
and misses at two crossings (13.3 % at ss, 1.7 V, 85 C). MR at L = 3 left 10.4 % at ss_cold on the
schematic, and L = 2.25 gave 8.2 and 10.3 % at the two crossings at about four times the leak of L = 2.5.

Start-up pull-up as strong as the reference
-------------------------------------------
The same review found MSP pulling su up with 0.81 to 0.92 uA at ff, -40 C and 1.9 V, against 0.92 to
0.97 uA in MN1, whose copy MSN had to hold su low. Under mismatch su rose to 1.19 V in some samples
and MS began to conduct. MSN is now twice MN1's width, and su sits at 9 to 15 mV in operation at every
corner (schematic); start_up and start_up_small_load still pass at every corner.

Bias lines beside moving tracks
-------------------------------
The first run of the four-channel macro on the extracted core put 97 to 165 uV on the quiet channels
at 1 nF while one channel took the function row's packets (``signoff sim signoff/refbuf4.toml
crosstalk``). On the schematic the same bench gives 2 to 11 uV. The quiet line chosen to part the o1
and o3 tracks was pb, which then had 25 fF to o1, and o1 swings with every packet. A decoupling
capacitor of 15 pF on pb brought the crosstalk to 26 uV but delayed start-up to 85 us, and a MOS
capacitor on pb left 46 uV. The bias lines now run only beside static tracks (vdd, inp, the clamp's
nodes), and the crosstalk fell to 10 uV at ss_cold and 1 nF with no other change.

Drawn bias off its currents
---------------------------
The first drawing of the bias gave the tail's replica 18 % less current than the schematic at
ss_cold, and bandwidth_10n fell to 338 kHz. Two differences, found by editing the extracted deck,
carried it in about equal parts. Rb was drawn as six segments in series, and each extra pair of heads
adds about a micron of body (10 %). The PMOS mirror was drawn in 2 um fingers against the schematic's
single 4 um devices, and the narrow fingers hold their threshold apart from the tail's 11 um fingers
(9 %). The mirror is now drawn in 4 um fingers, and Rb and R3 are two segments each, 0.5 um short of
half the single piece, in the schematic as in the drawing. The drawn bias then matches the schematic
within 0.2 %.

Start-up of four cores on one nb
--------------------------------
With four cores, nb carries the gates of eight folding sinks and four clamp sinks, about 48 pF,
charged from a 1.1 uA branch, and the channels were ready 46.6 us after a 2 us ramp at ss_cold and
10 nF, against 50 us (47.5 us in the review on the schematic). The nb branch (MP3 and MN3) now runs at
twice its current with R3 halved, so nb sits at the same level. The bias alone is ready in 6.5 us
instead of 11.3 us at ss_cold. The review also found that MSP, a single 0.42/20 PMOS, has a negative
Pclm at ss in the kit's model and stops any deck that checks models; it is now two 0.42/10 halves in
series.

A step on one channel reaches the others
----------------------------------------
A 200 mV step on one channel's reference moved the other three by up to 253 uV at ff_hot and 10 nF
(extraction, ``signoff sim signoff/refbuf4.toml crossstep``), for 1 to 5 us. Ideal capacitors of
200 pF on nb, pb or pc in turn showed the path: nb alone, where the stepped core's sinks inject
through their gate capacitance. Each core now takes nb through its own 0.35 x 52 um of xhigh_po
(about 300 kOhm) into its sinks' gates, about 12 pF, so that charge injected by one core stays on its
own side of the resistor. On the schematic the step moved the others by 9.6 uV at ff_hot; noise,
settling and the full step did not move, and start-up at ss_cold grew from 22 to 28 us.

Four-channel taps after a change of the core
--------------------------------------------
The top cell's script tapped each core at fixed offsets from its port labels. Moving nb's track in
the core shorted every channel's vin to its vout through a lane that now crossed the out track's via,
and put nb's strap on the vdd strap. The lanes and the nb tap are now taken from the core's own
labels, so that LVS and DRC pass again after the core changes.

Rail-to-rail: Gm1 peaking at the transition
-------------------------------------------
The first cut of stage1_rr fed the NMOS tail 1:1 from the steered current, with the NMOS pair at
W/L 0.5. Both pairs then sit in moderate inversion, and two halves of each give more than one whole:
the 10 nF bandwidth rose from 540 to 757 kHz at the midpoint at tt, and the gain margin at 10 nF fell
to 7.8 dB at ff_hot and fs_hot (scratch netlist of the schematic, loop at 50 mV steps of the input).
An NMOS tail at a third of the steered current, with the NMOS pair in weak inversion (48/4), cut the
peak to 1.16 times but still left 9.7 dB at ff_hot.

Rail-to-rail: offset in the NMOS range
--------------------------------------
With that third, the offset sigma at VDD - 0.25 V was 3.44 mV at tt (40 samples) and 4.05 mV at
ss_cold (30 samples) against 3 mV on a scratch netlist of the schematic, while the PMOS range gave 1.9 to 2.2 mV. A 1 mV shift on one
gate at a time showed the loads M9 and M10 to be the largest term: 1.18 mV at the output per mV in the
PMOS range and 1.90 mV in the NMOS range, where the NMOS pair's gm was 20 % lower. Loads of four times
the area (28/8) brought the NMOS range to 2.09 mV but cost 1.5 to 2 dB of gain margin at 10 nF
through the pole on pg, so the loads stay as in stage1. The NMOS pair now gets more current (its tail
copies the steered current, less 0.55 of the tail), which brings the offset sigma at the top to
1.67 mV at tt and 2.19 mV at ss_cold (``signoff run signoff/refbuf_rr.toml``, schematic, 30
samples). The peak that this would cause is avoided
by the dead zone below: the NMOS pair only starts once the PMOS pair has given up about half of the
tail.

Rail-to-rail: a dead zone that moved the loads
----------------------------------------------
The dead zone was first made by an NMOS sink from nb on the steered current's diode. The sources that
refill the folds then followed only the part of the steered current above that sink, the folds lost
the rest, and the loads carried 31 % more and the output stage 30 % more at the top (tt, scratch
netlist). The folds now get their own mirror of the whole steered current (MNF, MPF), and the dead
zone is made by MP0 and MP0H, which take a fixed share of the tail from the NMOS pair's tail and from
its sources' diode. Both act on common-mode currents only. From 0.2 V to 0.1 V under the top the loads' current then
moves by at most 11 % and the output stage's by at most 7 %, both at ss_cold (scratch netlist).

Rail-to-rail: gain margin through the steering mirrors
------------------------------------------------------
The review of the cells found, on its own decks of the schematic, the gain margin at the midpoint
9.5 dB at ff_hot and 3.3 nF, and 9.1 dB inside the transition at 2.2 nF. The input's common mode moves the tail, the switch's current
follows, and the mirrors return lagging copies of it to the folds and the NMOS pair, which cancel
less and less towards the loop's crossover. With the mirror gates held at AC ground the margin came
back to 10.2 dB. The three mirror gates now take the diode's voltage through 300 kOhm with 4.6 pF (115 kHz),
which gave 10.5 dB at 2.2 nF and 10.1 dB at 3.3 nF at the midpoint at ff_hot (scratch netlist); the
ends give 10.6 to 10.9 dB there. The first whole run still read 9.98 dB at the midpoint at ff_hot and
10 nF, with the NMOS tail at 1.1 times the steered current. At 1.0 times it reads 10.77 dB there and
10.71 dB at 3.3 nF, and the offset at the top stays under 2.2 mV.

The filter's resistor was first 0.35 x 52 um of xhigh_po, as on nb. Between two nodes that carry no
DC current it gave false operating points in the first whole run: a dc sweep at fs_hot put vout at
0 V at 0.49 V of input (a static error of 469 mV), and loop, kickback, offset and headroom runs stopped
on "out of range for ^" in the resistor's model. It is now 0.35 x 330 um of high_po, and the same
cases run clean.

Rail-to-rail: M16 at the top of the range
-----------------------------------------
At VDD - 0.25 V the output device M16 has 0.25 V across it against a Vdsat of 0.38 V at tt and 0.49 V
at ff_hot in the kit's model, and the output stage's current falls to 0.70 of its value at 0.45 V at
ff_hot and 0.72 at fs_hot (0.84 at tt), against 0.8 (scratch netlist; ``signoff run
signoff/refbuf_rr.toml`` gives 0.69, 0.72 and 0.83). The stage-1 cell cannot change this: the
current is set by M16's gate voltage, which stage 2 holds. Three attempts were made on scratch
netlists of the schematic:

#. The core of record's stage 3 (M16 72/2, M11 6/2): 0.70 at ff_hot, 0.72 at fs_hot.
#. M16 and M11 both twice as wide, so that their ratio holds: 0.81 at ff_hot, 0.84 at fs_hot, but the
   local loop at 1 nF falls from 52.8 to 47.7 degrees at ss_cold on the schematic, which the
   extracted core's 48 degrees cannot absorb.
#. Both three times as wide: 0.86 and 0.89, with the larger gate on o1 lowering the local loop
   further.

The variant reuses the core's stage 3, so the rows output_quiescent_top and headroom_top stay open
until the output stage is resized for both products together.

Rail-to-rail: static error under mismatch
-----------------------------------------
The review found, on its own decks of the schematic, the static error over the PMOS pair's own
range within 0.5 mV on the nominal netlist (0.02 to 0.12 mV), but over 0.5 mV in 6 of 30 samples at
tt (worst 0.94 mV) and 10 of 30 at fs_hot; the row static_error_pmos_range_mismatch of
``signoff run signoff/refbuf_rr.toml`` also finds 10 of 30 at fs_hot (worst 1.04 mV). The PMOS pair runs at a gm/Id of about 10 V^-1, so the steering follows the input by one
e-fold in about 0.1 V, and at 0.15 V under the midpoint the pair still carries only 60 to 80 % of the
tail. Its Gm1 is that much lower there, and a sample's offset, which the loads set, grows with it
(from 5.06 mV at 0.2 V to 8.37 mV at 0.80 V in the worst sample). A sharper switch does not help, since
the pair's own inversion sets the slope. The row static_error_pmos_range_mismatch holds this case
and stays open.

Operating points in one sweep
-----------------------------
A deck that stepped the input with alter and took an operating point at each level converged once
on a false point (Gm1 of 6 uS instead of 26 uS at 0.65 V, tt), with no message besides a failed gmin
step. That run had the xhigh_po filter resistor above. The Gm1 plot takes each level from its own run
of the loop bench all the same.

Rail-to-rail: nb's xhigh_po resistor
------------------------------------
With the core's 0.35 x 52 um of xhigh_po between nb and the sinks' gates, the model bench's local-loop
deck at tt found an operating point with nbi at 7e14 V, nb at -0.91 V and the output at 0 V, and the
fit stopped. The same resistor carries no DC current, as the filter's did. core_rr takes nb through
0.35 x 330 um of high_po instead, about the same 300 kOhm, and the deck runs clean. The drawn core of
record keeps its xhigh_po; none of refbuf's runs has shown this so far (design review, RR10).

Rail-to-rail: start-up at the top of the range
----------------------------------------------
With the input at VDD - 0.25 V, the output must slew 1.45 V into 10 nF after the supply ramp, and at
ss_cold it does so at about 0.04 V/us, the sourcing limit of the shared output stage that also leaves
the slew stretch row unmet. Three attempts, each a whole run or a signoff sim on the schematic:

#. NMOS tail at 1.1 times the steered current: ready after 52.3 us.
#. NMOS tail at 1.0 times, the cells as they stand: 51.0 us (start_up_ends misses by 1.0 us).
#. M16 and M11 twice as wide on a scratch copy: 33.8 us, with the local loop's cost given under M16
   at the top of the range.

The output starts to rise 12 us after the ramp begins at ss_cold, earlier than refbuf's 17 us, so the
slew alone carries the miss.
