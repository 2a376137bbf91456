Design failures
===============

Each note gives the failing case, its cause and the fix. "Scratch netlist" means the hand-written
netlist used to size the amplifier before the xschem schematics existed, simulated directly in
ngspice with the kit's models at the named corner. Every other figure comes from ``signoff sim`` or
``signoff run`` on the schematic.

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
netlist). o1 was high because the output PMOS ran at a low overdrive. The output PMOS and M11 now run
at a higher current density, and the load cascodes are short lvt devices with a low Vdsat.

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

Open: local loop at 1 nF and ss_cold
------------------------------------
The local loop has 30.0 degrees of margin at ss_cold and 1 nF, and 42.3 at tt (``signoff run``),
against 45. At its 5.3 MHz crossover stage 2 lags about 38 degrees, mostly P2 (Rz against about
50 fF on v2), and the current buffer about 20 degrees (Gma 0.65 mS against Cm). Attempt 1, recorded
here: shorter R1 and R2 raised the 1 nF margin by 3 to 4 degrees, while smaller M13 and M14 and
other splits of Rz and Cz made it worse. Lowering C1 and C2 trades it directly against the outer
margin at 10 nF and ff_hot, which is a binding row.

Open: kickback recovery at 1 nF and ss_cold
-------------------------------------------
Recovery takes 4.82 us at ss_cold and 1 nF against 4.5 us (``signoff run``). The 20 mV dip drives
about 2 uA through Cm, more than the 1.25 uA that the cascode branch carries there, so the current
buffer cuts off and the output makes a second excursion of about 16 mV before a tail that decays with
the 0.19 MHz ss_cold GBW. Attempt 1, recorded here: 1.5 times the cascode current gave 4.64 us and
raised the offset sigma to 2.4 mV, and a deeper weak-inversion pair, meant to narrow the GBW spread
between ss_cold and ff_hot, widened it to 1.76.
