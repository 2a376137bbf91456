# Bias ready time tests

import math
from pathlib import Path

import pytest

import scripts

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "bias_ready.py"
REPLICAS = ("mt", "mci", "m3", "m4", "msk", "m9c", "m10c")
TRAMP = 2e-6
STOP = TRAMP + 150e-6


# Helpers

def record(path, taus, finals=None, replicas=REPLICAS, stop=STOP, step=10e-9):
    # Each current rises from zero after the ramp with its own time constant, as wrdata writes it
    finals = finals or [1e-6 * (index + 1) for index in range(len(taus))]
    names = ["time", "v(vdd)"] + [f"i(v{name})" for name in replicas]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    count = int(round(stop / step))
    for index in range(count + 1):
        time = index * step
        supply = 1.8 * min(time / TRAMP, 1.0)
        values = [time, supply]
        for tau, final in zip(taus, finals):
            values.append(final * (1 - math.exp(-max(time - TRAMP, 0.0) / tau)))
        lines.append(" " + " ".join(f"{value: .10e}" for value in values) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def settled(tau):
    # The last entry into 1 % of the final value, from the ramp's end, in us
    return tau * math.log(100) * 1e6


def run(path, *arguments):
    return scripts.run(SCRIPT, path, "--tramp", "2u", *arguments)


# Known answers

def test_known_answer(tmp_path):
    taus = [1e-6, 2e-6, 1.5e-6, 1.5e-6, 0.5e-6, 2.5e-6, 2.5e-6]
    code, figures, _, errors = run(record(tmp_path / "bias.dat", taus))
    assert code == 0, errors
    assert figures["ready_us"] == pytest.approx(settled(2.5e-6), abs=0.02)
    assert figures["i_m10c_ua"] == pytest.approx(7.0, rel=1e-6)


def test_negative_currents(tmp_path):
    # ngspice gives a source's current the sign of its own branch, so the NMOS replicas read negative
    taus = [1e-6] * len(REPLICAS)
    finals = [-2e-6] * len(REPLICAS)
    code, figures, _, errors = run(record(tmp_path / "bias.dat", taus, finals))
    assert code == 0, errors
    assert figures["ready_us"] == pytest.approx(settled(1e-6), abs=0.02)
    assert figures["i_mt_ua"] == pytest.approx(2.0, rel=1e-6)


def test_late_settling(tmp_path):
    taus = [1e-6] * 6 + [13e-6]
    code, figures, _, errors = run(record(tmp_path / "bias.dat", taus))
    assert code == 0, errors
    assert figures["ready_us"] == pytest.approx(settled(13e-6), abs=0.02)
    assert figures["ready_us"] > 20


# Records that must fail

def test_still_settling(tmp_path):
    taus = [1e-6] * 6 + [40e-6]
    code, figures, _, errors = run(record(tmp_path / "bias.dat", taus))
    assert code == 1
    assert "ready_us" not in figures
    assert "i(vm10c) still moves" in errors


def test_dead_bias(tmp_path):
    taus = [1e-6] * len(REPLICAS)
    finals = [1e-12] * len(REPLICAS)
    code, figures, _, errors = run(record(tmp_path / "bias.dat", taus, finals))
    assert code == 1
    assert "ready_us" not in figures
    assert "did not start" in errors


def test_missing_column(tmp_path):
    replicas = REPLICAS[:-1]
    code, figures, _, errors = run(record(tmp_path / "bias.dat", [1e-6] * len(replicas), replicas=replicas))
    assert code == 1
    assert not figures
    assert "no column named i(vm10c)" in errors


def test_short_record(tmp_path):
    code, figures, _, errors = run(record(tmp_path / "bias.dat", [1e-6] * len(REPLICAS), stop=TRAMP + 30e-6))
    assert code == 1
    assert not figures
    assert "is needed" in errors


@pytest.mark.parametrize("damage", ["cells", "number", "empty"])
def test_garbled_file(tmp_path, damage):
    path = record(tmp_path / "bias.dat", [1e-6] * len(REPLICAS), step=100e-9)
    lines = path.read_text().splitlines()
    if damage == "cells":
        lines[40] = " ".join(lines[40].split()[:-2])
    elif damage == "number":
        lines[40] = lines[40].replace("e-", "x-", 1)
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    code, figures, _, errors = run(path)
    assert code == 1
    assert not figures
    assert errors.strip()


def test_missing_file(tmp_path):
    code, figures, _, errors = run(tmp_path / "absent.dat")
    assert code == 1
    assert "cannot read" in errors
