Reference buffer datasheet
==========================

The reference buffer copies a DC reference between 0.2 and 0.7 V onto 1 to 10 nF of pad decoupling
(50 mOhm ESR) and holds it against the charge packets of the column comparators. It is a SKY130
1.8 V three-stage amplifier connected as a unity-gain follower. Compensation is current-buffer Miller
(CBMC), with the parasitic pole of the second stage cancelled by an active left-half-plane zero, as
in Yan, Mak, Law and Martins, "A 0.016-mm2 144-uW Three-Stage Amplifier Capable of Driving 1-to-15 nF
Capacitive Load With >0.95-MHz GBW", Sections IV-A to IV-E.

Every figure below comes from the schematic (bias and core simulated from their SPICE netlists with
the kit's junction areas and estimated wiring, no layout extracted). Unless a line names another
run, it comes from ``signoff run signoff/refbuf.toml``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Function
   * - refbuf
     - vdd, vss
     - Supply, 1.7 to 1.9 V
   * - refbuf
     - vin
     - Reference input, 0.2 to 0.7 V, driven through up to 1 kOhm
   * - refbuf
     - vfb
     - Kelvin sense; tie it to vout at the load capacitor
   * - refbuf
     - vout
     - Output to the decoupling capacitor
   * - core
     - inp, inn, out, cmo
     - Amplifier input pair, output, and the bottom plate of Cm (tied to out in refbuf)
   * - core
     - nb, pb, nc, pc
     - Bias lines from ``bias``; nc is not used by this core

Operation
---------

The bias is a beta multiplier with K = 4 whose NMOS pair runs in weak inversion, so the gm of the
devices it biases tracks 1/Rb. Its PMOS mirror is lvt so that it runs well below 1.7 V at -40 C. A
start-up device with its gate on pc injects current only while the reference is off.

Stage 1 is a PMOS-input folded cascode. The lvt input pair (48/12) feeds the folding nodes, and the
cascode device on the output side (M8) is a common-gate current buffer whose source is cm, the node
that Cm feeds. A common-source lvt amplifier with a res_high_po load (M6 and R2) senses cm and drives
M8's gate, so Gma = gm8 (1 + gm6 R2), about 0.65 mS at tt, or 90 Gm1. The load is a wide-swing
cascoded lvt mirror whose gate line pg also drives the push-pull device of stage 2.

Stage 2 converts o1 into the gate drive of the output NMOS. M11 feeds v2, where M13 is
diode-connected through Rz with Cz on its gate. v2 therefore shows the impedance
(1 + s Rz Cz)/Gmb1, whose zero near 370 kHz cancels the pole of o3. M14 copies v2 into o3 at
Gmb2:Gmb1 = 2:3 (M14:M13 = 4:6), and M12, driven from pg, pushes o3 the other way.

Stage 3 is class AB. The lvt PMOS (Gmf, gate o1) shares its gate with M11, so its quiescent current
is set by ratio, about 12 times M11's. The NMOS (GmL, gate o3) takes whatever o3 gives it to balance
the output.

Cm (5.1 pF) has its top plate on cm. C1 (2.1 pF) on o1 and C2 (1.6 pF) on o3 set the local loop's
gain, omega_u * CL / GmL, so that its unity-gain frequency sits about 2 times above GBW at 10 nF.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Phase margin, worst of 1, 3.3, 10 nF and 0.2, 0.45, 0.7 V
     - at least 45 deg
     - 66.6
     - 77.6
     - 55.1
   * - Unity-gain bandwidth at 10 nF, worst reference level
     - at least 80 kHz
     - 290 kHz
     - 221 kHz
     - 357 kHz
   * - 1 % settling of a 200 mV step into 10 nF
     - at most 25 us
     - 7.65 us
     - 8.75 us
     - 6.50 us
   * - Static error from the best-fit line, 1.7 V
     - at most 0.5 mV
     - 0.0003 mV
     - 0.0005 mV
     - 0.018 mV
   * - Kickback recovery to 0.25 mV, 10 nF
     - at most 4.5 us
     - 2.08 us
     - 1.29 us
     - 1.99 us
   * - Ringing 20 to 25 us after a 10 mV step
     - at most 0.1 mV
     - under 1e-6 mV
     - under 1e-6 mV
     - under 1e-6 mV
   * - Ready after a 2 us supply ramp (1 ms ramp: 0 at every corner)
     - at most 50 us
     - 7.2 us
     - 14.9 us
     - 5.7 us
   * - Local loop margin, 1 nF (project row)
     - at least 45 deg
     - 42.3
     - 30.0
     - 50.1
   * - Kickback recovery, 1 nF (project row)
     - at most 4.5 us
     - 3.42 us
     - 4.82 us
     - 2.26 us
   * - Output noise at 10 kHz (stretch)
     - at most 200 nV/rtHz
     - 164
     - 152
     - 170
   * - Slew rate into 10 nF, slower edge (stretch)
     - at least 0.15 V/us
     - 0.129
     - 0.082
     - 0.178

Offset sigma is 2.01 mV over 30 fixed-seed mismatch samples at tt (limit 3 mV), and quiescent power
is 0.256 mW at tt (limit 1.05 mW).

Current split and budgets
-------------------------

The split comes from an operating-point run of the same netlists at a 0.45 V input, outside signoff.

.. list-table::
   :header-rows: 1

   * - Block
     - Plan (ceiling)
     - tt
     - ss_cold
     - ff_hot
   * - bias
     - 10 uA
     - 5.7 uA
     - 4.1 uA
     - 7.6 uA
   * - stage1
     - 60 uA
     - 15.5 uA
     - 10.6 uA
     - 21.2 uA
   * - stage2
     - 20 uA
     - 14.7 uA
     - 11.6 uA
     - 18.8 uA
   * - stage3
     - about 200 uA
     - 106 uA
     - 88 uA
     - 132 uA

At tt, Gm1 is 7.2 uS, GBW = Gm1/Cm is 222 kHz, GmL is 1.84 mS and the local loop crosses at
5.3 MHz (1 nF), 1.76 MHz (3.3 nF) and 0.65 MHz (10 nF) with 42.3, 66.1 and 62.6 degrees.

Departures from the plan
------------------------

- C1 and C2 are added on o1 and o3. Without them the local loop's gain is set by parasitics and its
  unity-gain frequency lands far above P1 to P3 (see the design failures).
- The current buffer's local loop is a common-source lvt amplifier with a res_high_po load rather
  than the paper's arrangement, because the folding node sits at 0.39 to 0.50 V and a sense device
  with its gate there fits the 1.7 V headroom. Its gain is set by the drop across R1 and R2.
- Stage 2 has no nb or pb port. The active zero is Rz from v2 to M13's gate with Cz on that gate, and
  M14 copies v2 into o3.
- The output stage runs at 106 uA at tt, under the plan's 200 uA, and GmL is 1.84 mS against the
  budget of 2 mS. A larger output current raises the local loop's gain, which the margin at 1 nF
  cannot absorb.
- The stage-1 loads, cascodes, tail, M11, M12, the output PMOS and the bias mirror are lvt. The
  pfet_01v8 threshold of 1.17 V at ss_cold leaves no room under o1 and pg, and keeps the bias from
  starting below 1.7 V.
- I_tail/Gm1 is 0.13 V, under the 0.15 V of the plan, because a larger tail raises GBW at ff_hot
  beyond what the 10 nF margin allows. The slew row (stretch) misses at tt and ss_cold.
- nc is generated by the bias but not used by the core.

From 0.35 um to SKY130
----------------------

The paper's 2 V, 0.35 um design is carried over with these changes. Intrinsic gain per device is
lower, so the stage-1 load is cascoded (pc). Headroom at 1.7 V is short, so the input pair and every
PMOS whose gate sets a high-impedance node are lvt. Cm, Cz, C1 and C2 are MIM (cap_mim_m3_1), and Rz,
R1, R2 and the degeneration resistors are res_high_po. The paper's GBW of about 1 MHz drops to about
0.25 MHz, because the local loop's poles in SKY130 sit near 10 to 20 MHz and the loop has to stay
stable down to 1 nF.

Simulator tolerance
-------------------

All runs use reltol = 1e-5. The sub-millivolt figures were run once more at reltol = 1e-6, at tt, with
``signoff sim`` on a copy of the configuration. Kickback recovery, dip and residual at 1, 3.3 and
10 nF moved by less than 0.1 %, the linearity and offset figures did not move, and the ringing stayed
at the numerical floor (under 1e-8 mV) at both settings. The null runs (kickback with no packet,
ring with no step) are project tests that CI runs.

Mirror ratio
------------

The active-zero mirror was run once with the ratio reversed (M14:M13 = 6:4), at tt, with
``signoff sim`` on a copy of the project. The local loop at 1 nF moved from 42.3 to 47.9 degrees,
because the lower M11 current lowers the output current and so the loop's gain, and the outer margin
at 10 nF fell from 67.5 to 47.6 degrees at 0.45 V.
