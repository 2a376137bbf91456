# Saturation headroom tests

import os
from pathlib import Path

import pytest

import scripts

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "headroom.py"
THERMAL_27C = 8.617333e-5 * 300.15


# Helpers

def listing(path, devices, currents=None):
    # Use the layout of ngspice's show under altshow, with the kit's subcircuit inside each instance
    lines = []
    for index, (path_name, kind, values) in enumerate(devices):
        lines.append(f"m.{path_name}.msky130_fd_pr__{kind}_01v8:")
        lines.append(f"    model              = {path_name}:{kind}_model.5")
        if currents is not None:
            lines.append(f"{'id':>11} {currents[index]:>21}")
        for name, value in zip(("vds", "vdsat", "vgs", "vth"), values):
            lines.append(f"{name:>11} {value:>21}")
    path.write_text("\n".join(lines) + "\n")
    return path


def headroom(*arguments, env=None):
    return scripts.run(SCRIPT, *arguments, env=env, figures_only=False)


def passes(*arguments, env=None):
    code, figures, output, errors = headroom(*arguments, env=env)
    assert code == 0, errors
    assert list(figures) == ["sat_margin_mv"], "only the figure may read as 'name = value'"
    return figures["sat_margin_mv"], output


def fails(*arguments):
    code, figures, output, errors = headroom(*arguments)
    assert code == 1
    assert errors.strip(), "a failure must explain itself on stderr"
    assert not figures
    return errors


# Values are vds, vdsat, vgs, vth, in strong inversion unless named weak
AMPLIFIER = [("xdut.xc.x1.xm9", "pfet", (0.341, 0.250, 0.776, 0.460)),
             ("xdut.xc.x1.xm3", "nfet", (0.263, 0.129, 0.672, 0.543)),
             ("xdut.xc.x3.xm15", "nfet", (0.320, 0.140, 0.800, 0.624)),
             ("xdut.xc.x3.xm16", "pfet", (1.596, 0.221, 0.648, 0.427))]
STARTUP = ("xdut.xb.xms", "nfet", (1.276, 0.042, 0.321, 0.653))
SHORTED = ("xdut.xb.xmsw", "nfet", (0.004, 0.180, 0.900, 0.550))


# Known answers

def test_worst_margin_and_listing(tmp_path):
    margin, output = passes(listing(tmp_path / "h.txt", AMPLIFIER), "--temp", 27)
    assert margin == pytest.approx(91.0, abs=1e-6)
    rows = [line.split() for line in output.splitlines()[1:-1]]
    assert [row[0] for row in rows] == ["xdut.xc.x1.xm9", "xdut.xc.x1.xm3", "xdut.xc.x3.xm15", "xdut.xc.x3.xm16"]
    assert [float(row[3]) for row in rows] == pytest.approx([91.0, 134.0, 180.0, 1375.0], abs=0.05)


def test_margin_is_in_millivolts(tmp_path):
    devices = [("xdut.xc.x1.xm3", "nfet", (0.5, 0.2, 0.7, 0.5))]
    assert passes(listing(tmp_path / "h.txt", devices), "--temp", 27)[0] == pytest.approx(300.0, abs=1e-6)


@pytest.mark.parametrize("polarity", [1, -1])
def test_pmos_sign(tmp_path, polarity):
    # BSIM4 in ngspice gives a PMOS its own polarity, other models give it negative values; either way the margin is the same
    pmos = ("xdut.xc.x1.xm10", "pfet", tuple(polarity * value for value in (0.300, 0.250, 0.776, 0.460)))
    margin, output = passes(listing(tmp_path / "h.txt", AMPLIFIER + [pmos]), "--temp", 27)
    assert margin == pytest.approx(50.0, abs=1e-6)
    assert output.splitlines()[1].split()[0] == "xdut.xc.x1.xm10"


def test_device_in_triode_gives_negative_margin(tmp_path):
    margin, _ = passes(listing(tmp_path / "h.txt", AMPLIFIER + [SHORTED]), "--temp", 27)
    assert margin == pytest.approx(-176.0, abs=1e-6)


# Weak inversion floor

def test_weak_inversion_floor(tmp_path):
    weak = ("xdut.xb.xmn1", "nfet", (0.150, 0.045, 0.520, 0.548))
    path = listing(tmp_path / "h.txt", AMPLIFIER + [weak])
    margin, output = passes(path, "--temp", 27)
    assert margin == pytest.approx(150.0 - 4e3 * THERMAL_27C, abs=1e-3)
    assert output.splitlines()[1].split()[0] == "xdut.xb.xmn1"
    assert output.splitlines()[1].split()[-1] == "weak"
    assert passes(path, "--temp", 27, "--floor", 0)[0] == pytest.approx(91.0, abs=1e-6)


def test_floor_follows_temperature(tmp_path):
    weak = ("xdut.xb.xmn1", "nfet", (0.150, 0.045, 0.520, 0.548))
    path = listing(tmp_path / "h.txt", AMPLIFIER + [weak])
    cold = passes(path, "--temp", -40)[0]
    assert cold == pytest.approx(150.0 - 4e3 * 8.617333e-5 * 233.15, abs=1e-3)


def test_floor_raises_a_low_vdsat_only(tmp_path):
    # At 27 C the floor is 103.5 mV, so a vdsat of 129 mV stands and one of 90 mV is raised
    devices = [("xdut.xc.x1.xm3", "nfet", (0.263, 0.129, 0.672, 0.543)),
               ("xdut.xc.x3.xm15", "nfet", (0.300, 0.090, 0.686, 0.624))]
    margin, output = passes(listing(tmp_path / "h.txt", devices), "--temp", 27)
    assert margin == pytest.approx(134.0, abs=1e-6)
    assert float(output.splitlines()[2].split()[3]) == pytest.approx(300.0 - 4e3 * THERMAL_27C, abs=0.06)


# Exclusions

@pytest.mark.parametrize("pattern", ["xdut.xb.xms", "*.xms", "m.xdut.xb.xms.*", "XDUT.XB.XMS"])
def test_excluded_device(tmp_path, pattern):
    off = ("xdut.xb.xms", "nfet", (0.002, 0.042, 0.321, 0.653))
    path = listing(tmp_path / "h.txt", AMPLIFIER + [off])
    assert passes(path, "--temp", 27)[0] == pytest.approx(-101.5, abs=0.1)
    margin, output = passes(path, "--temp", 27, "--exclude", pattern)
    assert margin == pytest.approx(91.0, abs=1e-6)
    assert output.splitlines()[-2].split()[0] == "xdut.xb.xms"
    assert output.splitlines()[-2].endswith("excluded")


def test_several_exclusions(tmp_path):
    path = listing(tmp_path / "h.txt", AMPLIFIER + [STARTUP, SHORTED])
    margin, _ = passes(path, "--temp", 27, "--exclude", "xdut.xb.xms", "--exclude", "*.xmsw")
    assert margin == pytest.approx(91.0, abs=1e-6)


def test_exclusion_that_matches_nothing_fails(tmp_path):
    errors = fails(listing(tmp_path / "h.txt", AMPLIFIER), "--temp", 27, "--exclude", "xdut.xb.xms")
    assert "xdut.xb.xms" in errors


def test_excluding_every_device_fails(tmp_path):
    fails(listing(tmp_path / "h.txt", AMPLIFIER), "--temp", 27, "--exclude", "*")


# Idle devices

def test_idle_device_is_listed_not_counted(tmp_path):
    starved = ("xdut.xc.x1.xmp0", "pfet", (0.001, 0.150, 0.700, 0.450))
    path = listing(tmp_path / "h.txt", AMPLIFIER + [starved], [1.6e-6, 7e-6, 2e-4, -1.6e-4, 3e-12])
    assert passes(path, "--temp", 27)[0] == pytest.approx(-149.0, abs=0.1)
    margin, output = passes(path, "--temp", 27, "--idle", "1e-9")
    assert margin == pytest.approx(91.0, abs=1e-6)
    assert output.splitlines()[-2].split()[0] == "xdut.xc.x1.xmp0"
    assert output.splitlines()[-2].endswith("idle")

    # A current above the threshold counts, whatever its sign
    path = listing(tmp_path / "h.txt", AMPLIFIER + [starved], [1.6e-6, 7e-6, 2e-4, -1.6e-4, -2e-9])
    assert passes(path, "--temp", 27, "--idle", "1e-9")[0] == pytest.approx(-149.0, abs=0.1)


def test_idle_needs_currents(tmp_path):
    errors = fails(listing(tmp_path / "h.txt", AMPLIFIER), "--temp", 27, "--idle", "1e-9")
    assert "drain current" in errors


@pytest.mark.parametrize("threshold", ["0", "-1e-9", "nan", "some"])
def test_garbled_idle_threshold_fails(tmp_path, threshold):
    path = listing(tmp_path / "h.txt", AMPLIFIER, [1.6e-6, 7e-6, 2e-4, -1.6e-4])
    fails(path, "--temp", 27, "--idle", threshold)


def test_every_device_idle_fails(tmp_path):
    path = listing(tmp_path / "h.txt", AMPLIFIER, [0, 0, 0, 0])
    fails(path, "--temp", 27, "--idle", "1e-9")


# Garbled input

def garble(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines[:3] + ["      vdsat                 n/a"] + lines[4:],
    lambda lines: lines[:3] + ["      vdsat                 nan"] + lines[4:],
    lambda lines: lines[:3] + ["      vdsat        0.129 0.130"] + lines[4:],
    lambda lines: lines[:3] + lines[4:],
    lambda lines: lines[:3] + ["      vdsat <<NAN, error = 7>>"] + lines[4:],
    lambda lines: lines[:-1],
    lambda lines: lines[1:],
    lambda lines: lines + lines[:6],
    lambda lines: lines[:6] + ["No matching instances or models"] + lines[6:],
    lambda lines: [],
], ids=["text", "nan", "two values", "missing vdsat", "error", "cut short", "no name", "repeated", "stray line", "empty"])
def test_garbled_listing_fails(tmp_path, change):
    fails(garble(listing(tmp_path / "h.txt", AMPLIFIER), change), "--temp", 27)


def test_missing_listing_fails(tmp_path):
    fails(tmp_path / "absent.txt", "--temp", 27)


@pytest.mark.parametrize("temperature", ["hot", "nan", "-300"])
def test_garbled_temperature_fails(tmp_path, temperature):
    fails(listing(tmp_path / "h.txt", AMPLIFIER), "--temp", temperature)


def test_temperature_is_required(tmp_path):
    fails(listing(tmp_path / "h.txt", AMPLIFIER))


# Operating point and default file

def test_false_operating_point_fails(tmp_path):
    path = listing(tmp_path / "h.txt", AMPLIFIER)
    log = tmp_path / "run.log"
    log.write_text("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 1\n")
    assert passes(path, "--temp", 27, "--log", log)[0] == pytest.approx(91.0, abs=1e-6)
    log.write_text("Warning: source stepping failed\nNote: Transient op finished successfully\n")
    fails(path, "--temp", 27, "--log", log)
    fails(path, "--temp", 27, "--log", tmp_path / "absent.log")


def test_default_file_from_signoff_folder(tmp_path):
    listing(tmp_path / "headroom.txt", AMPLIFIER)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    assert passes("--temp", 27, env=environment)[0] == pytest.approx(91.0, abs=1e-6)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    code, _, _, errors = headroom("--temp", 27, env=environment)
    assert code == 1 and "SIGNOFF_DIR" in errors
