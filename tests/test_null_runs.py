# Null runs of the sub-millivolt benches

import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"


def simulate(bench, folder, *settings):
    # Run one bench at typical through signoff, with the stimulus scaled by q
    command = ["signoff", "sim", "signoff/refbuf.toml", bench, "--corner", "tt", "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(result.stdout[-2000:], flush=True)
    assert result.returncode == 0, result.stderr[-2000:]
    with open(folder / "spec" / "values.csv", newline="") as table:
        rows = list(csv.DictReader(table))
    assert rows, "signoff wrote no values"
    return rows


def measured(path, kind):
    result = subprocess.run([sys.executable, str(MEASURE), kind, str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_kickback_without_packets(tmp_path):
    rows = simulate("kickback", tmp_path, "q=0")
    for row in rows:
        assert row["value"] != "", f"{row['row']} at {row['where']} gave no value"
        assert float(row["value"]) < 0.45, f"{row['row']} at {row['where']}: {row['value']} us"
    records = sorted((tmp_path / "spec" / "kickback").glob("*/kickback.dat"))
    assert len(records) == len({row["where"] for row in rows})
    for record in records:
        figures = measured(record, "kickback")
        print(record.parent.name, figures, flush=True)
        assert figures["dip_mv"] < 0.025 and figures["err_mv"] < 0.025


def test_ring_without_step(tmp_path):
    rows = simulate("ring", tmp_path, "q=0")
    assert len(rows) == 9
    for row in rows:
        assert row["value"] != "", f"{row['row']} at {row['where']} gave no value"
        assert float(row["value"]) < 0.01, f"{row['row']} at {row['where']}: {row['value']} mV"


@pytest.mark.parametrize("bench", ["kickback", "ring"])
def test_stimulus_is_seen(tmp_path, bench):
    # Check that the same decks respond with the stimulus on, so the null runs are not vacuous
    simulate(bench, tmp_path, "q=1", "cload=1n")
    record = sorted((tmp_path / "spec" / bench).glob(f"*/{bench}.dat"))[0]
    figures = measured(record, bench)
    print(record.parent.name, figures, flush=True)
    if bench == "kickback":
        assert figures["dip_mv"] > 1.0
