# refbuf: SKY130 reference buffer for column-parallel ADCs

refbuf holds a column-ADC reference (0.2 to 0.7 V) on 1 to 10 nF of pad decoupling against the
charge packets of the comparators. It is a 1.8 V three-stage amplifier on SKY130, connected as a
unity-gain follower, with current-buffer Miller compensation and an active left-half-plane zero.
Four blocks make it up: a constant-gm bias with start-up, a PMOS-input folded-cascode first stage
with an embedded current buffer, a push-pull second stage that holds the active zero, and a
class-AB output stage.

```
                    ┌──────────────┐  o1  ┌──────────────┐  o3  ┌──────────────┐
 vin ─── 1 kΩ ─────►│ inp          ├─────►│ stage2       ├─────►│ stage3       │ out
                    │    stage1    │  pg  │ push-pull,   │      │ class-AB,    ├──┬──► vout ── 50 mΩ ──┤├── CL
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

Every figure is the worst over the corners named, from `signoff run signoff/refbuf.toml` on the
schematic (no layout is drawn yet, so none comes from an extraction or a model).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Phase margin, 1 to 10 nF, 0.2 to 0.7 V | at least 45 deg | 55.1 deg | ff_hot, 10 nF, 0.7 V |
| Unity-gain bandwidth, 10 nF | at least 80 kHz | 221 kHz | ss_cold, 0.7 V |
| 1 % settling of 200 mV into 10 nF | at most 25 us | 8.75 us | ss_cold |
| Static error from the best-fit line, 1.7 V | at most 0.5 mV | 0.018 mV | ff_hot |
| Offset sigma, 30 samples | at most 3 mV | 2.01 mV | tt |
| Quiescent power | at most 1.05 mW | 0.256 mW | tt |
| Kickback recovery, 10 nF (function_tt) | at most 4.5 us | 2.08 us | tt |
| Kickback recovery, 10 nF (function) | at most 4.5 us | 2.08 us | tt |
| Ringing 20 to 25 us after a 10 mV step | at most 0.1 mV | under 1e-6 mV | all |
| Ready after a 2 us or 1 ms supply ramp | at most 50 us | 14.9 us | ss_cold, 2 us |
| Model agreement | at most 15 % | not built | |
| Local loop margin, 1 to 10 nF (project row) | at least 45 deg | 30.0 deg, missed | ss_cold, 1 nF |
| Kickback recovery, 1 and 3.3 nF (project row) | at most 4.5 us | 4.82 us, missed | ss_cold, 1 nF |
| Output noise at 10 kHz (stretch) | at most 200 nV/rtHz | 170 nV/rtHz | ff_hot |
| Slew rate into 10 nF (stretch) | at least 0.15 V/us | 0.082 V/us, missed | ss_cold |

What is not met or not built yet stands in `signoff/pending`, with its reason. The datasheet
gives every corner, the current split and the departures from the plan.

## Commands

```
make            # write the netlists from the xschem sources and run the kickback bench at tt
make headroom   # Vds - Vdsat of every MOSFET at every corner, reference at 0.2 and 0.7 V, in build/headroom/summary.txt
make test       # what CI runs: the whole signoff run, the pending list and the project's tests
```

## Tools

The project needs `signoff` (the sign-off command on this machine), ngspice, xschem with the SKY130
PDK under `PDK_ROOT`, GNU make, and python3 with pytest. `.ci/run` installs pytest and make and checks
for the rest. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Today it ends
SIGNOFF OPEN, because every row that fails stands in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | bias, stage1, stage2 and stage3 schematics and symbols, xschemrc |
| spice/ | core.spice and refbuf.spice, the levels above the leaf cells |
| benches/ | one ngspice deck a bench, measure.py, which reads their waveforms, and headroom.py, which reads the operating point |
| signoff/ | refbuf.toml, the locked limits, pending |
| doc/ | datasheet, design review, design failures |
| tests/ | measurement tests and the null runs |
