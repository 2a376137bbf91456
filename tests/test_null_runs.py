# Null runs of the sub-millivolt benches

import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"


def run(bench, folder, *settings):
    # Run one bench at typical through signoff, with the stimulus scaled by q
    command = ["signoff", "sim", "signoff/refbuf.toml", bench, "--corner", "tt", "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(result.stdout[-2000:], flush=True)
    return result


def simulate(bench, folder, *settings):
    result = run(bench, folder, *settings)
    assert result.returncode == 0, result.stderr[-2000:]
    with open(folder / "spec" / "values.csv", newline="") as table:
        rows = list(csv.DictReader(table))
    assert rows, "signoff wrote no values"
    return rows


def measure(path, kind):
    result = subprocess.run([sys.executable, str(MEASURE), kind, str(path)], capture_output=True, text=True)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    return result.returncode, figures, result.stderr


def measured(path, kind):
    code, figures, errors = measure(path, kind)
    assert code == 0, errors
    return figures


def test_kickback_without_packets(tmp_path):
    # With no packet there is no dip to scale a rebound to, so every run's post fails; read its records here
    result = run("kickback", tmp_path, "q=0")
    assert result.returncode != 0, "a run without packets cannot give a rebound"
    failures = [line for line in result.stdout.splitlines() if line.startswith("kickback ")]
    assert failures and all("no rebound can be scaled" in line for line in failures), "\n".join(failures)
    records = sorted((tmp_path / "spec" / "kickback").glob("*/kickback.dat"))
    assert len(records) == len(failures)
    for record in records:
        code, figures, errors = measure(record, "kickback")
        print(record.parent.name, figures, flush=True)
        assert code == 1 and "rebound_pct" not in figures and "no rebound can be scaled" in errors
        assert figures["recover_us"] < 0.45, f"{record.parent.name}: {figures['recover_us']} us"
        assert figures["dip_mv"] < 0.025 and figures["err_mv"] < 0.025


def test_ring_without_step(tmp_path):
    rows = simulate("ring", tmp_path, "q=0")
    assert len(rows) == 9
    for row in rows:
        assert row["value"] != "", f"{row['row']} at {row['where']} gave no value"
        assert float(row["value"]) < 0.01, f"{row['row']} at {row['where']}: {row['value']} mV"


@pytest.mark.parametrize("bench", ["kickback", "ring"])
def test_stimulus_is_seen(tmp_path, bench):
    # Check that the same decks respond with the stimulus on, so the null runs are not vacuous.
    # signoff exits 1 here when a row with this stimulus is missed, such as the pending rebound row,
    # so the record is read and measured directly. 3.3 nF gives a large dip whose packets all recover.
    run(bench, tmp_path, "q=1", "cload=3.3n")
    records = sorted((tmp_path / "spec" / bench).glob(f"*/{bench}.dat"))
    assert records, f"signoff wrote no {bench} record"
    record = records[0]
    figures = measured(record, bench)
    print(record.parent.name, figures, flush=True)
    if bench == "kickback":
        assert figures["dip_mv"] > 1.0 and "rebound_pct" in figures
