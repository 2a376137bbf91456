Design review
=============

This table holds every finding of the plan's review (A to I) and of the second review of the plan
(R2-1 to R2-3), with the case that fails, its severity, the fix or the reason for none, and the test
or run that covers it. Figures name the run that made them. Unless a row says otherwise they come
from ``signoff run signoff/refbuf.toml`` on the schematic (bias and core simulated from their SPICE
netlists, no layout extracted).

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
       cascodes, M11, M12 and the output PMOS are lvt as well, because their gates set o1 and pg
       and pfet_01v8 leaves no room under them at ss_cold.
     - static_error at every corner and phase_margin at vref 0.2, 0.45 and 0.7 V. Met: worst
       static error 0.018 mV at ff_hot and 1.7 V. At ff_hot with a 0.2 V input the pair sits at the
       edge of saturation (Vds 0.03 to 0.06 V against Vdsat 0.07 V); the error is still under
       0.02 mV.
   * - B
     - The local loop had no gain budget. A stage 2 sized like the paper's puts the LFL unity-gain
       frequency near 30 MHz at 10 nF, above P1 to P3.
     - High
     - The LFL gain (omega_u * CL / GmL) is set by two MIM capacitors, C1 on o1 and C2 on o3, so
       that omega_u sits about 2x above GBW at 10 nF. The first sizing, with the paper's ratios,
       measured 7 degrees of LFL margin at 10 nF (see the design failures).
     - ``lfl`` bench and the project row lfl_margin (at least 45 degrees at 1, 3.3 and 10 nF).
       Open: 30.0 degrees at ss_cold and 1 nF, 42.3 at tt. Listed as pending.
   * - C
     - Stage-1 sinks at the plan's currents would carry gm near 10 Gm1 and dominate offset and
       noise, and loads sized for offset put the pg pole near 2 GBW.
     - Medium
     - Stage 1 draws 15.5 uA at tt. Sinks are 16/16 at 2.2 uA with 37 kOhm of res_high_po,
       loads 10/12 lvt at 1.7 uA. M12 shares pg with L = 2 to keep gate area off pg.
     - offset_sigma met (2.01 mV, 30 samples at tt); output_noise met at every corner (stretch);
       phase_margin met at ss_cold and ff_hot.
   * - D
     - Default reltol accepts sub-millivolt errors in the figures.
     - Medium
     - reltol = 1e-5 in ``[spice] options``. The figures move by less than 10 % at reltol = 1e-6
       (see the tolerance record in the datasheet).
     - Tolerance record, run once per issue; null runs of kickback and ring,
       project tests that CI runs.
   * - E
     - The kickback residual cannot tell a good model from a bad one.
     - Medium
     - The main-function rows use recover_us; the bench also prints dip_mv and err_mv.
     - function_tt and function met (2.08 us at tt). The model comparison waits for the model.
   * - F
     - Rz at half length moves the margin by only about 13 degrees.
     - Low
     - The layout fault is Rz at a tenth of its length.
     - Not built yet: the core is not drawn. Listed as pending.
   * - G
     - The 2:3 mirror was written the wrong way round.
     - Medium
     - M14:M13 = 4:6 in stage 2, so Gmb2:Gmb1 = 2:3 as in the paper. The reversed mirror is the
       planted fault.
     - Both ratios were run once at tt (see the datasheet). Reversed, the local loop at 1 nF
       gains margin (42.3 to 47.9 degrees) while phase_margin at 10 nF falls to 47.6, so the fault
       as planned is not caught by the 1 nF row. Its entry waits for the corners to close and is
       listed as pending.
   * - H
     - A weak-inversion pair gives SR = I_tail/Cm under 0.15 V/us.
     - Low (stretch row)
     - Not fixed. The tail is 0.8 uA against 5.1 pF, because a larger tail raises GBW at ff_hot
       beyond what the 10 nF margin allows.
     - slew_rate (stretch): 0.129 V/us at tt, 0.082 V/us at ss_cold, 0.178 V/us at ff_hot.
   * - I
     - A constant-gm bias raises the output overdrive at ff_hot, where out at 0.2 V nears triode.
     - Medium
     - GmL is 60/0.5 with Vdsat 0.13 V at ff_hot against Vds 0.2 V.
     - phase_margin, unity_gain_bw and stability at vref 0.2, 0.45 and 0.7 V: met.
   * - R2-1
     - The start-up measure passes a buffer whose output crosses the window on its way to a rail,
       or latches there after starting.
     - High
     - ready_us is the time after which vout stays within 1 % of vin to the end of a record that
       runs 150 us past the ramp. It is left empty if vout ends outside the window.
     - The measurement tests have both cases. start_up met (14.9 us at ss_cold after the 2 us
       ramp). The stricter measure caught a real latch at ss_cold with the 1 ms ramp, since fixed
       (see the design failures).
   * - R2-2
     - Kickback is simulated only at 10 nF, where the disturbance is ten times smaller than at
       1 nF and the current buffer is not stressed.
     - High
     - Project row kickback_small_load runs the kickback bench at 1 and 3.3 nF at every corner
       with the same 4.5 us limit.
     - Open: 4.82 us at ss_cold and 1 nF. The 20 mV dip drives about 2 uA through Cm against
       1.25 uA of cascode current, and the tail that follows decays with the ss_cold GBW.
       Listed as pending.
   * - R2-3
     - The Gma and pg budgets leave the local loop about 13 degrees at 1 nF.
     - High
     - Gma is 0.65 mS (90 Gm1), raised by shorter R1 and R2 after the regulation node's pole had
       moved to about 10 MHz, and the LFL gain is set by C1 and C2. The 240 Gm1 that the case asks
       for is not reached. The shortfall that remains is in P2 of stage 2 and in
       the current buffer at ss_cold.
     - lfl_margin: 30.0 degrees at ss_cold and 1 nF. Open, listed as pending.
