# refbuf: SKY130 reference buffer for column-parallel ADCs

refbuf holds a column-ADC reference (0.2 to 0.7 V) on 1 to 10 nF of pad decoupling against the
charge packets of the comparators. It is a 1.8 V three-stage amplifier on SKY130, connected as a
unity-gain follower, with current-buffer Miller compensation and an active left-half-plane zero.
Four blocks make it up: a constant-gm bias with start-up, a PMOS-input folded-cascode first stage
with an embedded current buffer, a push-pull second stage that holds the active zero, and a
push-pull output stage with a feedforward PMOS, whose gate an o1 clamp keeps from winding up on a
large step. The output stage is not class AB. A real-number SystemVerilog model, fitted at every corner, stands in for it in
chip-level simulations.

```
                    ┌──────────────┐  o1  ┌──────────────┐  o3  ┌──────────────┐
 vin ─── 1 kΩ ─────►│ inp          ├─────►│ stage2       ├─────►│ stage3       │ out
                    │    stage1    │  pg  │ push-pull,   │      │ push-pull,   ├──┬──► vout ── 50 mΩ ──┤├── CL
 vfb ──────────────►│ inn          ├─────►│ active zero  │  o1  │ Gmf from o1  │  │     (1 to 10 nF)
 (tied to vout      │ PMOS folded  ├──────┼──────────────┼─────►│              │  │
  at the load)      │ cascode, Gma │      │ Rz, Cz, 2:3  │      └──────────────┘  │
                    └──────┬───────┘      └──────────────┘                        │
                        cm │◄──────────────── Cm (MIM) ───────────── cmo ◄────────┘
 ┌─────────────┐
 │ bias        │  nb pb nc pc ──► stage1, stage2, stage3
 │ constant-gm │
 │ + start-up  │
 └─────────────┘
```

## Results

Every figure is the worst over the corners tt, ss_cold, ff_hot and fs_hot, from
`signoff run signoff/refbuf.toml` on the extracted bias and core, except the four-channel rows, which
come from `signoff run signoff/refbuf4.toml` and `signoff/refbuf4_layout.toml`. The two model rows
come from the real-number model, fitted on the extracted cells at each corner by the `model` bench.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Phase margin, 1 to 10 nF, 0.2 to 0.7 V | at least 45 deg | 68.5 deg | ff_hot, 10 nF, 0.2 V |
| Unity-gain bandwidth, 10 nF | at least 80 kHz | 428 kHz | ss_cold, 0.7 V |
| 1 % settling of 200 mV into 10 nF | at most 25 us | 7.63 us | ss_cold |
| Static error from the best-fit line, 1.7 V | at most 0.5 mV | 0.018 mV | fs_hot |
| Offset sigma, 30 samples | at most 3 mV | 1.94 mV | tt |
| Quiescent power | at most 1.05 mW | 0.437 mW | tt |
| Kickback recovery, 10 nF (function_tt) | at most 4.5 us | 0.77 us | tt |
| Kickback recovery, 10 nF (function) | at most 4.5 us | 1.22 us | ss_cold |
| Ringing 20 to 25 us after a 10 mV step | at most 0.1 mV | under 3e-6 mV | all |
| Ready after a 2 us or 1 ms supply ramp, 10 nF, 0.45 V input (a 0.7 V input takes longer) | at most 50 us | 28.5 us | ss_cold, 2 us |
| Model's 1 % settling time against the transistors', 10 nF (model) | at most 15 % | 3.0 % | ff_hot |
| Model's kickback recovery, 10 nF (model, project row) | at most 4.5 us | 0.73 us | ss_cold |
| Local loop margin, 1 to 10 nF, 0.2 to 0.7 V (project row) | at least 45 deg | 47.8 deg | ss_cold, 1 nF, 0.7 V |
| Gain margin, 1 to 10 nF, 0.2 to 0.7 V (project row) | at least 10 dB | 10.25 dB | ff_hot, 10 nF, 0.2 V |
| Unity-gain bandwidth at 10 nF (project row) | at least 400 kHz | 428 kHz | ss_cold, 0.7 V |
| PSRR at 1 kHz (project row) | at least 60 dB | 73.1 dB | fs_hot |
| Full-range step at 1 nF, 1 % settling (project row) | at most 25 us | 3.31 us | ss_cold |
| Full-range step at 10 nF, 1 % settling (project row) | at most 25 us | 14.0 us | ss_cold |
| Overshoot of the full-range steps, 1 and 10 nF (project row) | at most 10 % | 8.4 % | fs_hot, 10 nF |
| Output stage quiescent current at tt (project row) | 160 to 240 uA | 173 uA | tt |
| Kickback recovery, 1 and 3.3 nF (project row) | at most 4.5 us | 2.31 us | ss_cold, 1 nF |
| Ready after a supply ramp at 1 nF (project row) | at most 50 us | 17.9 us | ss_cold |
| Static error, 30 samples at fs_hot (project row) | at most 0.5 mV | 0.153 mV | fs_hot |
| Offset sigma at 0.2 and 0.7 V (project row) | at most 3 mV | 2.11 mV | ss_cold, 0.7 V |
| Phase margin, 30 samples (project row) | at least 45 deg | 66.8 deg | ff_hot, 10 nF |
| Kickback rebound, 1 to 10 nF (project row) | at most 25 % | 78.5 %, missed | ss_cold, 1 nF |
| Output noise at 10 kHz (stretch) | at most 200 nV/rtHz | 96 nV/rtHz | fs_hot |
| Slew rate into 10 nF (stretch) | at least 0.15 V/us | 0.047 V/us, missed | ss_cold |
| Bias ready after a 2 us ramp, under the core's loads (signoff/bias.toml) | at most 20 us | 6.5 us | ss_cold |
| Four channels: crosstalk from one channel's packets, 1 and 10 nF | at most 50 uV | 10.0 uV (9.9 uV on the top cell) | ss_cold, 1 nF |
| Four channels: every channel ready after a supply ramp | at most 50 us | 41.5 us | ss_cold, 10 nF, 2 us |
| Four channels: every channel's kickback recovery, all taking packets | at most 4.5 us | 2.34 us | ss_cold, 1 nF |
| Four channels: crosstalk from a 200 mV rising step, 0.45 to 0.65 V (printed) | at most 50 uV | 19.9 uV | fs_hot, 1 nF |
| Four channels: quiescent power (printed) | at most 4.2 mW | 2.52 mW | ff_hot |

The offset rows read on the draws of their 30 fixed seeds; 210 seeds of the same decks give 2.39 mV at
tt and 2.62 mV at ss_cold and 0.7 V (see the datasheet's Mismatch section).

`signoff run signoff/core.toml` and `signoff run signoff/bias.toml` check the drawn blocks (DRC, LVS,
extraction, the core's local loop on both extractions, the bias's start-up and its planted fault), and
`signoff run signoff/refbuf4_layout.toml` the drawn four-channel cell. What is not met or not built
yet stands in `signoff/pending`, with its reason. The datasheet (doc/datasheet.rst) gives every
corner, the current split, the headroom and mismatch records, the crossings, the four-channel macro,
the layouts and the model, with its plots.

## Rail-to-rail variant

`refbuf_rr` follows a reference from 0.2 V to VDD - 0.25 V. It keeps refbuf's ports, stages 2 and 3,
compensation and bias, and its first stage `stage1_rr` adds an NMOS pair that takes over the tail as
the input rises, with mirrors that hold the loads' and sinks' currents constant. Its core is not
drawn, so `signoff run signoff/refbuf_rr.toml` judges it on the schematics of its cells, with every
locked row and the variant's own rows at 0.2 V, at the corner's midpoint (where the two pairs carry
equal current, found by a .dc sweep in each deck) and at VDD - 0.25 V. Figures are the worst over the
four corners, from that run.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Phase margin, 1 to 10 nF, three levels | at least 45 deg | 58.3 deg | ff_hot, 10 nF, top |
| Gain margin, 1 to 10 nF, three levels | at least 10 dB | 10.02 dB | ff_hot, 3.3 nF, 0.2 V |
| Unity-gain bandwidth at 10 nF, three levels | at least 80 kHz | 297 kHz | ss_cold, midpoint |
| Local loop at 1 nF, three levels | at least 45 deg | 50.5 deg | ss_cold, midpoint |
| Kickback recovery at 10 nF, three levels | at most 4.5 us | 1.19 us | ss_cold, 0.2 V |
| Output stage current over its 0.45 V value, 0.2 V and midpoint | 0.8 to 1.2 | 0.97 to 1.04 | ff_hot, ss_cold |
| Output stage current over its 0.45 V value, top | 0.8 to 1.2 | 0.69, missed | ff_hot |
| Quiescent power at the top, tt | at most 1.05 mW | 0.431 mW | tt |
| Static error, PMOS and NMOS ranges, 1.7 V | at most 0.5 mV | 0.153 / 0.002 mV | fs_hot / ff_hot |
| Static error, PMOS range, 30 samples at fs_hot | at most 0.5 mV | 1.04 mV, missed | fs_hot |
| Offset sigma at 0.2 V and at the top, 30 samples | at most 3 mV | 2.19 mV | ss_cold, top |
| Offset step across the transition, 30 samples | at most 3 mV | 1.36 mV | ff_hot |
| Saturation of every conducting device, 0.2 V and midpoint | at least 0 mV | 24.8 mV | fs_hot |
| Saturation of every conducting device, top | at least 0 mV | -254 mV (M16), missed | ff_hot |
| Ready after a 2 us or 1 ms ramp, input at either end | at most 50 us | 51.0 us, missed | ss_cold, top |

Every locked row holds for the variant on its schematics (worst phase margin 68.5 deg, UGB 304 kHz
at 0.7 V and ss_cold, settling 8.39 us, static error 0.134 mV, model agreement 9.3 %). The four
missed rows stand in `signoff/pending` with their attempts: three come from the output stage that
the variant shares with refbuf, and one from how gradually the PMOS pair hands over its tail. The
datasheet's Rail-to-rail variant section gives every corner and level, the current split and the
Gm1 plot.

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy of the project and that
must fail the named check there. The figures are those of the faults check of
`signoff run signoff/refbuf.toml`, on the patched copy's extracted core, or from the model fitted on
it.

| Fault | Slip | Caught by |
|---|---|---|
| fault_c1_to_vss | C1's bottom plate on vss | psrr |
| fault_rz_tenth | Rz drawn at a tenth of its length | phase_margin |
| fault_plain_miller | Cm's top plate on o1 (plain Miller) | not caught by its model row any more: model_recover moves from about 0.7 to 1.7 us at ss_cold against 4.5 us (pending list); the fault fails gain_margin, slew_overshoot and psrr on the transistors |
| fault_mirror_reversed | the 2:3 mirror of stage 2 wired 3:2 | LVS in signoff/core.toml |
| fault_rb_half | Rb drawn with one of its two segments | LVS in signoff/bias.toml |
| fault_rr_fold_sources | the fold sources MPC and MPE of stage1_rr on the NMOS side's diode | output_quiescent_range in signoff/refbuf_rr.toml |

## Model

model/refbuf.sv is a real-number SystemVerilog model of the follower for chip-level simulations in
Icarus Verilog, with one fitted parameter set a corner in model/params. It is a simulation model
only: it is not synthesisable and never runs in a logic flow, so no OpenROAD flow applies to this
IP. The datasheet's Model section gives its equations, its fit and how to instantiate it.

## Commands

```
make            # write the netlists from the xschem sources and run the kickback bench at tt
make layout     # draw the core, the bias and the four-channel cell with Magic into build/layout/
make layout-png # redraw doc/core_layout.png and doc/refbuf4_layout.png from the GDS
make headroom   # Vds - Vdsat of every MOSFET at every corner, reference at 0.2 and 0.7 V, in build/headroom/summary.txt
make lags       # phase lag of each local-loop link at its 1 nF crossover, every corner, in build/lags/summary.txt
make model-params    # fit the model at every corner on the extracted core into model/params
make kickback-record # run the model for 2,000 packets at every corner, summary in doc/kickback_record.rst
make plots      # draw the datasheet's plots at tt (installs matplotlib)
make plots-rr   # draw the rail-to-rail variant's Gm1 and bandwidth against the input, every corner
make test       # what CI runs: the whole signoff run, the pending list and the project's tests
```

## Tools

The project needs `signoff` (the sign-off command on this machine), ngspice, xschem with the SKY130
PDK under `PDK_ROOT`, Magic, Netgen, KLayout, Icarus Verilog (iverilog and vvp), GNU make, and
python3 with pytest and numpy; `make plots` also installs matplotlib. `.ci/run` installs make and
Icarus from Debian's packages where they are missing, and pytest and numpy from PyPI, and checks for
the rest. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Today it ends
SIGNOFF OPEN, because every check that fails stands in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | bias, swbias, stage1, stage1_rr, stage2 and stage3 schematics and symbols, xschemrc |
| spice/ | core.spice, refbuf.spice, refbuf4.spice, core_rr.spice and refbuf_rr.spice, the levels above the leaf cells |
| benches/ | one ngspice deck a bench, measure.py, which reads their waveforms, bias_ready.py, which times the bias's start-up, headroom.py, which reads the operating point, quiescent.py, which finds the output devices in the netlist and averages their drain currents, and model.py with the decks in benches/model/, the model bench; benches/rr/ holds the rail-to-rail variant's decks and midpoint.inc, which moves a run's input to the corner's midpoint |
| model/ | refbuf.sv (the model), tb_refbuf.sv (its testbench), fit.py (the parameter fit), record.py (the long kickback record), params/ (one fitted set a corner, written by `make model-params`) |
| layout/ | core.tcl, bias.tcl and refbuf4.tcl, the Magic scripts that draw the core, the bias and the four-channel cell, and core_png.py, which draws their pictures |
| signoff/ | refbuf.toml, the locked limits, core.toml and bias.toml (the drawn blocks), refbuf4.toml and refbuf4_layout.toml (four buffers on one bias), refbuf_rr.toml (the rail-to-rail variant), pending |
| doc/ | datasheet, design review, design failures, kickback_record.rst (written by `make kickback-record`), the plots (made by `make plots`, doc/plots.py, and `make plots-rr`, doc/plots_rr.py) and core_layout.png (made by `make layout-png`) |
| tests/ | measurement, quiescent-current, fit, model and record tests, the null runs, and faults/ (deliberate test bugs as patches) |
