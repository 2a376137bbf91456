Design review
=============

This table holds every finding of the plan's review (A to I), of the second review of the plan
(R2-1 to R2-3), of the review of the first circuit (J to N), of the reviews of the changes made
since (P1 to P6 for the class-AB proposal, Q1 to Q8 for the circuit as built), and of the review of
the drawn core (R to U). Each row gives the case
that fails, its severity, the fix or the reason for none, and the test or run that covers it.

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
     - The output stage runs at 95 uA at tt (69 to 131 uA over the locked corners), half of its
       200 uA budget, and its current is set through M12 (L = 2) against M9 (L = 12), a ratio of
       unlike devices.
     - Medium
     - Not fixed. Resizings that set the output near 200 uA by like devices broke the offset, the
       outer margin or the 1 nF local loop (design failures, "Output stage at its budget and a
       faster loop", attempts 1 to 4). The split table of the datasheet shows the specification's
       column beside the measured one, with the reasons.
     - Project row output_quiescent (160 to 240 uA at tt, from a transient), not met and listed as
       pending with its figure.
   * - S
     - Gmf is a quarter of GmL, so the full step into 10 nF winds o1 to its floor, overshoots and
       settles in 27.3 us at ss_cold.
     - High
     - Not fixed. A matched Gmf (attempt 4 of the same note) settles the full step in 13.8 us but
       overshoots more. An o1 clamp near its operating range is the remaining fix.
     - Project rows full_step (10 nF, at most 25 us) and slew_overshoot (1 and 10 nF, at most
       10 %), both listed as pending with their figures (27.3 us at ss_cold, 23.7 to 29.1 % at
       10 nF); full_step_small_load met; slew_rate (stretch) printed.
   * - T
     - The local loop's poles P2 and P3 leave no room to raise GmL or GBW without losing the 1 nF
       local loop.
     - High
     - Partly fixed. The drawn zero network lost about 9 degrees at 1 nF to couplings of a few fF
       onto vx and v2 and to the cm trunk crossing C1 and C2. Cz, the Cm rows and the vx and v2
       tracks were redrawn (design failures, "Wiring on the zero network"), which raised the
       extracted 1 nF local loop from 49.4 to 55.0 degrees worst. The sizing trials located the
       remaining limit on v2 (the active zero's network, damped by the output conductance on v2)
       and on the pg pole, which the offset ties to the load area. The datasheet gives the local
       loop's crossover and margin and the estimated P1 to P3 per corner.
     - lfl_margin met on the extraction (55.0 degrees worst, fs_hot, 1 nF); phase_margin and the
       gain margin at 10 nF in the datasheet; kickback_small_load and kickback_rebound pending.
   * - U
     - GBW at 10 nF is 0.19 to 0.29 MHz against the paper's 0.95 MHz, and the 1 nF packets of one
       sign are not recovered.
     - High
     - Not fixed. Attempt 2 reached 0.31 to 0.38 MHz and recovered the 1 nF packets, at an offset
       sigma of 6.1 to 7.1 mV.
     - loop bench (unity-gain bandwidth per corner at 1 and 10 nF in the datasheet);
       kickback_small_load pending.
