# Output stage quiescent current tests

import os
from pathlib import Path

import pytest

import scripts

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "quiescent.py"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
SIZE = "nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'"

DECK = """* run at tt, 1.8 V, 27 C
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 reltol=1e-5
.include cells.spice
.subckt refbuf vdd vss vin vfb vout
xb vdd vss nb pb nc pc bias
xc vdd vss vin vfb vout vout nb pb nc pc core
.ends
vdd vdd 0 {vdd}
xdut vdd 0 vin vout vout refbuf
.control
set num_threads=1
tran 10n 60u 49u 100n
wrdata quiescent.dat all
.endc
.end
"""

BIAS = f"""* bias
.subckt bias vdd vss nb pb nc pc
XMP1 n1 pb vdd vdd {PFET} l=4 w=4 {SIZE}
XMN1 n1 n1 vss vss {NFET} l=2 w=20 {SIZE}
.ends bias
"""

SCHEMATIC = BIAS + f"""
* core
.subckt stage2 vdd vss o1 pg o3
XM11 v2 o1 vdd vdd {PFET} l=1 w=3 {SIZE}
XM14 o3 v2 vss vss {NFET} l=0.5 w=12 {SIZE}
.ends stage2

.subckt stage3 vdd vss o1 o3 out
XM16 out o1 vdd vdd {PFET} L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM15 out o3 vss vss {NFET} L=0.5 W=60 {SIZE} mult=1 m=1
XMD1 out o3 vdd vdd {PFET} l=1 w=1 {SIZE}
XMD2 out o1 vss vss {NFET} l=1 w=1 {SIZE}
.ends stage3

.subckt core vdd vss inp inn out cmo nb pb nc pc
x2 vdd vss o1 pg o3 stage2
x3 vdd vss o1 o3 out stage3
xc1 o1 vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mf=15 m=15
.ends core
"""

# Every current of the schematic: M16 and M15 carry 95 uA, the decoys have a gate swapped
SCHEMATIC_CURRENTS = {
    ("xdut.xb.xmp1", PFET): 1e-6, ("xdut.xb.xmn1", NFET): 1e-6,
    ("xdut.xc.x2.xm11", PFET): 20e-6, ("xdut.xc.x2.xm14", NFET): 40e-6,
    ("xdut.xc.x3.xm16", PFET): 95e-6, ("xdut.xc.x3.xm15", NFET): 95e-6,
    ("xdut.xc.x3.xmd1", PFET): 500e-6, ("xdut.xc.x3.xmd2", NFET): 700e-6,
}

# The extraction's fingers, drawn with either diffusion as the drain, and the decoys of each group
FLAT = [
    f"X0 pg pc x1_n9 vdd {PFET} ad=2.175 pd=15.58 as=1.0875 ps=7.79 w=7.5 l=1",
    "X1 cm cmo sky130_fd_pr__cap_mim_m3_1 l=12 w=12",
    f"X109 out o1 vdd vdd {PFET} ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1",
    f"X112 vdd o1 out vdd {PFET} ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=1",
    f"X130 vdd o1 x2_v2 vdd {PFET} ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=1",
    f"X15 out o3 vss vss {NFET} ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5",
    f"X27 vss o3 out vss {NFET} ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5",
    f"X41 out o3 vss vss {NFET} ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.5",
    f"X7 out o1 vss vss {NFET} w=6 l=0.5",
    f"X8 vdd o3 out vdd {PFET} w=6 l=1",
    "X3 x1_s3 net_82_56_n25_49 vss sky130_fd_pr__res_high_po_1p41 l=19",
]

FLAT_CURRENTS = {
    ("xdut.xc.x0", PFET): 4e-6, ("xdut.xc.x109", PFET): 40e-6, ("xdut.xc.x112", PFET): 52e-6,
    ("xdut.xc.x130", PFET): 15e-6, ("xdut.xc.x15", NFET): 20e-6, ("xdut.xc.x27", NFET): 30e-6,
    ("xdut.xc.x41", NFET): 42e-6, ("xdut.xc.x7", NFET): 500e-6, ("xdut.xc.x8", PFET): 600e-6,
    ("xdut.xb.x15", NFET): 300e-6,
}

# A bias whose device shares a name and nets with an output finger, so only its path tells them apart
FLAT_BIAS = f"""* bias
.subckt bias vdd vss nb pb nc pc
X15 out o3 vss vss {NFET} w=6 l=0.5
.ends
"""


# Helpers

def flat(lines):
    return ("* core, extracted by Magic\n.subckt core vdd vss inp inn out cmo nb pb nc pc\n"
            + "\n".join(lines) + "\n.ends\n\n" + FLAT_BIAS)


def vector(path, model):
    return f"@m.{path}.m{model}[id]"


def times(start=49.0024e-6, stop=60e-6, step=100e-9):
    # Follow ngspice: the first point falls just after tstart and the last one on tstop
    points = []
    while start + len(points) * step < stop - 1e-12:
        points.append(start + len(points) * step)
    return points + [stop]


def level(base, time):
    # Start far off, then drift by 2 % each way across the window, so only its mean gives the base
    if time < 49.5e-6:
        return 3 * base
    return base * (1 + 0.02 * (time - 55e-6) / 5e-6)


def record(path, currents, **keywords):
    names = [vector(device, model) for device, model in currents]
    lines = [" " + " ".join(f"{name:<17}" for name in ["time", *names])]
    for time in times(**keywords):
        cells = [time] + [level(base, time) for base in currents.values()]
        lines.append(" " + " ".join(f"{value: .10e}" for value in cells) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def folder(path, cells, currents, deck=DECK, **keywords):
    path.mkdir(exist_ok=True)
    (path / "cells.spice").write_text(cells)
    (path / "run.sp").write_text(deck)
    record(path / "quiescent.dat", currents, **keywords)
    return path


def quiescent(*arguments, env=None):
    code, figures, _, errors = scripts.run(SCRIPT, *arguments, env=env)
    return code, figures, errors


def passes(path, env=None):
    arguments = [] if env else ["--dir", path]
    code, figures, errors = quiescent(*arguments, env=env)
    assert code == 0, errors
    assert set(figures) == {"iq_ua", "iq_sink_ua"}
    return figures, errors


def fails(*arguments, env=None):
    code, figures, errors = quiescent(*arguments, env=env)
    assert code == 1
    assert errors.strip(), "a failure must explain itself on stderr"
    assert not figures
    return errors


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Schematic

def test_schematic_output_stage(tmp_path):
    figures, errors = passes(folder(tmp_path, SCHEMATIC, SCHEMATIC_CURRENTS))
    assert figures["iq_ua"] == pytest.approx(95.0, rel=0.01)
    assert figures["iq_sink_ua"] == pytest.approx(95.0, rel=0.01)
    assert "xdut.xc.x3.xm16" in errors and "xdut.xc.x3.xm15" in errors
    assert "xmd" not in errors


def test_schematic_with_the_gates_swapped_finds_nothing(tmp_path):
    path = folder(tmp_path, SCHEMATIC, SCHEMATIC_CURRENTS)
    edit(path / "cells.spice", "XM16 out o1 vdd", "XM16 out o3 vdd")
    edit(path / "cells.spice", "XM15 out o3 vss", "XM15 out o1 vss")
    assert "PMOS" in fails("--dir", path)


def test_schematic_sink_missing(tmp_path):
    path = folder(tmp_path, SCHEMATIC, SCHEMATIC_CURRENTS)
    edit(path / "cells.spice", "XM15 out o3 vss vss", "XM15 n1 o3 vss vss")
    errors = fails("--dir", path)
    assert "NMOS" in errors and "o3" in errors


def test_schematic_port_count(tmp_path):
    path = folder(tmp_path, SCHEMATIC, SCHEMATIC_CURRENTS)
    edit(path / "cells.spice", "x3 vdd vss o1 o3 out stage3", "x3 vdd vss o1 o3 stage3")
    assert "stage3" in fails("--dir", path)


# Extraction

@pytest.mark.parametrize("order", [1, -1])
def test_flat_fingers_add_in_either_order(tmp_path, order):
    currents = dict(list(FLAT_CURRENTS.items())[::order])
    figures, errors = passes(folder(tmp_path, flat(FLAT[::order]), currents))
    assert figures["iq_ua"] == pytest.approx(92.0, rel=0.01)
    assert figures["iq_sink_ua"] == pytest.approx(92.0, rel=0.01)
    assert "xdut.xc.x112" in errors and "xdut.xc.x27" in errors
    assert "xdut.xb" not in errors and "x130" not in errors


def test_flat_decoys_are_not_picked(tmp_path):
    # Drop the real fingers, so only the decoys with a swapped gate or another diffusion remain
    lines = [line for line in FLAT if line.split()[0] not in ("X109", "X112")]
    assert "PMOS" in fails("--dir", folder(tmp_path, flat(lines), FLAT_CURRENTS))


def test_flat_missing_vector(tmp_path):
    currents = {key: value for key, value in FLAT_CURRENTS.items() if key[0] != "xdut.xc.x112"}
    assert "xdut.xc.x112" in fails("--dir", folder(tmp_path, flat(FLAT), currents))


def test_flat_second_current_for_one_device(tmp_path):
    path = folder(tmp_path, flat(FLAT), {**FLAT_CURRENTS, ("xdut.xc.x27.extra", NFET): 1e-6})
    edit(path / "quiescent.dat", "@m.xdut.xc.x27.extra.msky130_fd_pr__nfet_01v8[id]",
         "@m.xdut.xc.x27.mother[id]")
    assert "xdut.xc.x27" in fails("--dir", path)


def test_bare_mosfet_lines(tmp_path):
    lines = [line.replace("X109", "M109").replace("X27", "M27") for line in FLAT]
    path = folder(tmp_path, flat(lines), FLAT_CURRENTS)
    edit(path / "quiescent.dat", f"@m.xdut.xc.x109.m{PFET}[id]", "@m.xdut.xc.m109[id]")
    edit(path / "quiescent.dat", f"@m.xdut.xc.x27.m{NFET}[id]", "@m.xdut.xc.m27[id]")
    figures, _ = passes(path)
    assert figures["iq_ua"] == pytest.approx(92.0, rel=0.01)


# Balance of the two halves

@pytest.mark.parametrize("sink, good", [(88e-6, True), (102e-6, True), (80e-6, False), (110e-6, False)])
def test_halves_must_agree(tmp_path, sink, good):
    currents = {**SCHEMATIC_CURRENTS, ("xdut.xc.x3.xm15", NFET): sink}
    path = folder(tmp_path, SCHEMATIC, currents)
    if good:
        figures, _ = passes(path)
        assert figures["iq_sink_ua"] == pytest.approx(sink * 1e6, rel=0.01)
    else:
        assert "load current" in fails("--dir", path)


# Files

@pytest.mark.parametrize("name", ["cells.spice", "run.sp", "quiescent.dat"])
def test_missing_file(tmp_path, name):
    path = folder(tmp_path, SCHEMATIC, SCHEMATIC_CURRENTS)
    (path / name).unlink()
    assert name in fails("--dir", path)


@pytest.mark.parametrize("name", ["cells.spice", "quiescent.dat"])
def test_empty_file(tmp_path, name):
    path = folder(tmp_path, SCHEMATIC, SCHEMATIC_CURRENTS)
    (path / name).write_text("")
    assert name in fails("--dir", path)


@pytest.mark.parametrize("cell", ["n/a", "nan", "1.2.3", "inf"])
def test_garbled_data_line(tmp_path, cell):
    path = folder(tmp_path, SCHEMATIC, SCHEMATIC_CURRENTS)
    lines = (path / "quiescent.dat").read_text().splitlines()
    words = lines[60].split()
    words[5] = cell
    lines[60] = " ".join(words)
    (path / "quiescent.dat").write_text("\n".join(lines) + "\n")
    assert "line 61" in fails("--dir", path)


def test_truncated_data_line(tmp_path):
    path = folder(tmp_path, SCHEMATIC, SCHEMATIC_CURRENTS)
    lines = (path / "quiescent.dat").read_text().splitlines()
    (path / "quiescent.dat").write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    fails("--dir", path)


@pytest.mark.parametrize("old, new", [
    ("X112 vdd o1 out vdd", "X112 vdd o1 out"),
    ("\n.ends\n\n* bias", "\n\n* bias"),
    ("* core, extracted by Magic", "+ w=1"),
    ("X1 cm cmo", "X1 w=12"),
    ("X3 x1_s3", "w=1\nX3 x1_s3"),
    (".subckt core", ".ends\n.subckt core"),
])
def test_garbled_netlist_line(tmp_path, old, new):
    path = folder(tmp_path, flat(FLAT), FLAT_CURRENTS)
    edit(path / "cells.spice", old, new)
    assert "cells.spice" in fails("--dir", path)


def test_core_missing(tmp_path):
    path = folder(tmp_path, flat(FLAT).replace("core", "amplifier"), FLAT_CURRENTS)
    assert "core" in fails("--dir", path)


def test_core_placed_twice(tmp_path):
    deck = DECK.replace("xdut vdd 0 vin vout vout refbuf", "xdut vdd 0 vin vout vout refbuf\nxcopy vdd 0 vin b b refbuf")
    assert "2 times" in fails("--dir", folder(tmp_path, flat(FLAT), FLAT_CURRENTS, deck=deck))


def test_record_shorter_than_the_window(tmp_path):
    path = folder(tmp_path, SCHEMATIC, SCHEMATIC_CURRENTS, start=52e-6)
    fails("--dir", path)


def test_run_folder_from_signoff(tmp_path):
    path = folder(tmp_path, SCHEMATIC, SCHEMATIC_CURRENTS)
    figures, _ = passes(path, env={**os.environ, "SIGNOFF_DIR": str(path)})
    assert figures["iq_ua"] == pytest.approx(95.0, rel=0.01)


def test_no_folder_and_no_signoff_folder():
    fails(env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})


def test_unknown_option(tmp_path):
    fails("--dir", folder(tmp_path, SCHEMATIC, SCHEMATIC_CURRENTS), "--window", "5u")
