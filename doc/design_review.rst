Design review
=============

This table holds every finding of the plan's review (A to I), of the second review of the plan
(R2-1 to R2-3), of the review of the first circuit (J to N), of the reviews of the changes made
since (P1 to P6 for the class-AB proposal, Q1 to Q8 for the circuit as built), of the review of
the drawn core (R to U), of the review of the output-stage attempts (V to Y), of the review of the
o1 clamp and the new start-up (CL1 to CL5), of the review of four buffers on one bias (FC1 to FC8,
with FC9 found on the extraction), of the review of the rail-to-rail and power-down plan (RR1 to RR4,
with PD1 for the power-down variant, which is not built), of the review of the rail-to-rail cells
as drawn in their schematics (RR5 to RR9) and of the review of the documents' statements (DS1).
Rows RR1 to RR10 take their figures from ``signoff run signoff/refbuf_rr.toml`` on the schematics of
the variant's cells, except the failing cases of RR6 to RR9, which come from the review's own decks of
the same schematics. Each row gives the case that fails, its severity, the fix or the reason for none,
and the test or run that covers it.

Unless a row says otherwise, figures come from ``signoff run signoff/refbuf.toml`` on the extracted
core with the bias simulated from its schematic, at tt, ss_cold, ff_hot and fs_hot. "Scratch
netlist" means the same stages typed into a throwaway ngspice netlist with estimated wiring,
simulated directly with the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - A
     - A pfet_01v8 input pair needs about 1.9 V of supply for a 0.7 V input at ss_cold
       (abs(Vth) 1.15 V at -40 C).
     - High
     - The pair is pfet_01v8_lvt with its well on the common source. The stage-1 loads and
       cascodes, M11, M12, M16 and the bias mirror are lvt as well.
     - static_error at every corner, phase_margin at vref 0.2, 0.45 and 0.7 V. Met: worst static
       error 0.017 mV at fs_hot.
   * - B
     - The local loop had no gain budget; a paper-like stage 2 puts its unity-gain frequency far
       above P1 to P3.
     - High
     - C1 on o1 and C2 on o3 set the loop's gain. Stage 2 and the current buffer run at higher
       current to raise P1 and P3.
     - ``lfl`` bench, project row lfl_margin at 1, 3.3 and 10 nF and three input levels. Met:
       55.0 degrees worst (fs_hot, 1 nF).
   * - C
     - Stage-1 sinks at the plan's currents carry gm near 10 Gm1 and dominate offset and noise.
     - Medium
     - Stage 1 draws 21 uA at tt. The sinks are 40/16 with res_high_po degeneration. The tail was
       raised 1.8 times when the folding currents went up, to hold the offset, and Cm with it.
     - offset_sigma met (2.07 mV, 30 samples at tt); offset_sigma_ends met at tt, ss_cold and
       fs_hot (2.25 mV worst); output_noise (stretch) met, 159 nV/rtHz at fs_hot.
   * - D
     - Default reltol accepts sub-millivolt errors in the figures.
     - Medium
     - reltol = 1e-5 in ``[spice] options``.
     - Tolerance record in the datasheet (reltol 1e-6, every figure moved by under 1.4 %); null
       runs of kickback and ring as project tests.
   * - E
     - The kickback residual cannot tell a good model from a bad one.
     - Medium
     - The main-function rows use recover_us; the bench also prints dip_mv, err_mv and
       rebound_pct.
     - function_tt and function met (3.20 us worst, ss_cold). The model bench prints the model's
       dip, recovery and rebound at every corner, and ``make kickback-record`` compares the model with
       the transistors packet by packet at tt (datasheet, Model).
   * - F
     - Rz at half length moves the margin by only about 13 degrees.
     - Low
     - The layout fault draws Rz at a tenth of its length.
     - fault_rz_tenth, caught by phase_margin (``signoff run``, faults check). LVS also flags the
       length on this kit (``signoff extract``).
   * - G
     - The 2:3 mirror was written the wrong way round.
     - Medium
     - M13:M14 = 18:12 (three and two 6 um units), so Gmb2:Gmb1 = 2:3.
     - fault_mirror_reversed, drawn reversed: no simulated row fails (phase margin at ff_hot and
       10 nF 60.8 to 49.1 degrees, 45.8 degrees worst of 30 samples, the local loop at 1 nF
       rises); LVS catches it in
       ``signoff run signoff/core.toml``. Listed as pending.
   * - H
     - A weak-inversion pair gives SR = I_tail/Cm under 0.15 V/us.
     - Low (stretch row)
     - Not fixed. Slew into 10 nF is set by the output stage, which sources only its quiescent
       current (finding J).
     - slew_rate (stretch): 0.037 V/us at ss_cold, 0.066 V/us at ff_hot, missed and printed.
   * - I
     - A constant-gm bias raises the output overdrive at ff_hot, where out at 0.2 V nears triode.
     - Medium
     - M15 is 60/0.5.
     - phase_margin, unity_gain_bw and stability at three reference levels: met. M15 keeps
       75 mV over Vdsat at ff_hot with out at 0.2 V (``make headroom``).
   * - R2-1
     - The start-up measure passes a buffer whose output crosses the window on its way to a rail,
       or latches there after starting.
     - High
     - ready_us is the time after which vout stays within 1 % of vin to the end of a record that
       runs 150 us past the ramp.
     - Measurement tests; start_up met (26.4 us worst, ss_cold, 2 us ramp).
   * - R2-2
     - Kickback is simulated only at 10 nF.
     - High
     - Project row kickback_small_load runs the kickback bench at 1 and 3.3 nF.
     - Open: at 1 nF the packets of one sign are not recovered before the next one at tt, ss_cold
       and fs_hot (1.15 mV left at ss_cold). Attempts recorded in the design failures. Listed as
       pending.
   * - R2-3
     - The Gma and pg budgets leave the local loop about 13 degrees at 1 nF.
     - High
     - Stage 2 at three times and the current buffer at 2.3 times their first currents, C2 grown.
     - lfl_margin met (55.0 degrees worst, fs_hot, 1 nF).
   * - J
     - The output stage sources current only by M15 backing off: a 10 mV step into 10 nF
       overshoots 26 % at tt, and at 1 nF and ss_cold a -20 pC packet rebounds +21 mV after a
       17 mV dip.
     - High
     - Not fixed. Four class-AB output stages were built and each fell into a large-signal limit
       cycle at 1 nF (see the design failures, "Class-AB output at 1 nF"). The output stage stays
       M16 from o1 and M15 from o3. The 10 mV step still overshoots 24 % at tt (scratch netlist).
     - Project row kickback_rebound: 45.6 to 51.6 % at 10 nF, up to 90.5 % at 1 nF, against 25 %.
       Listed as pending with its attempts. Project rows full_step_small_load and
       start_up_small_load hold any later class-AB stage to the cases the attempts failed.
   * - K
     - The input pair leaves saturation at a 0.2 V input, and static error fails under mismatch at
       fs, 1.7 V, 85 C (2.65 mV worst of 30 samples).
     - High
     - RF1 and RF2 (res_high_po) put the pair's drains and the sinks below the folding node, so the
       pair has room at 0.2 V while cm stays where M6 holds it.
     - Corner fs_hot in the configuration; static_error_mismatch met (0.174 mV worst of 30 samples
       at fs_hot); offset_sigma_ends met (2.25 mV worst, 0.7 V at ss_cold). The pair keeps 52 mV
       over Vdsat at fs_hot and 0.2 V.
   * - L
     - The stage-1 load cascode M10C is in triode at ff_hot (-59 mV), and the design-failures note
       said it was fixed.
     - Medium
     - M11 3/1 and M16 12/1 run at a higher overdrive, which lowers o1. The note is corrected.
     - ``make headroom`` at every corner and at 0.2 and 0.7 V: M10C keeps 296 mV or more. The
       record is in the datasheet, with the devices under 50 mV and their reasons.
   * - M
     - C1 ties o1 to vss though o1 drives PMOS gates (54 dB PSRR at 1 kHz).
     - Medium
     - C1 returns to vdd; C2 (o3, an NMOS gate) stays on vss.
     - Project row psrr met (68.1 dB worst at 1 kHz, fs_hot); fault_c1_to_vss, the layout with C1
       on vss again, is caught by psrr.
   * - N
     - The gain margin is thin at 10 nF (8.6 to 8.8 dB).
     - Low
     - None asked. The gain margin per corner is in the datasheet.
     - ``loop`` bench: 10.4 dB worst at ff_hot, 10 nF.
   * - P1
     - The floating class-AB proposal oscillates at 1 nF after a full-range 10 ns input step and
       after a 2 us supply ramp (1.04 V peak to peak at 1.04 MHz at tt).
     - High
     - The proposal was not adopted, and neither were three later class-AB stages, which failed
       the same case (design failures).
     - Project rows full_step_small_load (11.9 us worst, ss_cold) and start_up_small_load (15.3 us
       worst, ss_cold) met on the adopted circuit.
   * - P2
     - In the same proposal the local loop at ss_cold, 1 nF, 0.7 V has -10 degrees, and the closed
       follower oscillates at 6.6 MHz with no stimulus.
     - High
     - Not adopted. lfl_margin now runs at 0.2, 0.45 and 0.7 V.
     - lfl_margin met at every level (52.0 degrees worst at ss_cold).
   * - P3
     - In the same proposal the translinear loops do not set the quiescent current, because the
       floating pair is fed by the signal devices M12 and M14.
     - Medium
     - Attempt 2 fed the pair from fixed currents; it still fell into the limit cycle. Not adopted.
     - Recorded in the design failures.
   * - P4
     - In the same proposal a -20 pC packet at 1 nF rebounds +66 mV after a 12 mV dip.
     - High
     - Not adopted.
     - kickback_rebound (pending, see J).
   * - P5
     - In the same proposal M15 falls to 0.01 uA on a 200 mV up-step into 10 nF, so the control
       does not hold a minimum current.
     - Medium
     - Not adopted.
     - Recorded in the design failures.
   * - P6
     - The folding resistors leave the sinks M3 and M4 4 mV over Vdsat at ff_hot.
     - Low
     - RF is 16 um long (not 60) in the adopted circuit. The sinks keep 49 mV over Vdsat at ff_hot
       and the pair 52 mV at fs_hot and 0.2 V, because a longer RF takes room from the sinks and a
       shorter one from the pair. Listed in the headroom record with its reason.
     - ``make headroom``; static_error (0.0014 mV at ff_hot) and static_error_mismatch met.
   * - Q1
     - The outer margin at 10 nF falls at the crossings: 48.7 degrees at ss, 1.7 V, 85 C with low
       passives and 49.4 at ss, 1.9 V, 85 C with low passives, on the schematic before the last
       sizing.
     - Medium
     - The extracted core was run at the worst crossing. The tail and Cm were then raised 1.8 and
       1.5 times for offset, which also raised the outer margin.
     - 51.8 degrees at ss, 1.9 V, 85 C, low passives, on the extraction of the current drawing
       (56.4 on the previous one), from ``signoff sim`` on a copy of the configuration with the
       crossings (datasheet, Crossings); phase_margin_mismatch 57.4 degrees worst.
   * - Q2
     - Rising slew into 10 nF falls to 0.036 V/us at ss_cold (0.081 before), and on a 200 mV rising
       step o1 falls below cm, the current buffer stops and 1 % settling doubles.
     - Medium
     - Not fixed; it is finding J. The settling row holds (19.1 us at ss_cold against 25 us).
     - settling, and slew_rate (stretch, 0.037 V/us, printed). The model has separate rise and fall
       slew limits, source and sink currents, and the slower slew past the collapse level;
       model_agreement is met at every corner.
   * - Q3
     - Offset sigma over 200 samples reaches 2.71 mV at ss_cold, because the folded current grew
       2.6 times and the tail only 1.4 times.
     - Low
     - The tail is now 1.8 times the first (7.2/4), with Cm and C1 1.5 times larger to hold GBW.
     - offset_sigma_ends now runs at ss_cold too: 2.25 mV worst (30 samples).
   * - Q4
     - The sinks keep 22 mV at ff_hot and 12 mV at sf, 1.7 V, 85 C with low passives, where one
       mismatch sample goes to -3.5 mV.
     - Low
     - RF1 and RF2 shortened from 20 to 16 um.
     - ``make headroom``: 49 mV at ff_hot. The sf crossing was not rerun.
   * - Q5
     - The schematic of the core has no estimated wire loads.
     - Low
     - None: the core is drawn, so every signoff row simulates its extraction, and the schematic is
       the LVS source, which must hold only devices. The headroom record runs on the schematic.
     - Extracted rows in ``signoff run``; the reviewer found that the wire loads move the margins
       by 0.4 degrees or less.
   * - Q6
     - Edits to the bias degeneration (XR3 70 to 57 um), to R3 and R4 (1.41 x 57 um) and to M9C and
       M10C (15 um) were not listed in the change.
     - Low
     - They belong to the folded-branch current increase and are listed in the commits and the
       schematic comments.
     - Covered by the rows that cover the currents (offset, headroom, local loop).
   * - Q7
     - Output noise at 10 kHz rose to 210 nV/rtHz at fs_hot.
     - Low
     - The larger tail since then lowers it.
     - output_noise (stretch): 159 nV/rtHz at fs_hot, met.
   * - Q8
     - The current split departs from the specification's budget (output stage 102 uA against about
       200 uA, stage 2 43 uA against 20 uA).
     - Low
     - The reasons are given in the datasheet's current split.
     - Datasheet.
   * - R
     - The output stage ran at 95 uA at tt, half of its 200 uA budget, set through M12 (L = 2)
       against M9 (L = 12), a ratio of unlike devices.
     - Medium
     - Fixed. M16 is twelve copies of M11 (6/2), so the output follows M11's current by a ratio of
       like devices, and M12 (13.5/2) against the loads (14/4) is the one unlike ratio left, whose
       spread the datasheet's current split records.
     - output_quiescent met on the extraction: 181 uA at tt.
   * - S
     - Gmf was a quarter of GmL, so the full step into 10 nF wound o1 to its floor, overshot and
       settled in 27.3 us at ss_cold.
     - High
     - Fixed by the o1 clamp (finding X) and M16 at 72/2.
     - full_step met (13.3 us worst, ss_cold), slew_overshoot met (8.6 % worst, fs_hot, 10 nF),
       full_step_small_load met (3.3 us). The slew stretch row is printed as missed (0.051 to
       0.078 V/us), because the clamp limits the sourcing current.
   * - T
     - The local loop's poles P2 and P3 left no room to raise GmL or GBW without losing the 1 nF
       local loop.
     - High
     - Fixed by the resizing of findings V and W. Cz at one unit, C2 at two and C1 at 13 set the
       local loop; the drawn zero network keeps vx and v2 away from the signal tracks, and a quiet
       line now separates the o1 and o3 tracks (design failures, "o1 beside o3 in the channel").
       The extraction still costs the 1 nF local loop about 4 degrees against the schematic.
     - lfl_margin met on the extraction (46.3 degrees worst, ss_cold, 1 nF, 0.7 V); the datasheet
       gives the lag of each link at the 1 nF crossover per corner (make lags).
   * - U
     - GBW at 10 nF was 0.19 to 0.29 MHz against the paper's 0.95 MHz, and the 1 nF packets of one
       sign were not recovered.
     - High
     - Fixed by the resizing. The rebound after a packet is still 45 to 79 %.
     - bandwidth_10n met (410 to 550 kHz), kickback_small_load met (2.28 us worst, ss_cold, 1 nF);
       kickback_rebound pending with four recorded attempts.
   * - V
     - Stage 2's lag at the 1 nF crossover came from the conductance at v2 multiplying Cz: o1 to v2
       lagged 24.5 to 26.5 degrees in trial A.
     - High
     - Cz at one unit, C2 at two units, M13 and M14 at L = 0.25, C1 at 13 units. The mirror is drawn
       as 3.5 um units, also in the schematic, because 3 um units cost 0.95 dB of gain margin against
       the single devices of the schematic.
     - lfl_margin and gain_margin at 1, 3.3 and 10 nF met on the extraction; lag per link in the
       datasheet (make lags).
   * - W
     - The pg pole and the current buffer's magnitude limited the outer margin and P3.
     - High
     - Loads at 14/4, the tail at 22/4, M7 and M8 at 10/0.5, R1 and R2 at 75 um, the sinks at 60/16.
       The pair's end dummies hung about 1 pF on f1 and f2 and now have their gates on the tail.
     - gain_margin met on the extraction (10.06 dB worst, ff_hot, 10 nF, 0.2 V); offset_sigma met
       (2.67 mV at tt); offset_sigma_ends pending at 3.04 mV, with 2.46 mV over 210 seeds.
   * - X
     - The full step wound o1 to its floor, and a plain NMOS follower from pb missed ss_cold.
     - High
     - An o1 clamp whose level tracks M16's source-gate voltage: a narrow replica MR at a set
       current and a diode MD drive MC, ten copies of MD, from vdd onto o1.
     - slew_overshoot and full_step met at every corner on the extraction.
   * - Y
     - Raising o1 left the load cascode M9C out of saturation at fs_hot (-37.5 mV in trial C3).
     - Medium
     - M9C and M10C at 30/0.5 and the cascode bias diode MP4 at 4.5/8.
     - make headroom at every corner at 0.2 and 0.7 V, schematic (the datasheet's headroom table).
   * - CL1
     - M15 at W = 120 in one finger has no model in the kit's binned library, so a deck built on
       that library stops at every corner.
     - High
     - M15 and M16 carry their drawn finger counts (10 and 12) in the schematic.
     - LVS (signoff run signoff/core.toml) matches the fingers; the project's benches use the kit's
       continuous models.
   * - CL2
     - The clamp caps the current the output can source: 0.24 to 0.50 mA steady before the output
       drops 10 mV, and the rising slew into 10 nF is 0.030 to 0.063 V/us (schematic, MR at L = 2).
     - Medium
     - Partly fixed. MR at L = 2.5 moves the clamp level down by about 60 mV, which raised the slew
       to 0.051 to 0.078 V/us and shortened the full step, with the overshoot still under 10 %. A
       steady load current is outside the specification, whose load is charge packets; the
       datasheet gives the sourcing limit.
     - slew_overshoot, full_step and the slew stretch row on the extraction.
   * - CL3
     - MC leaked 45 to 59 nA in quiescence at fs with the kit's binned library, an offset of about
       2 mV, and up to 365 nA under mismatch. With the continuous models the leak was 2 to 8 nA.
     - Medium
     - MR at L = 2.5 holds MC 10 to 25 times further off: 0.1 to 0.45 nA over the four corners and
       fs and ff at -40 C (schematic).
     - offset_sigma and offset_sigma_ends; the clamp's quiescent current in the datasheet.
   * - CL4
     - MSP's pull-up (0.81 to 0.92 uA at ff, -40 C, 1.9 V) is about as strong as MN1's branch, so
       under mismatch su rose to 1.19 V and MS began to conduct.
     - Medium
     - MSN at twice MN1's width (40/2), so that it can sink about twice the pull-up.
     - start_up and start_up_small_load at every corner, both ramps; su at 9 to 15 mV in
       operation (schematic).
   * - CL5
     - The figures handed to the review were wrong (output current, C1 at 3.85 pF).
     - Low
     - The datasheet's figures come from the runs named beside them.
     - Datasheet.
   * - FC1
     - Four cores on one bias start slowly: after a 2 us ramp at ss_cold and 10 nF a channel was ready
       after 47.5 us against 27.6 us alone, because nb charges about 48 pF of sink gates from 1.1 uA;
       at 1 nF the outputs first rose together to about 0.85 V and overshot by up to 624 mV
       (schematic).
     - Medium
     - The nb branch of the bias runs at twice its current with R3 halved, at the same level.
     - start_up4 in signoff/refbuf4.toml at every corner, both ramps, 1 and 10 nF; the power-up
       overshoot was not rerun after the change.
   * - FC2
     - A 200 mV step on one channel's reference moved the other three by 43 to 247 uV for 1 to 5 us
       (schematic), through the shared bias.
     - Medium
     - Fixed. nb was the path; each core now takes nb through its own 300 kOhm into its sinks' gates.
     - Printed row crosstalk_step in signoff/refbuf4.toml (limit 50 uV, at every corner, 1 and
       10 nF).
   * - FC3
     - A channel shorted to a rail or with its input at a rail moves the others by up to 1.08 mV, and
       an output shorted to vdd draws 28 to 29 mA through the shared rails; every channel recovers
       when the fault is released (schematic).
     - Low
     - Not fixed: a shorted output is outside the specification. The datasheet tells you to tie an
       unused channel's input to a level between 0.2 and 0.7 V.
     - Datasheet.
   * - FC4
     - With ideal supplies the crosstalk row sees only the bias path; 1 Ohm and 1 nH on each rail
       (assumed) gave 504 uV at 1 nF (schematic, tt).
     - Medium
     - Not modelled: the supply network and package are the user's. The row measures the coupling
       through the shared bias and the drawn cells, and the datasheet says so.
     - crosstalk in signoff/refbuf4.toml and on the top cell's extraction in
       signoff/refbuf4_layout.toml.
   * - FC5
     - MSP, one 0.42/20 PMOS, has a negative Pclm at ss in the kit's model and stops a deck that
       checks models.
     - High
     - MSP is two 0.42/10 halves in series.
     - start_up and bias_ready at ss_cold; the project's decks suppress the model check, so this is
       not caught by a row.
   * - FC6
     - The power row had no limit.
     - Low
     - Printed row power4 at four times the single buffer's 1.05 mW.
     - power4 in signoff/refbuf4.toml.
   * - FC7
     - The recovery row was set at 10 nF only, and the slower 1 nF load was not tested.
     - Low
     - function4 runs at 1 and 10 nF, with the function row's 0.25 mV band.
     - function4 in signoff/refbuf4.toml.
   * - FC8
     - A crosstalk figure taken as the difference of two runs on different time steps reads tens of
       uV of interpolation.
     - Low
     - The crosstalk measurement compares each quiet channel with its own level before the first
       packet, within one run.
     - tests/test_measure.py (crosstalk cases).
   * - FC9
     - On the extraction the packets on one channel moved the others by 97 to 165 uV at 1 nF, because
       the pb track ran beside o1 (25 fF).
     - High
     - The bias lines run only beside static tracks in the core's channel.
     - crosstalk on both configurations (about 10 uV worst).
   * - RR1
     - Folding the NMOS pair into the loads moves pg, and with it the currents of stages 2 and 3, by 2
       to 2.8 times across the input range.
     - High
     - MPA and MPB give n9 and n10 the NMOS pair's current, and MPC and MPE give the folds what the
       PMOS pair gives up, each from its own mirror of the steered current.
     - output_quiescent_range at 0.2 V and the midpoint (met, 0.97 to 1.04); lfl_margin_levels and
       stability_levels at 1 nF; quiescent_power_top.
   * - RR2
     - Gm1 peaks where both pairs conduct, and the midpoint moves with the corner.
     - High
     - The NMOS pair starts only once MP0 has taken 0.55 of the tail, so Gm1 dips in the transition
       instead of peaking. Every bench that runs at the midpoint finds it by a .dc sweep at its
       corner (benches/rr/midpoint.inc).
     - phase_margin_levels and gain_margin_levels at the midpoint, at 1, 3.3 and 10 nF
       (met, worst 10.71 dB at the midpoint at ff_hot and 3.3 nF).
   * - RR3
     - An offset step across the transition breaks a static-error row over the whole range.
     - Medium
     - Static error is judged over each pair's own range, 0.15 V either side of the midpoint left
       out, and the step is a row of its own.
     - static_error_pmos_range, static_error_nmos_range, offset_step (met, 0.153 and 0.002 mV worst; step sigma 1.36 mV worst).
   * - RR4
     - M16 is in triode near the top of the range.
     - High
     - The range ends at VDD - 0.25 V. The kit's model still puts M16 in triode there (Vdsat 0.38 V
       at tt, 0.49 V at ff_hot, against 0.25 V).
     - headroom_top and output_quiescent_top, both open in signoff/pending with three recorded
       attempts (design failures, M16 at the top of the range).
   * - PD1
     - The planted power-down fault and the held-load ready row cannot fail.
     - Medium
     - Recorded for the power-down variant, which is not built.
     - None yet: the power-down variant is not part of the specification's items built here.
   * - RR5
     - The output stage's current falls to 0.70 of its 0.45 V value at ff_hot and 0.72 at fs_hot at
       VDD - 0.25 V, because M16 is in triode (RR4).
     - High
     - None in the variant: the current is set by stage 2 and M16, which the variant shares with the
       core of record. Widening M16 and M11 together meets the row but costs the local loop 5
       degrees at ss_cold.
     - output_quiescent_top and headroom_top, open (0.69 at ff_hot).
   * - RR6
     - Gain margin 9.5 dB at the midpoint at ff_hot and 3.3 nF, 9.1 dB inside the transition at
       2.2 nF: the steering mirrors return lagging copies of the input's common mode.
     - Medium
     - The mirror gates take the diode's voltage through 300 kOhm and 4.6 pF (115 kHz).
     - gain_margin_levels at the midpoint (met, worst 10.71 dB at the midpoint at ff_hot and 3.3 nF). The scan at 2.2 nF inside the
       transition was run once on a scratch netlist: 10.5 dB at ff_hot.
   * - RR7
     - Static error over the PMOS pair's own range exceeds 0.5 mV in 6 of 30 mismatch samples at tt
       and 10 of 30 at fs_hot, because the pair still gives up 20 to 40 % of the tail 0.15 V under the
       midpoint and each sample's offset grows as Gm1 falls. At ss_cold the transition also reaches
       into the specification's 0.2 to 0.7 V window.
     - Medium
     - None: the PMOS pair's inversion level sets how fast the tail is handed over (design failures,
       static error under mismatch).
     - static_error_pmos_range_mismatch at fs_hot, 30 samples, open (10 of 30 samples over 0.5 mV, worst 1.04 mV). The locked
       static_error row is nominal and met.
   * - RR8
     - The core's gain margin is 8.5 dB at 0.2 V and 10 nF with slow transistors, 1.7 V, -40 C and
       low passives, in refbuf as in the variant.
     - Medium
     - Not mended; it joins the core's crossing misses.
     - Run once on the schematic by the review; listed under crossing_gain_margin in
       signoff/pending.
   * - RR9
     - The start-up bench with a 1 ms ramp ran for hours at ff_hot in the review's own deck at a
       reltol of 1e-5.
     - Low
     - The project's start-up bench records 150 us past the ramp with a step of at most 200 ns.
     - start_up_ends at ff_hot with the 1 ms ramp (ran at every corner; ready at once after the 1 ms ramps).
   * - RR10
     - With the core's xhigh_po between nb and the sinks' gates, which carry no DC current, an
       operating point of the variant's local-loop deck put nbi at 7e14 V and the output at 0 V (tt),
       as the kit's notes warn for xhigh_po.
     - Medium
     - core_rr takes nb through high_po of the same 300 kOhm. The drawn core of record keeps its
       xhigh_po, and none of refbuf's runs has shown the false point.
     - model_agreement in signoff/refbuf_rr.toml (met at every corner, 9.3 % worst). Not covered for
       the core of record, whose change would need the core redrawn.
   * - DS1
     - Datasheet and README claimed more than their runs: step crosstalk rising only, 10 nF start-up
       at 0.45 V only, model agreement at 10 nF only.
     - Low
     - Each statement names its condition.
     - No test: documents only.
