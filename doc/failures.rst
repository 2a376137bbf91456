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
model_recover at every corner (5.2 to 7.0 us against 4.5 us).
