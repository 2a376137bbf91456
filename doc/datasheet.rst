Reference buffer datasheet
==========================

The reference buffer copies a DC reference between 0.2 and 0.7 V onto 1 to 10 nF of pad decoupling
(50 mOhm ESR) and holds it against the charge packets of the column comparators. It is a SKY130
1.8 V three-stage amplifier connected as a unity-gain follower. Compensation is current-buffer Miller
(CBMC), with the parasitic pole of the second stage cancelled by an active left-half-plane zero, as
in Yan, Mak, Law and Martins, "A 0.016-mm2 144-uW Three-Stage Amplifier Capable of Driving 1-to-15 nF
Capacitive Load With >0.95-MHz GBW", Sections IV-A to IV-E.

The core (the three stages with Cm, Cz, C1, C2 and the stage-1 resistors) is drawn in Magic. Every
figure below says where it comes from:

- extraction: ``signoff run signoff/refbuf.toml`` on the extracted core, with the bias simulated from
  its schematic because the bias is not drawn yet. This is the source unless a line names another.
- schematic: the committed schematics, through ``signoff sim --schematic`` or a named scratch netlist.
- model: the real-number model (see Model), fitted on the extracted core at the same corner.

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

From an operating-point run of the schematic netlists at a 0.45 V input (schematic, a scratch netlist
of the committed stages outside signoff). Stage 1 counts the tail, the loads and the two regulation
amplifiers, stage 2 counts M11 and M12, and stage 3 counts M16.

.. list-table::
   :header-rows: 1

   * - Block
     - Specification
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - Reason for the departure
   * - bias
     - about 10 uA
     - 5.7 uA
     - 4.1 uA
     - 7.6 uA
     - 6.5 uA
     - The beta multiplier runs about 1 uA a branch, which is all its users need.
   * - stage1
     - 60 uA at most
     - 21.5 uA
     - 14.9 uA
     - 29.1 uA
     - 21.6 uA
     - Within its ceiling. More folded current raises the offset through the sinks and loads.
   * - stage2
     - 20 uA at most
     - 40.4 uA
     - 27.7 uA
     - 56.2 uA
     - 48.9 uA
     - Over its ceiling, because its current sets P1 = Gmb1/Cz, the pole that limits the local
       loop at 1 nF.
   * - stage3
     - about 200 uA
     - 95 uA
     - 69 uA
     - 131 uA
     - 115 uA
     - Half the budget. With this class-A output a larger current raises the local loop's gain at
       1 nF faster than its margin allows (see the design failures).

Stage 1 is set by offset and GBW: a 2 uA tail and folded branches of 4.3 uA each for the current
buffer. Quiescent power is 0.283 mW at tt (extraction), against a limit of 1.05 mW. The output stage's
own current is held by the project row output_quiescent (160 to 240 uA at tt, from a transient),
which is not met and stands in the pending list. The quiescent bench reads 91.8, 65.8, 126 and
109 uA at tt, ss_cold, ff_hot and fs_hot on the extraction, and over 30 fixed-seed mismatch samples
79.1 to 101 uA at tt (sigma 5.6 uA), 54.2 to 73.7 uA at ss_cold, 112 to 137 uA at ff_hot and 96.0 to
118 uA at fs_hot (``signoff sim`` of the quiescent bench with 30 samples at each corner, on a copy of
the configuration that adds a stretch row for the spread).

Results
-------

The figures below come from ``signoff run signoff/refbuf.toml`` on the extracted core. The ringing
comes from ``signoff sim signoff/refbuf.toml ring kickback power --corner tt,ss_cold,ff_hot,fs_hot``
on the same drawing. The kickback rows at 1 and 3.3 nF and the rebound are read from the kickback
runs, because signoff gives those rows no value while a 1 nF packet stays open.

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
     - 65.8
     - 71.3
     - 60.8
     - 67.1
   * - Gain margin of the loop, worst
     - printed
     - 11.7 dB
     - 14.1 dB
     - 9.8 dB
     - 11.2 dB
   * - Unity-gain bandwidth at 10 nF, worst reference level
     - at least 80 kHz
     - 230 kHz
     - 185 kHz
     - 277 kHz
     - 208 kHz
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
     - 2.76 us
     - 3.20 us
     - 2.42 us
     - 2.78 us
   * - Ringing 20 to 25 us after a 10 mV step, worst of 1, 3.3, 10 nF and three levels
     - at most 0.1 mV
     - 2.1e-6 mV
     - 1.5e-5 mV
     - 9e-7 mV
     - 2.3e-6 mV
   * - Ready after a 2 us or 1 ms supply ramp, 10 nF
     - at most 50 us
     - 18.8 us
     - 26.4 us
     - 14.4 us
     - 18.4 us
   * - Local loop margin, 1 to 10 nF, three levels (project row)
     - at least 45 deg
     - 59.7
     - 56.3
     - 61.2
     - 55.0
   * - PSRR at 1 kHz, 10 nF (project row)
     - at least 60 dB
     - 70.8 dB
     - 68.2 dB
     - 72.3 dB
     - 68.1 dB
   * - PSRR at 100 kHz, 10 nF
     - printed
     - 31.9 dB
     - 29.6 dB
     - 33.7 dB
     - 29.3 dB
   * - 1 % settling of the 0.2 to 0.7 V steps, 1 nF (project row)
     - at most 25 us
     - 6.8 us
     - 11.9 us
     - 4.6 us
     - 6.4 us
   * - 1 % settling of the 0.2 to 0.7 V steps, 10 nF (project row)
     - at most 25 us
     - 19.3 us
     - 27.3 us, missed
     - 14.6 us
     - 18.9 us
   * - Overshoot of the 0.2 to 0.7 V steps, worst of 1 and 10 nF (project row)
     - at most 10 %
     - 27.4 %, missed
     - 29.1 %, missed
     - 23.9 %, missed
     - 23.7 %, missed
   * - Output stage quiescent current (project row, tt alone)
     - 160 to 240 uA
     - 91.8 uA, missed
     - 65.8 uA
     - 126 uA
     - 109 uA
   * - Ready after a supply ramp, 1 nF, three levels (project row)
     - at most 50 us
     - 10.0 us
     - 15.4 us
     - 7.6 us
     - 9.9 us
   * - Kickback recovery, 1 nF (project row)
     - at most 4.5 us
     - not recovered
     - not recovered
     - 3.48 us
     - 4.97 us, missed
   * - Kickback recovery, 3.3 nF (project row)
     - at most 4.5 us
     - 2.09 us
     - 3.20 us
     - 1.63 us
     - 2.02 us
   * - Kickback rebound, worst of 1, 3.3, 10 nF (project row)
     - at most 25 %
     - 51.8 %, missed
     - 69.6 %, missed
     - 77.1 %, missed
     - 97.2 %, missed
   * - Model's 1 % settling time against the transistors', 200 mV step, 10 nF (model)
     - at most 15 %
     - 4.1 %
     - 0.7 %
     - 3.5 %
     - 5.0 %
   * - Model's kickback recovery, last of ten packets, 10 nF (model, project row)
     - at most 4.5 us
     - 2.46 us
     - 1.74 us
     - 2.19 us
     - 1.58 us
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

Offset sigma is 2.07 mV over 30 fixed-seed mismatch samples at tt (limit 3 mV). Quiescent power is
0.283 mW at tt (limit 1.05 mW). At 1 nF the kickback packets of one sign are not back within 0.25 mV
before the next packet at tt and ss_cold (0.28 and 1.11 mV left), so recovery has no value there. At
fs_hot they are back after 4.97 us, which misses the limit. The output stage's quiescent current at
ss_cold, ff_hot and fs_hot comes from the quiescent run in Current split, because the project row
names tt alone.

Loop dynamics per corner
------------------------

The buffer has two loops. The local loop runs from out through Cm into cm, through the current buffer to o1,
and through stages 2 and 3 back to out. The outer loop is the unity-gain follower. Every figure here comes
from the extracted core with the bias simulated from its schematic, except the pole estimates, which come
from the schematics. Where a figure was taken at the three reference levels (0.2, 0.45 and 0.7 V), the table
gives the worst of the three and names its level in parentheses.

Local loop
~~~~~~~~~~

The lfl bench breaks the local loop between out and cmo and keeps the follower closed for bias. Each row
gives the crossover and the margin at the level with the least margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover, 1 nF
     - Margin, 1 nF
     - Crossover, 10 nF
     - Margin, 10 nF
   * - tt
     - 4.02 MHz
     - 59.7 deg (0.45 V)
     - 453 kHz
     - 62.6 deg (0.2 V)
   * - ss_cold
     - 3.61 MHz
     - 56.3 deg (0.2 V)
     - 395 kHz
     - 61.8 deg (0.7 V)
   * - ff_hot
     - 4.53 MHz
     - 61.2 deg (0.45 V)
     - 520 kHz
     - 63.3 deg (0.2 V)
   * - fs_hot
     - 4.08 MHz
     - 55.0 deg (0.45 V)
     - 450 kHz
     - 63.6 deg (0.2 V)

Extraction, from the lfl bench of ``signoff run signoff/refbuf.toml`` (its 1 and 10 nF points at the
three levels). The crossover falls about nine times from 1 to 10 nF. At 10 nF it sits 1.9 to 2.1 times
above the GBW at 0.45 V, and the margin is 2 to 9 degrees higher than at 1 nF.

Non-dominant poles
~~~~~~~~~~~~~~~~~~

The local loop's non-dominant poles are P1 = Gmb1/Cz and P2 = 1/(Rz Cpb) from the zero network of stage 2,
and P3 = Gma/Cm at cm. They were estimated on the schematic operating point at a 0.45 V input and 10 nF, from
scratch benches outside the committed configuration, run with ``signoff sim --schematic``. One lists every
device after an operating point, as the headroom bench does. The other two are the lfl bench with the
voltages at cm and cmo saved, and with v2 and o1 saved.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gmb1
     - Cz
     - Rz
     - Cpb
     - Gma
     - Cm
   * - tt
     - 445 uS
     - 1.18 pF
     - 320 kOhm
     - 72.4 fF
     - 1.70 mS
     - 10.9 pF
   * - ss_cold
     - 375 uS
     - 1.34 pF
     - 365 kOhm
     - 73.8 fF
     - 1.38 mS
     - 12.4 pF
   * - ff_hot
     - 516 uS
     - 1.04 pF
     - 273 kOhm
     - 72.3 fF
     - 1.99 mS
     - 9.57 pF
   * - fs_hot
     - 461 uS
     - 1.18 pF
     - 320 kOhm
     - 71.7 fF
     - 1.39 mS
     - 10.9 pF

The inputs were obtained as follows:

- Gmb1 is the gm of M13 at the operating point.
- Cz (4 units) and Cm (37 units) use the MIM area capacitance and edge bias of the corner's capacitor
  parameters (2.00, 2.23 and 1.78 fF/um2 at nominal, high and low). They agree with the simulator's own
  capacitor values.
- Rz is the res_high_po sheet resistance of the corner (325, 370 and 277 Ohm/sq) times 345/0.35. The simulator
  gives 4 to 11 % more, because its value includes the head resistance, the width bias and the temperature.
- Cpb is cgg of M13 and M14 plus cdd of M11 and M13 at the operating point. ngspice reports cdd without the
  overlap and junction terms, so it is near zero in saturation, and Cpb is in practice the two gate
  capacitances.
- Gma is 1/\|Z(cm)\| at 1 MHz, with Z(cm) = v(cm)/(s Cm (v(cmo) - v(cm))) from an AC run with the local loop
  broken between out and cmo. Z(cm) is resistive there (within 1.1 degrees).

.. list-table::
   :header-rows: 1

   * - Corner
     - P1
     - P2
     - P3
     - Stage-2 pair
   * - tt
     - 59.9 MHz
     - 6.86 MHz
     - 24.8 MHz
     - 21.9 MHz, Q 2.5
   * - ss_cold
     - 44.7 MHz
     - 5.92 MHz
     - 17.8 MHz
     - 17.6 MHz, Q 2.3
   * - ff_hot
     - 79.4 MHz
     - 8.06 MHz
     - 33.0 MHz
     - 27.3 MHz, Q 2.6
   * - fs_hot
     - 62.1 MHz
     - 6.93 MHz
     - 20.3 MHz
     - 22.0 MHz, Q 2.6

Schematic, from the scratch benches above. Note that P1 lies above P2 at every corner, so the two do not act
as separate real poles. Solved together, with Cz and the gate of M13 on vx and the rest of the capacitance on
v2, they form the complex pair in the last column. An AC run of v2 against o1 on the same schematic peaks
within 5 % of that frequency, and three to four times lower than the lossless pair would. Read as two real
poles, P1 and P2 overstate the phase lag at the 1 nF crossover by about 20 degrees, so use the pair when you
budget that margin. With the overlap and junction capacitances added to Cpb and the simulator's Rz, P2 moves
to 7.2 to 9.9 MHz.

P3 and the pair sit 4.9 to 7.3 times above the extracted local loop's crossover at 1 nF. They are
closest to it at ss_cold and fs_hot (4.9 and 5.0 times), the two corners with the least local margin. On
the extracted core Gma reads 7 to 8 % lower, which moves P3 to 16.4 to 30.6 MHz (the same AC run without
``--schematic``, on the current drawing).

Outer loop
~~~~~~~~~~

Each figure is the lowest of the three levels, and the level named is where that figure occurs.

.. list-table::
   :header-rows: 1

   * - Corner
     - UGB, 1 nF
     - Phase margin, 1 nF
     - Gain margin, 1 nF
     - UGB, 10 nF
     - Phase margin, 10 nF
     - Gain margin, 10 nF
   * - tt
     - 192 kHz (0.7 V)
     - 87.9 deg (0.2 V)
     - 20.5 dB (0.2 V)
     - 230 kHz (0.7 V)
     - 65.8 deg (0.2 V)
     - 11.7 dB (0.2 V)
   * - ss_cold
     - 154 kHz (0.7 V)
     - 90.3 deg (0.2 V)
     - 23.3 dB (0.2 V)
     - 185 kHz (0.7 V)
     - 71.3 deg (0.2 V)
     - 14.1 dB (0.2 V)
   * - ff_hot
     - 236 kHz (0.7 V)
     - 84.8 deg (0.2 V)
     - 17.8 dB (0.2 V)
     - 277 kHz (0.7 V)
     - 60.8 deg (0.2 V)
     - 9.8 dB (0.2 V)
   * - fs_hot
     - 178 kHz (0.2 V)
     - 86.9 deg (0.2 V)
     - 19.3 dB (0.2 V)
     - 208 kHz (0.2 V)
     - 67.1 deg (0.45 V)
     - 11.2 dB (0.45 V)

Extraction, from the loop bench of ``signoff run signoff/refbuf.toml`` (its 1 and 10 nF points at the
three levels). The phase margin is lowest at 10 nF, at 0.2 V except at fs_hot, and ff_hot is the worst
corner for both margins at either load.

Figures of merit
~~~~~~~~~~~~~~~~

FOM_S = GBW CL/P and FOM_L = SR CL/P are taken at CL = 10 nF. GBW is the UGB at 10 nF and 0.45 V from the loop
run above. SR is the slew bench's rate on its slower edge, which is the rising edge at every corner. P is the
quiescent power from the power bench at the corner's supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - GBW
     - SR
     - P
     - FOM_S (MHz pF/mW)
     - FOM_L ((V/us) pF/mW)
   * - tt
     - 232 kHz
     - 0.052 V/us
     - 0.283 mW
     - 8,200
     - 1,830
   * - ss_cold
     - 190 kHz
     - 0.037 V/us
     - 0.189 mW
     - 10,050
     - 1,970
   * - ff_hot
     - 278 kHz
     - 0.066 V/us
     - 0.411 mW
     - 6,770
     - 1,610
   * - fs_hot
     - 217 kHz
     - 0.052 V/us
     - 0.311 mW
     - 6,970
     - 1,660
   * - Paper, Table V, 10 nF
     -
     -
     -
     - 73,611
     - 20,833

Extraction. GBW comes from the loop run above and SR from the slew bench of ``signoff run
signoff/refbuf.toml`` at 10 nF. P comes from ``signoff sim signoff/refbuf.toml ring kickback power
--corner tt,ss_cold,ff_hot,fs_hot``, because the quiescent-power row names tt alone and ``--corner``
runs the power bench at the other three corners.

FOM_S is 7.3 to 11 times below the paper's and FOM_L 10.6 to 13 times. At tt the buffer draws about twice
the paper's 144 uW. Its GBW is under a quarter of the paper's (above 0.95 MHz by its title), for the
reasons given in From 0.35 um to SKY130. The rising edge is limited by the class-A output. The falling edge
of the same slew run, timed by the same 20 to 80 % rule, is 3.0 to 4.1 times faster. When you compare slew
rates with the paper, note that its way of combining the two edges was not checked here.

Mismatch
--------

Every mismatch figure uses 30 fixed-seed samples on the extracted core, from ``signoff run
signoff/refbuf.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - Limit
     - Result
   * - Offset sigma at 0.45 V
     - tt
     - at most 3 mV
     - 2.07 mV
   * - Offset sigma at 0.2 and 0.7 V
     - tt
     - at most 3 mV
     - 2.06 and 2.08 mV
   * - Offset sigma at 0.2 and 0.7 V
     - ss_cold
     - at most 3 mV
     - 2.18 and 2.25 mV
   * - Offset sigma at 0.2 and 0.7 V
     - fs_hot
     - at most 3 mV
     - 2.12 and 2.07 mV
   * - Static error, every sample
     - fs_hot, 1.7 V
     - at most 0.5 mV
     - 0.174 mV worst
   * - Phase margin, every sample
     - ff_hot, 10 nF, 0.7 V
     - at least 45 deg
     - 57.4 deg worst
   * - Local loop margin, every sample (not a CI row)
     - ss_cold and fs_hot, 1 nF, 0.2 and 0.7 V
     - at least 45 deg
     - 53.7 deg worst

The local loop under mismatch was run once, outside CI, with ``signoff sim`` of the lfl bench on a
copy of the configuration that adds a stretch row with 30 samples at the two corners with the least
local margin (extraction of the current drawing). Its sigma is 1.1 to 1.7 degrees.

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

The loop, local-loop, kickback and start-up benches were run once, outside CI, at the crossings of
the specification's ranges, on the extracted core of the current drawing with the bias from its
schematic. The runs used ``signoff sim`` on a copy of the configuration that adds five corners: ss at
1.7 V and 85 C; ff at 1.7 V and 85 C; ff at 1.7 V and -40 C with high passives; ss at 1.9 V and 85 C
with low passives; sf at 1.7 V and -40 C. The loop and local-loop benches ran at 1 and 10 nF with vref
at 0.2 and 0.7 V, and their figures are the worst of the two levels. The kickback bench ran at 1 and
10 nF. Start-up is the 2 us ramp, and every 1 ms ramp is ready at its end.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.7 V, 85 C
     - ff, 1.7 V, 85 C
     - ff, 1.7 V, -40 C, high
     - ss, 1.9 V, 85 C, low
     - sf, 1.7 V, -40 C
   * - Phase margin, 10 nF
     - 59.8 deg
     - 66.6 deg
     - 74.6 deg
     - 51.8 deg
     - 64.5 deg
   * - Unity-gain bandwidth, 10 nF
     - 246 kHz
     - 209 kHz
     - 164 kHz
     - 328 kHz
     - 233 kHz
   * - Local loop margin, 1 nF
     - 58.7 deg
     - 56.0 deg
     - 55.0 deg
     - 64.0 deg
     - 61.3 deg
   * - Kickback recovery, 10 nF
     - 2.85 us
     - 2.82 us
     - 3.18 us
     - 2.44 us
     - 2.88 us
   * - Kickback recovery, 1 nF
     - 4.65 us, missed
     - not recovered
     - not recovered
     - 3.14 us
     - not recovered
   * - Ready after a 2 us ramp, 10 nF and 1 nF
     - 21.6 and 9.8 us
     - 18.5 and 9.7 us
     - 22.2 and 14.3 us
     - 16.6 and 7.6 us
     - 24.5 and 11.4 us

Every binding row holds at the crossings, and so do the local-loop and start-up rows. The thinnest
is the phase margin at ss, 1.9 V, 85 C with low passives, where GBW is highest. The kickback at 1 nF
misses at four of the five crossings, as it does at tt, ss_cold and fs_hot, and is covered by the
pending row kickback_small_load.

An earlier run on the schematic at the first four crossings gave a static error of 0.0013 mV or
less and a worst Vds - Vdsat of 53 mV (M3 and M4 at ff, 1.7 V, 85 C). Those two records were not
rerun on the extraction.

Simulator tolerance
-------------------

All runs use reltol = 1e-5. The sub-millivolt benches were run once more at tt with reltol = 1e-6, by
``signoff sim`` of the kickback, linearity and slew benches at 1, 3.3 and 10 nF on a copy of the
configuration that changes only the tolerance. Both runs are on the extracted core of the current
drawing.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - reltol = 1e-5
     - reltol = 1e-6
     - Largest change
   * - Kickback recovery, 3.3 and 10 nF
     - 2.091 and 2.764 us
     - 2.085 and 2.764 us
     - 0.30 % (3.3 nF)
   * - Kickback dip, 1, 3.3 and 10 nF
     - 23.38, 5.653 and 1.950 mV
     - 23.44, 5.651 and 1.949 mV
     - 0.24 % (1 nF)
   * - Residual before the next packet, 1, 3.3 and 10 nF
     - 0.278, 0.0163 and 0.0432 mV
     - 0.279, 0.0161 and 0.0430 mV
     - 1.4 % (3.3 nF)
   * - Kickback rebound, 1, 3.3 and 10 nF
     - 24.27, 51.76 and 51.05 %
     - 24.26, 51.48 and 51.03 %
     - 0.53 % (3.3 nF)
   * - Static error from the best-fit line, 1.7 V
     - 0.000326 mV
     - 0.000326 mV
     - 0.003 %
   * - Slew rate, 1, 3.3 and 10 nF
     - 0.134, 0.104 and 0.0517 V/us
     - 0.134, 0.104 and 0.0517 V/us
     - 0.001 %
   * - Overshoot of the 0.2 to 0.7 V steps, 1, 3.3 and 10 nF
     - 0.839, 20.60 and 27.39 %
     - 0.846, 20.60 and 27.39 %
     - 0.83 % (1 nF)

The 1 nF packets are not recovered at either setting, so that recovery has no value in either run.
Every other figure moved by 1.4 % or less. Offset and ringing were not rerun on this drawing. On the
previous drawing neither moved between the two settings, and the ringing stayed at the numerical
floor (under 2e-7 mV). The null runs (kickback with no packet, ring with no step) are project tests
that CI runs.

Plots
-----

``make plots`` draws these at tt from ``signoff sim`` runs on the extracted core and from the model
fitted in the same way (doc/plots.py).

.. image:: loop_gain.png

Loop gain of the follower at 1 and 10 nF (extraction).

.. image:: step_200mv.png

The 200 mV step into 10 nF, transistors (extraction) against the model.

.. image:: kickback_tt.png

Ten 20 pC packets on 10 nF, transistors (extraction) against the model.

Model
-----

model/refbuf.sv holds ``refbuf_model``, a real-number model of the whole follower for chip-level
simulations in Icarus Verilog (``iverilog -g2012``). It is not synthesisable and never runs in a logic
flow. It integrates its equations with a fixed step (``step_ns``, 1 ns) and contains the load
capacitor and its ESR, so that a comparator's kickback is applied as a current.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - vin
     - input real
     - Reference input in V
   * - iload
     - input real
     - Current in A drawn from vout by the load, besides the decoupling capacitor (kickback)
   * - vout
     - output real
     - Output in V, across the decoupling capacitor and its ESR

Equations
~~~~~~~~~

In small signal the model's outer loop gain is::

    T(s) = (2 pi GBW / s) E(s) L(s) / (1 + L(s))
    L(s) = w0 / s  (1 + s/wz) / (1 + s/wp)  1 / (1 + s/P1),   P1 = K wu,   |L(j wu)| = 1 at cl_fit
    E(s) = (1 + s/wa) / ((1 + s/wb) (1 + s/wq)^2)

This is equation (9) of the paper (Section IV-B), with GBW = Gm1/Cm and the complex pair set by the
local loop's unity-gain frequency wu and K, plus two parts that this core needs. The active zero
leaves a pole-zero doublet in the local loop (near 90 and 320 kHz at tt), well below P1, so the
local loop's margin at 10 nF comes mostly from the doublet and K = P1/wu reads 16 to 20 (model fit).
The input path outside the local loop holds a lead and a double pole near 2.8 MHz, which the outer
loop sees and the local loop does not. wu scales as 1/CL, as in the paper's equation (7), because the model
keeps the loop transconductance and takes the load from ``cload``. The dominant pole lies below 1 Hz
(more than 120 dB of DC gain), so the model takes it at DC: it has no static error and no offset.

In large signal the model works with the drive d, the fall of o1 below its level at rest:

- The first stage moves o1 at SR tanh(a 2 pi GBW e / SR) - a dvout/dt, where e is the error after
  E(s), a = Cm/C_o1 and SR is ``slew_up`` for a positive error and ``slew_down`` otherwise.
- Past ``drive_collapse`` (o1 below cm) the current buffer is in triode and Cm loads o1 directly,
  so o1 moves at ``slew_collapsed`` at most. d stays between ``drive_min`` and ``drive_max``.
- The output sources iq (1 + d/v_source)^2 through M16 and sinks iq (1 - s2/v_sink)^2, at most
  ``i_sink_max``, through M15 from the second stage's state s2. The stage is class A, so rising
  edges are limited by M16 and falling edges are not.
- The doublet's slow state stays within the range over which M15 responds, because stage 2
  saturates there. Without this hold, the model settled 1.4 to 1.7 times slower than the transistors
  at tt (a prototype of these equations, outside the project, against the previous drawing).

Fit
~~~

The ``model`` bench (benches/model.py) fits every parameter at the corner that signoff gives it,
from its own runs on the extracted core at a 0.45 V input and 10 nF. It shares no results with the
other benches.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - Fit
   * - gbw_hz
     - loop gain (benches/loop.sp)
     - f times abs(T), a decade and more below the crossing
   * - lfl_ugb_hz, lfl_k, doublet_pole_hz, doublet_zero_hz
     - local loop broken at cmo
     - least squares of log L over crossing/50 to 10 times the crossing
   * - input_zero_hz, input_pole_hz, input_lag_hz
     - loop gain
     - least squares of T against the model's (2 pi GBW/s) L/(1 + L), crossing/10 to 10 times
   * - cm_ratio
     - local loop broken at cmo
     - v(o1)/v(cmo) around the local loop's crossing
   * - drive_max, drive_min, drive_collapse, slew_up, slew_collapsed, slew_down
     - 0.2 to 0.7 V steps (the slew deck's stimulus)
     - o1's extremes and its rates to cm, halfway on past it, and up on the falling edge
   * - iq, v_source
     - the rising 0.2 to 0.7 V step
     - square root of the output current against the drive, a straight line while M15 is off
   * - i_sink_max
     - the falling 0.7 to 0.2 V step
     - largest sink current

The fit is checked by tests/test_model.py on synthetic responses with known values. model/params
holds one parameter set a corner, written by ``make model-params`` from the extracted core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
   * - gbw_hz
     - 176 kHz
     - 143 kHz
     - 215 kHz
     - 167 kHz
   * - lfl_ugb_hz
     - 468 kHz
     - 411 kHz
     - 541 kHz
     - 470 kHz
   * - lfl_k
     - 19.3
     - 17.5
     - 19.9
     - 16.3
   * - doublet_pole_hz, doublet_zero_hz
     - 90, 323 kHz
     - 65, 267 kHz
     - 130, 404 kHz
     - 96, 311 kHz
   * - input_zero_hz, input_pole_hz, input_lag_hz
     - 205 kHz, 258 kHz, 2.81 MHz
     - 159 kHz, 193 kHz, 3.44 MHz
     - 304 kHz, 421 kHz, 2.38 MHz
     - 208 kHz, 274 kHz, 2.27 MHz
   * - cm_ratio
     - 2.43
     - 2.43
     - 2.43
     - 2.43
   * - iq, v_source
     - 99 uA, 0.49 V
     - 71 uA, 0.37 V
     - 135 uA, 0.61 V
     - 110 uA, 0.54 V
   * - i_sink_max
     - 3.9 mA
     - 4.0 mA
     - 5.5 mA
     - 4.3 mA
   * - drive_min, drive_collapse, drive_max
     - -0.23, 0.40, 0.65 V
     - -0.22, 0.16, 0.51 V
     - -0.19, 0.58, 0.76 V
     - -0.18, 0.43, 0.64 V
   * - slew_up, slew_collapsed, slew_down
     - 0.34, 0.074, 0.74 V/us
     - 0.27, 0.050, 0.57 V/us
     - 0.48, 0.100, 0.85 V/us
     - 0.38, 0.088, 0.66 V/us

Agreement
~~~~~~~~~

The same bench runs the 200 mV step of the settling row (0.35 to 0.55 V and back, 10 nF) on the
transistors and on the model, and compares the 1 % settling times, the slower edge of each. The
figures below come from ``signoff run signoff/refbuf.toml`` (model bench): the transistors from the
extracted core, the model from its fit at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (extraction)
     - Model
     - Error
     - Model's kickback recovery
   * - tt
     - 13.43 us
     - 12.88 us
     - 4.1 %
     - 2.46 us
   * - ss_cold
     - 19.07 us
     - 18.94 us
     - 0.7 %
     - 1.74 us
   * - ff_hot
     - 10.20 us
     - 9.84 us
     - 3.5 %
     - 2.19 us
   * - fs_hot
     - 13.17 us
     - 12.51 us
     - 5.0 %
     - 1.58 us

The model's kickback recovery is the time after the last of ten 20 pC packets until vout stays
within 0.25 mV, with 50 us left after that packet so that a slow recovery is timed rather than left
open. It is held to 4.5 us by a project row, which the plain-Miller fault fails (6.5 to 7.3 us).

Kickback record
~~~~~~~~~~~~~~~

``make kickback-record`` runs the model for 2,000 packets at every corner and writes the summary in
the Kickback record page (doc/kickback_record.rst). Every packet is back within 0.25 mV before the
next one at every corner (model). The worst recovery is 2.92 us at ss_cold, the worst residual before
a packet 0.029 mV (tt), and the level held between packets drifts by 8 nV or less over the 10 ms
record. At tt the first ten packets are compared with the kickback bench on the extracted core.
The record was rerun on the parameter sets fitted on the current drawing.

.. list-table::
   :header-rows: 1

   * - Packets at tt
     - Transistors (extraction)
     - Model
   * - Recovery, packets that draw charge
     - 2.77 us
     - 2.62 us
   * - Recovery, packets that return charge
     - 2.52 us
     - 2.46 us
   * - Dip
     - 1.91 to 1.95 mV
     - 1.86 to 1.90 mV
   * - Residual before the next packet
     - -0.043 and +0.031 mV
     - -0.029 and +0.027 mV


Using the model
~~~~~~~~~~~~~~~

Include a corner's parameter file in the instance's parameter list, and add the load if it is not
10 nF::

    refbuf_model #(
    `include "model/params/tt.svh"
      , .cload(4.7e-9)
    ) reference (
        .vin (vref_in),
        .iload (kick_current),
        .vout (vref_out)
    );

Compile with ``iverilog -g2012`` and the project's root on the include path. Drive ``iload`` with
the current that the comparators draw from the reference (positive out of vout). The model starts
settled at the value of vin that it sees at its first step, and it stops with an error if a
parameter is out of range or ``step_ns`` is too coarse for the load.

The model holds no supply, so it gives no PSRR, noise, offset, mismatch or start-up, and it does not
move with temperature inside a corner: take the parameter set of the corner instead. It was
compared with the transistors at 10 nF only. After a packet that draws charge its ringing is about
four fifths of the transistors' at tt (second swing 0.30 mV against 0.38 mV, from the model and
kickback benches of ``signoff run signoff/refbuf.toml``). Both second swings leave the 0.25 mV band,
so both recoveries end with that swing, and in the kickback record the model's reads 2.62 us against
the transistors' 2.77 us. After a packet that returns charge the two ring alike (2.46 us against
2.52 us).

Layout
------

.. image:: core_layout.png

``make layout`` runs layout/core.tcl in Magic and writes build/layout/core.gds; ``make layout-png``
redraws the picture above from it (layout/core_png.py). The core takes 67,273 um2. The input pair
is two rows of 12/12 units in common centroid (D A B B A D over D B A A B D) with shorted dummies in
its own guard ring; the sinks, the load mirror and the 2:3 mirror are interdigitated unit cells;
every capacitor is an array of one 12 x 12 um MIM unit; Rz and the stage-1 resistors are unit
segments in series. Cz sits in a capacitor row of its own under its trunk, the Cm rows come before
C2 and C1, and the nb track runs between the vx and v2 tracks. This keeps vx away from o3, vx away
from v2 and the cm trunk off the plates of C1 and C2, as the design failures explain in "Wiring on
the zero network".

``signoff run signoff/core.toml`` passes DRC (KLayout and Magic), LVS and extraction (2.6 pF of
wiring capacitance). Its local-loop row at 1 nF and 0.45 V (extracted core, bias from its schematic)
reads 59.7, 56.4 and 61.2 degrees at tt, ss_cold and ff_hot. The drawn core now costs the local loop
about 5 degrees at 1 nF against the schematic: 56.4 against 61.3 degrees at ss_cold and 0.45 V, where
the previous drawing kept 52.2 degrees.

The core takes 0.067 mm2, against a target of 0.03 mm2. The MIM arrays take most of it, and the
wiring channel between the device rows is not compacted.

From 0.35 um to SKY130
----------------------

The paper's 2 V, 0.35 um design is carried over with these changes. Intrinsic gain per device is
lower, so the stage-1 load is cascoded (pc). Headroom at 1.7 V is short, so the input pair and every
PMOS whose gate sets a high-impedance node are lvt, and the folding node is split by RF1 and RF2 to
leave the pair room at 0.2 V. Cm, Cz, C1 and C2 are MIM (cap_mim_m3_1), and Rz, R1, R2, RF1, RF2 and
the degeneration resistors are res_high_po. The paper's GBW of about 1 MHz drops to about 0.23 MHz,
because the local loop's poles in SKY130 sit near 10 to 20 MHz and the loop has to stay stable down
to 1 nF. C1 and C2 are added on o1 and o3 to set the local loop's gain, which the paper's parasitics
set.

Open items
----------

The list that CI prints, signoff/pending, is the authority. At the time of this run it holds the
kickback recovery at 1 nF (not recovered at tt and ss_cold, 4.97 us at fs_hot), the kickback
rebound (the output stage is not class AB), the output stage's quiescent current (half of its
budget), the settling of the full step into 10 nF at ss_cold and the overshoot of that step (both
from the wind-up of o1), the core's own local-loop row (the bias is not drawn) and the
reversed-mirror fault (caught by LVS, not by a simulated row). The design failures record the
resizings that were tried for the output stage and the bandwidth, and why none was kept.
