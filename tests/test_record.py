# Kickback record tests

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import record  # noqa: E402

REFERENCE = 0.45
US = 1e-6
MV = 1e-3
UV = 1e-6


# Synthetic records: piecewise-linear excursions from the reference, on breakpoints that fall on the grid

def shape(sign, dip, hold, final, bump=None):
    points = [(0.05, sign * dip), (2.05, hold)]
    if bump is not None:
        points += [(3.0, hold), (3.2, bump), (3.4, hold)]
    return points + [(4.0, hold), (5.0, final)]


def synthetic(shapes, step=10e-9):
    # Settle from 5 mV above the reference until 18.5 us, so that a longer reference window reads high
    xs, ys = [0.0, 18.5 * US, record.T0], [REFERENCE + 5 * MV, REFERENCE, REFERENCE]
    for index, points in enumerate(shapes):
        start = record.T0 + index * record.PERIOD
        for offset, excursion in points:
            xs.append(start + offset * US)
            ys.append(REFERENCE + excursion)
    count = int(round(xs[-1] / step))
    times = numpy.arange(count + 1) * step
    return {"time": list(times), "v(vout)": list(numpy.interp(times, xs, ys))}


def write(path, table, names=("time", "v(vout)")):
    lines = [" ".join(names)]
    lines += [f"{time:.12e} {value:.12e}" for time, value in zip(table["time"], table["v(vout)"])]
    path.write_text("\n".join(lines) + "\n")
    return path


def crossing(x0, y0, x1, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def packet(index, recovery=1 * US, dip=2 * MV, residual=0.0, level=0.0):
    return record.Packet(index, record.T0 + index * record.PERIOD, recovery, dip, residual, level)


# Per-packet measurements

FOUR = [
    shape(-1, 2.0 * MV, 0.10 * MV, 0.04 * MV),
    shape(+1, 1.5 * MV, -0.05 * MV, -0.15 * MV),
    shape(-1, 1.0 * MV, 0.02 * MV, 0.02 * MV, bump=0.40 * MV),
    shape(+1, 3.0 * MV, 0.30 * MV, 0.30 * MV),
]


@pytest.fixture(scope="module")
def four():
    return record.measure_packets(synthetic(FOUR), 4)


def test_reference_is_the_last_microsecond_before_the_first_packet(four):
    reference, _ = four
    assert reference == pytest.approx(REFERENCE, abs=1e-9)


def test_recovery_is_the_last_entry_into_the_band(four):
    _, packets = four
    band = record.BAND
    expected = [
        crossing(0.05, -2.0 * MV, 2.05, 0.10 * MV, -band),
        crossing(0.05, 1.5 * MV, 2.05, -0.05 * MV, band),
        crossing(3.2, 0.40 * MV, 3.4, 0.02 * MV, band),
    ]
    for found, answer in zip(packets, expected):
        assert found.recovery == pytest.approx(answer * US, rel=1e-4)
    assert packets[3].recovery == math.inf


def test_dip_is_the_largest_distance_in_either_direction(four):
    _, packets = four
    assert [found.dip for found in packets] == pytest.approx([2.0 * MV, 1.5 * MV, 1.0 * MV, 3.0 * MV], rel=1e-6)


def test_residual_is_read_50_ns_before_the_next_packet(four):
    _, packets = four
    expected = [0.10 + (0.04 - 0.10) * 0.95, -0.05 + (-0.15 + 0.05) * 0.95, 0.02, 0.30]
    assert [found.residual for found in packets] == pytest.approx([value * MV for value in expected], abs=1e-9)


def test_held_level_is_the_mean_of_the_last_microsecond(four):
    _, packets = four
    expected = [(0.10 + 0.04) / 2, (-0.05 - 0.15) / 2, 0.02, 0.30]
    assert [found.level for found in packets] == pytest.approx([value * MV for value in expected], abs=1e-9)


def test_summary_names_open_packets_and_the_worst(four):
    _, packets = four
    figures = record.summarize(packets, group=2)
    assert figures["open"] == [3]
    assert figures["recovery"].index == 3
    assert figures["dip"].index == 3
    assert figures["residual"].index == 3


# Drift of the held level

@pytest.mark.parametrize("first, slope, farthest", [(10, 0.1, 199), (-10, -0.1, 199), (30, -0.1, 0)])
def test_drift_over_200_packets(first, slope, farthest):
    levels = [(first + slope * index) * UV for index in range(200)]
    shapes = [shape(1 if index % 2 else -1, 2.0 * MV, level, level) for index, level in enumerate(levels)]
    _, packets = record.measure_packets(synthetic(shapes, step=50e-9), 200)
    found, shift = record.drift(packets)
    assert found.index == farthest
    assert found.level == pytest.approx(levels[farthest], abs=1e-10)
    assert shift == pytest.approx(100 * slope * UV, abs=1e-10)


def test_drift_needs_two_groups():
    with pytest.raises(measure.MeasureError):
        record.drift([packet(index) for index in range(199)])


# Worst of the packets

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_picked_in_either_order(order):
    recoveries, residuals, levels = [1.2 * US, 2.5 * US], [0.1 * MV, -0.2 * MV], [-3 * UV, 7 * UV]
    packets = [packet(index, recovery=recoveries[slot], residual=residuals[slot], level=levels[slot])
               for index, slot in enumerate(order)]
    figures = record.summarize(packets, group=1)
    expected = order.index(1)
    assert figures["recovery"].index == expected
    assert figures["recovery"].recovery == 2.5 * US
    assert figures["residual"].index == expected
    assert figures["residual"].residual == -0.2 * MV
    assert figures["level"].index == expected
    assert figures["level"].level == 7 * UV
    assert figures["drift"] == pytest.approx(levels[order[1]] - levels[order[0]])


def test_open_packet_outranks_every_recovery():
    packets = [packet(0, recovery=4.9 * US), packet(1, recovery=math.inf), packet(2, recovery=4.95 * US)]
    figures = record.summarize(packets, group=1)
    assert figures["recovery"].index == 1
    assert figures["open"] == [1]


def test_equal_values_name_the_earliest_packet():
    packets = [packet(0, recovery=1.5 * US), packet(1, recovery=1.5 * US + 1e-16), packet(2, recovery=1.0 * US)]
    assert record.worst(packets, lambda found: found.recovery, record.RECOVERY_RESOLUTION).index == 0


# Missing or garbled records

def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        record.measure_packets(measure.read_table(tmp_path / "kickback.dat"), 4)


def test_short_record_fails(tmp_path):
    path = write(tmp_path / "kickback.dat", synthetic(FOUR[:3]))
    with pytest.raises(measure.MeasureError, match="needed for 4 packets"):
        record.measure_packets(measure.read_table(path), 4)


def test_record_starting_late_fails():
    table = synthetic(FOUR)
    late = [index for index, time in enumerate(table["time"]) if time >= 19.5 * US]
    table = {name: [values[index] for index in late] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        record.measure_packets(table, 4)


def test_record_without_vout_fails(tmp_path):
    path = write(tmp_path / "kickback.dat", synthetic(FOUR), names=("time", "v(vin)"))
    with pytest.raises(measure.MeasureError):
        record.measure_packets(measure.read_table(path), 4)


def test_record_with_a_garbled_line_fails(tmp_path):
    path = write(tmp_path / "kickback.dat", synthetic(FOUR))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


# Transistor run

def run_folder(root, name, log="No. of Data Rows : 7170\n"):
    folder = root / "spec" / "kickback" / name
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_the_10n_run_is_chosen_over_1n(tmp_path):
    run_folder(tmp_path, "tt_cload_1n")
    run_folder(tmp_path, "tt_cload_3.3n")
    chosen = run_folder(tmp_path, "tt_cload_10n")
    assert Path(record.transistor_run(tmp_path)) == chosen


@pytest.mark.parametrize("names", [[], ["tt_cload_1n", "tt_cload_3.3n"], ["ff_hot_cload_10n"], ["tt_cload_100n"]])
def test_missing_10n_run_fails(tmp_path, names):
    (tmp_path / "spec" / "kickback").mkdir(parents=True)
    for name in names:
        run_folder(tmp_path, name)
    with pytest.raises(measure.MeasureError, match="no run at tt"):
        record.transistor_run(tmp_path)


def test_run_with_another_swept_parameter_is_found(tmp_path):
    chosen = run_folder(tmp_path, "tt_cload_10n_vref_0.45")
    assert Path(record.transistor_run(tmp_path)) == chosen


def test_two_10n_runs_fail(tmp_path):
    run_folder(tmp_path, "tt_cload_10n_vref_0.2")
    run_folder(tmp_path, "tt_cload_10n_vref_0.7")
    with pytest.raises(measure.MeasureError, match="more than one run"):
        record.transistor_run(tmp_path)


def test_run_without_its_folder_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        record.transistor_run(tmp_path)


@pytest.mark.parametrize("log", [None, "Error: no such vector vout\n"])
def test_failed_transistor_run_fails(tmp_path, log):
    run_folder(tmp_path, "tt_cload_10n", log=log)
    with pytest.raises(measure.MeasureError):
        record.transistor_run(tmp_path)


def test_netlist_source_reads_the_cell_headers(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench kickback\n* core, extracted by Magic\n.subckt core a b\n.ends\n* bias\n.subckt bias a\n.ends\n")
    assert record.netlist_source(tmp_path) == (["core"], ["bias"])


# Whole script on synthetic records

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    # Replace the model runs with synthetic records, one shape a corner
    shapes = {}

    def simulate(parameters, folder, packets):
        corner = Path(parameters).stem
        work = Path(folder) / corner
        work.mkdir(parents=True, exist_ok=True)
        if isinstance(shapes[corner], Exception):
            raise shapes[corner]
        return corner, str(write(work / "kickback.dat", synthetic(shapes[corner] * packets, step=50e-9)))

    monkeypatch.setattr(record, "simulate", simulate)
    params = tmp_path / "params"
    params.mkdir()
    return shapes, params


def transistors(root):
    folder = run_folder(root, "tt_cload_10n")
    write(folder / "kickback.dat", synthetic([shape(-1, 2.0 * MV, 0.01 * MV, 0.01 * MV)] * record.TRANSISTOR_PACKETS))
    (folder / "cells.spice").write_text("* The cells of bench kickback\n* core, extracted by Magic\n* bias\n")
    return root


def run_script(tmp_path, shapes, params, corners, transistor_root):
    for corner, value in corners.items():
        (params / f"{corner}.svh").write_text("")
        shapes[corner] = value
    summary = tmp_path / "summary.rst"
    status = record.main(["--params", str(params), "--packets", "200", "--folder", str(tmp_path / "record"),
                          "--transistors", str(transistor_root), "--summary", str(summary)])
    # Join the wrapped lines, so a phrase can be found wherever the line breaks fall
    return status, " ".join(summary.read_text().split())


def test_script_passes_and_labels_every_figure(tmp_path, stand_in):
    shapes, params = stand_in
    status, text = run_script(tmp_path, shapes, params, {"tt": [shape(-1, 1.9 * MV, 0.01 * MV, 0.01 * MV)]},
                              transistors(tmp_path / "transistors"))
    assert status == 0
    assert "Recovery, transistors (extraction) (us)" in text
    assert "Recovery, model (us)" in text
    assert "Every one of the 200 packets is back within 0.25 mV" in text
    assert (tmp_path / "record" / "tt" / "packets.csv").read_text().count("\n") == 201


def test_open_packets_are_stated_without_failing(tmp_path, stand_in):
    shapes, params = stand_in
    status, text = run_script(tmp_path, shapes, params, {"tt": [shape(-1, 1.9 * MV, 0.3 * MV, 0.3 * MV)]},
                              transistors(tmp_path / "transistors"))
    assert status == 0
    assert "leaves 200 of 200" in text


def test_missing_transistor_run_fails_but_writes_the_summary(tmp_path, stand_in):
    shapes, params = stand_in
    (tmp_path / "empty").mkdir()
    status, text = run_script(tmp_path, shapes, params, {"tt": [shape(-1, 1.9 * MV, 0.01 * MV, 0.01 * MV)]},
                              tmp_path / "empty")
    assert status == 1
    assert "The transistor record could not be measured" in text


def test_failed_simulation_fails_but_writes_the_summary(tmp_path, stand_in):
    shapes, params = stand_in
    corners = {"tt": [shape(-1, 1.9 * MV, 0.01 * MV, 0.01 * MV)], "ss_cold": record.RunError("ss_cold: vvp exited with 1")}
    status, text = run_script(tmp_path, shapes, params, corners, transistors(tmp_path / "transistors"))
    assert status == 1
    assert "The model was not measured at ss_cold" in text


# One short run of the model itself

def test_model_packets_alternate_in_sign(tmp_path):
    _, path = record.simulate(str(ROOT / "model" / "params" / "tt.svh"), str(tmp_path), 3)
    table = measure.read_table(path)
    reference, packets = record.measure_packets(table, 3)
    assert reference == pytest.approx(0.45, abs=1e-6)

    # Check 20 pC on 10 nF moves vout by about 2 mV, down for the first packet and up for the second
    assert [found.dip for found in packets] == pytest.approx([1.9 * MV] * 3, rel=0.15)
    assert all(0 < found.recovery < 4.5 * US for found in packets)
    first = measure.value_at(table["time"], table["v(vout)"], record.T0 + 60e-9)
    second = measure.value_at(table["time"], table["v(vout)"], record.T0 + record.PERIOD + 60e-9)
    assert first < reference - 1 * MV < reference + 1 * MV < second
