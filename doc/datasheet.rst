Reference buffer datasheet
==========================

The reference buffer copies a DC reference between 0.2 and 0.7 V onto 1 to 10 nF of pad decoupling
(50 mOhm ESR) and holds it against the charge packets of the column comparators. It is a SKY130
1.8 V three-stage amplifier connected as a unity-gain follower. Compensation is current-buffer Miller
(CBMC), with the parasitic pole of the second stage cancelled by an active left-half-plane zero, as
in Yan, Mak, Law and Martins, "A 0.016-mm2 144-uW Three-Stage Amplifier Capable of Driving 1-to-15 nF
Capacitive Load With >0.95-MHz GBW", Sections IV-A to IV-E.

The core (the three stages with Cm, Cz, C1, C2 and the stage-1 resistors) is drawn in Magic. Unless a
line names another run, every figure below comes from ``signoff run signoff/refbuf.toml`` on the
extracted core, with the bias simulated from its schematic because the bias is not drawn yet.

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
devices it biases tracks 1/Rb. Its PMOS mirror is lvt so that it starts well below 1.7 V at -40 C.
A start-up device with its gate on pc injects current only while the reference is off.

Stage 1 is a PMOS-input folded cascode. The lvt input pair (48/12, 2 uA of tail at tt) feeds
the folding sinks through RF1 and RF2, two short res_high_po resistors that keep the pair's drains
about 0.1 V below the folding node, so the pair stays in saturation at a 0.2 V input. The cascode
device on the output side (M8) is a common-gate current buffer whose source is cm, the node that Cm
feeds. A common-source lvt amplifier with a res_high_po load (M6 and R2) senses cm and drives M8's
gate, which multiplies the buffer's transconductance. The load is a cascoded lvt mirror whose gate
line pg also drives the push-pull device of stage 2.

Stage 2 converts o1 into the gate drive of the output NMOS. M11 feeds v2, where M13 is
diode-connected through Rz with Cz on its gate, so v2 shows the impedance (1 + s Rz Cz)/Gmb1. M14
copies v2 into o3 at Gmb2:Gmb1 = 2:3 (M13:M14 = 18:12), and M12, driven from pg, pushes o3 the
other way.

Stage 3 is M15 (NMOS, GmL, gate o3) against M16 (lvt PMOS, gate o1). M16 shares its gate with M11,
so its quiescent current is set by ratio, about four times M11's, and M15 carries the same
current. M16 does not swing with the load,
so the stage sources more than its quiescent current only by M15 backing off (see Open items).

Cm (10.7 pF, 37 MIM units) has its top plate on cm. C1 (4.4 pF, 15 units) on o1 returns to vdd, because
o1 drives PMOS gates; C2 (4.6 pF, 16 units) on o3 returns to vss, because o3 drives an NMOS gate.
C1 and C2 set the local loop's gain, so that its unity-gain frequency sits about 2 times above GBW
at 10 nF and below P1 to P3 at 1 nF.

Current split
-------------

From an operating-point run of the schematic netlists at a 0.45 V input (scratch netlist of the
committed stages, outside signoff). Stage 1 counts the tail, the loads and the two regulation
amplifiers; stage 2 counts M11 and M12; stage 3 counts M16.

.. list-table::
   :header-rows: 1

   * - Block
     - Target
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
   * - bias
     - 10 uA
     - 5.7 uA
     - 4.1 uA
     - 7.6 uA
     - 6.5 uA
   * - stage1
     - 60 uA
     - 21.5 uA
     - 14.9 uA
     - 29.1 uA
     - 21.6 uA
   * - stage2
     - 20 uA
     - 40.4 uA
     - 27.7 uA
     - 56.2 uA
     - 48.9 uA
   * - stage3
     - about 200 uA
     - 95 uA
     - 69 uA
     - 131 uA
     - 115 uA

Stage 2 runs above its 20 uA target because its current sets P1 = Gmb1/Cz, the pole that limits the
local loop at 1 nF. Stage 3 runs at about half of its target: with the output devices as they are,
a larger quiescent current raises the local loop's gain at 1 nF, and the class-AB stages that would
have put the current to use fell into a limit cycle (see the design failures). Stage 1 runs well
under its target: its tail (2 uA) is set by offset and GBW, and its folded branches (4.3 uA each)
by the current buffer. Quiescent power is 0.283 mW at tt, against 1.05 mW.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
   * - Phase margin, worst of 1, 3.3, 10 nF and 0.2, 0.45, 0.7 V
     - at least 45 deg
     - 68.6
     - 73.3
     - 64.2
     - 69.6
   * - Gain margin of the loop, worst
     - printed
     - 12.3 dB
     - 14.5 dB
     - 10.4 dB
     - 11.7 dB
   * - Unity-gain bandwidth at 10 nF, worst reference level
     - at least 80 kHz
     - 223 kHz
     - 181 kHz
     - 268 kHz
     - 202 kHz
   * - 1 % settling of a 200 mV step into 10 nF
     - at most 25 us
     - 13.4 us
     - 19.1 us
     - 10.2 us
     - 13.2 us
   * - Static error from the best-fit line, 1.7 V
     - at most 0.5 mV
     - 0.0003 mV
     - 0.0009 mV
     - 0.0014 mV
     - 0.017 mV
   * - Kickback recovery to 0.25 mV, 10 nF
     - at most 4.5 us
     - 2.61 us
     - 3.06 us
     - 2.25 us
     - 2.58 us
   * - Ringing 20 to 25 us after a 10 mV step
     - at most 0.1 mV
     - under 1e-6 mV
     - under 1e-5 mV
     - under 1e-6 mV
     - under 1e-6 mV
   * - Ready after a 2 us or 1 ms supply ramp, 10 nF
     - at most 50 us
     - 18.8 us
     - 26.4 us
     - 14.4 us
     - 18.4 us
   * - Local loop margin, 1 to 10 nF, three levels (project row)
     - at least 45 deg
     - 55.0
     - 52.0
     - 56.1
     - 49.4
   * - PSRR at 1 kHz, 10 nF (project row)
     - at least 60 dB
     - 71.0 dB
     - 68.3 dB
     - 72.5 dB
     - 68.3 dB
   * - PSRR at 100 kHz, 10 nF
     - printed
     - 32.1 dB
     - 29.8 dB
     - 33.9 dB
     - 29.5 dB
   * - 1 % settling of the 0.2 to 0.7 V steps, 1 nF (project row)
     - at most 25 us
     - 6.7 us
     - 11.9 us
     - 4.2 us
     - 6.3 us
   * - Ready after a supply ramp, 1 nF, three levels (project row)
     - at most 50 us
     - 10.0 us
     - 15.3 us
     - 7.6 us
     - 9.9 us
   * - Kickback recovery, 1 nF (project row)
     - at most 4.5 us
     - not recovered
     - not recovered
     - 3.70 us
     - not recovered
   * - Kickback recovery, 3.3 nF (project row)
     - at most 4.5 us
     - 2.13 us
     - 3.40 us
     - 1.59 us
     - 2.02 us
   * - Kickback rebound, worst of 1, 3.3, 10 nF (project row)
     - at most 25 %
     - 54.4 %
     - 74.9 %
     - 90.5 %
     - 46.6 %
   * - Output noise at 10 kHz (stretch)
     - at most 200 nV/rtHz
     - 142
     - 131
     - 148
     - 159
   * - Slew rate into 10 nF, slower edge (stretch)
     - at least 0.15 V/us
     - 0.052
     - 0.037
     - 0.066
     - 0.052

Offset sigma is 1.37 mV over 30 fixed-seed mismatch samples at tt (limit 3 mV). Quiescent power is
0.283 mW at tt (limit 1.05 mW). At 1 nF the kickback packets of one sign are not back within 0.25 mV
before the next packet at tt, ss_cold and fs_hot (0.34, 1.15 and 0.32 mV left), so recovery has no
value there.

Mismatch
--------

Every mismatch figure uses 30 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - Limit
     - Result
   * - Offset sigma at 0.45 V
     - tt
     - at most 3 mV
     - 1.37 mV
   * - Offset sigma at 0.2 and 0.7 V
     - tt
     - at most 3 mV
     - 1.37 and 1.38 mV
   * - Offset sigma at 0.2 and 0.7 V
     - ss_cold
     - at most 3 mV
     - 1.49 and 1.53 mV
   * - Offset sigma at 0.2 and 0.7 V
     - fs_hot
     - at most 3 mV
     - 1.39 and 1.34 mV
   * - Static error, every sample
     - fs_hot, 1.7 V
     - at most 0.5 mV
     - 0.131 mV worst
   * - Phase margin, every sample
     - ff_hot, 10 nF, 0.7 V
     - at least 45 deg
     - 62.2 deg worst

Headroom
--------

``make headroom`` runs an operating point of the follower with ``signoff sim --schematic`` at each
corner with the input at 0.2 and 0.7 V, and lists Vds - Vdsat for every MOSFET. BSIM4's Vdsat does not
fall below about 2kT/q in weak inversion, so the margin is taken against the larger of Vdsat and
4kT/q (80 mV at -40 C, 104 mV at 27 C, 124 mV at 85 C). The start-up device, which is meant to be
off, is left out. The worst device at each point:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V input
     - 0.7 V input
   * - tt
     - M9, 89 mV
     - M9, 88 mV
   * - ss_cold
     - M9, 75 mV
     - M9, 74 mV
   * - ff_hot
     - M4 and M3, 49 mV
     - M4 and M3, 49 mV
   * - fs_hot
     - M9C, 43 mV
     - M9C, 44 mV

Two devices stay under 50 mV. The folding sinks M3 and M4 keep 49 mV at ff_hot: RF1 and RF2 trade
the sinks' room at ff_hot against the input pair's at fs_hot (52 mV at a 0.2 V input), and 16 um of
res_high_po is where the two meet. The diode-side load cascode M9C keeps 43 mV at fs_hot, where the
lvt load runs at its lowest Vsg; it is the diode of the mirror, so its margin moves no output
resistance. Static error is 0.0014 mV at ff_hot and 0.017 mV at fs_hot. The output-side load
cascode M10C keeps 296 mV or more at every point.

Crossings
---------

The block benches were run once, outside CI, at the crossings of the specification's ranges, on a
scratch netlist of the committed schematics (no extraction): ss at 1.7 V and 85 C; ff at 1.7 V and
85 C; ff at 1.7 V and -40 C with high passives; ss at 1.9 V and 85 C with low passives.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.7 V, 85 C
     - ff, 1.7 V, 85 C
     - ff, 1.7 V, -40 C, high
     - ss, 1.9 V, 85 C, low
   * - Phase margin, 10 nF, 0.2 and 0.7 V
     - 60.5 deg
     - 66.5 deg
     - 74.6 deg
     - 52.7 deg
   * - Local loop margin, 1 nF, 0.2 and 0.7 V
     - 62.6 deg
     - 61.0 deg
     - 60.6 deg
     - 67.0 deg
   * - Kickback recovery, 10 nF
     - 2.75 us
     - 2.73 us
     - 3.06 us
     - 2.35 us
   * - Kickback recovery, 1 nF
     - 3.69 us
     - 4.05 us
     - not recovered
     - 2.32 us
   * - Static error
     - 0.0005 mV
     - 0.0013 mV
     - 0.0002 mV
     - 0.0007 mV
   * - Worst Vds - Vdsat
     - M3, M4, 91 mV
     - M3, M4, 53 mV
     - M9, 74 mV
     - M15, 83 mV

Every binding row holds at the crossings. The thinnest is the phase margin at ss, 1.9 V, 85 C with
low passives (52.7 degrees at 0.2 V and 10 nF on the schematic, 56.4 degrees on the extracted core
with ``signoff sim`` on a copy of the configuration that adds the corner), where GBW is highest. The kickback at 1 nF with
fast, cold devices and high passives fails as it does at ss_cold; it is covered by the pending
project row.

Simulator tolerance
-------------------

All runs use reltol = 1e-5. The sub-millivolt benches were run once more at reltol = 1e-6, at tt, with
``signoff sim`` on a copy of the configuration. Kickback recovery, dip, residual and rebound at 1, 3.3
and 10 nF moved by 1.4 % or less (run twice in this issue, the second time on the final sizes),
linearity and offset did not move, and the ringing stayed at the numerical floor (under 2e-7 mV)
at both settings. The null runs (kickback with no packet, ring with no
step) are project tests that CI runs.

Layout
------

.. image:: core_layout.png

``make layout`` runs layout/core.tcl in Magic and writes build/layout/core.gds; ``make layout-png``
redraws the picture above from it (layout/core_png.py). The core takes 60,746 um2. The input pair
is two rows of 12/12 units in common centroid (D A B B A D over D B A A B D) with shorted dummies in
its own guard ring; the sinks, the load mirror and the 2:3 mirror are interdigitated unit cells;
every capacitor is an array of one 12 x 12 um MIM unit; Rz and the stage-1 resistors are unit
segments in series. ``signoff run signoff/core.toml`` passes DRC (KLayout and Magic), LVS and
extraction (2.6 pF of wiring capacitance). The drawn wiring costs the local loop about 10 degrees at 1 nF
against the schematic, mostly on the zero network and on cm.

The core takes 0.061 mm2, against a target of 0.03 mm2. The MIM arrays take most of it, and the
wiring channel between the device rows is not compacted.

From 0.35 um to SKY130
----------------------

The paper's 2 V, 0.35 um design is carried over with these changes. Intrinsic gain per device is
lower, so the stage-1 load is cascoded (pc). Headroom at 1.7 V is short, so the input pair and every
PMOS whose gate sets a high-impedance node are lvt, and the folding node is split by RF1 and RF2 to
leave the pair room at 0.2 V. Cm, Cz, C1 and C2 are MIM (cap_mim_m3_1), and Rz, R1, R2, RF1, RF2 and
the degeneration resistors are res_high_po. The paper's GBW of about 1 MHz drops to about 0.22 MHz,
because the local loop's poles in SKY130 sit near 10 to 20 MHz and the loop has to stay stable down
to 1 nF. C1 and C2 are added on o1 and o3 to set the local loop's gain, which the paper's parasitics
set.

Open items
----------

The list that CI prints, signoff/pending, is the authority. At the time of this run it holds the
real-number model, kickback recovery at 1 nF and ss_cold, the kickback rebound (finding J: the output
stage is not class AB), the core's own local-loop row (the bias is not drawn), the reversed-mirror
fault (caught by LVS, not by a simulated row) and the plain-Miller fault.
