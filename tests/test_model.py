# Model fit and real-number model tests

import argparse
import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import measure  # noqa: E402

# The bench shares its name with the model's folder, so load it by path
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
agreement = bench.agreement

GBW = 175e3
UGB_START = 500e3


# Synthetic records in the layout of ngspice wrdata

def write(path, names, rows):
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def frequencies(low=10, high=1e9, per_decade=40):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return numpy.logspace(math.log10(low), math.log10(high), count)


def local_loop(f, w0, wz, wp, p1):
    s = 2j * math.pi * f
    return w0 / s * (1 + s / wz) / (1 + s / wp) / (1 + s / p1)


def second_order(f, ugb, k):
    # L(s) = w0 / s / (1 + s / (K ugb)), with w0 chosen so that |L(j ugb)| = 1
    wu = 2 * math.pi * ugb
    return local_loop(f, wu * math.sqrt(1 + 1 / k ** 2), 1e15, 1e15, k * wu)


def outer_loop(f, gbw, lfl):
    s = 2j * math.pi * f
    return 2 * math.pi * gbw / s * lfl / (1 + lfl)


def response_file(path, f, values, extra=None):
    names = ["frequency", "re", "im"] + (["share_re", "share_im"] if extra is not None else [])
    rows = []
    for index, (x, value) in enumerate(zip(f, values)):
        row = [x, value.real, value.imag]
        if extra is not None:
            row += [extra[index].real, extra[index].imag]
        rows.append(row)
    return write(path, names, rows)


def close(value, expected, tolerance=0.03):
    return abs(value / expected - 1) < tolerance


# Frequency-domain fits

@pytest.mark.parametrize("ugb, k", [(500e3, 2.0), (300e3, 4.0), (4e6, 1.5)])
def test_second_order_local_loop_fitted_back(tmp_path, ugb, k):
    f = frequencies(1e3)
    result = fit.fit_lfl(measure.read_table(response_file(tmp_path / "lfl.dat", f, second_order(f, ugb, k))))
    assert close(result["lfl_ugb_hz"], ugb)
    assert close(result["lfl_k"], k)


def test_doublet_fitted_back(tmp_path):
    f = frequencies(1e3)
    lfl = local_loop(f, 2 * math.pi * 1.4e6, 2 * math.pi * 320e3, 2 * math.pi * 100e3, 2 * math.pi * 8e6)
    result = fit.fit_lfl(measure.read_table(response_file(tmp_path / "lfl.dat", f, lfl)))
    assert close(result["doublet_pole_hz"], 100e3)
    assert close(result["doublet_zero_hz"], 320e3)
    assert close(result["lfl_k"] * result["lfl_ugb_hz"], 8e6)


@pytest.mark.parametrize("gbw", [GBW, 2 * GBW])
def test_gbw_fitted_back(tmp_path, gbw):
    f = frequencies()
    table = measure.read_table(response_file(tmp_path / "loop.dat", f, outer_loop(f, gbw, second_order(f, 2e6, 3.0))))
    assert close(fit.fit_gbw(table), gbw)


def test_local_loop_at_twice_the_frequency_reads_twice(tmp_path):
    f = frequencies(1e3)
    once = fit.fit_lfl(measure.read_table(response_file(tmp_path / "a.dat", f, second_order(f, 400e3, 2.0))))
    twice = fit.fit_lfl(measure.read_table(response_file(tmp_path / "b.dat", f, second_order(f, 800e3, 2.0))))
    assert close(twice["lfl_ugb_hz"] / once["lfl_ugb_hz"], 2.0)
    assert close(twice["lfl_k"], once["lfl_k"])


def test_swapped_sign_of_the_outer_loop_fails(tmp_path):
    f = frequencies()
    table = measure.read_table(response_file(tmp_path / "loop.dat", f, -outer_loop(f, GBW, second_order(f, 2e6, 3.0))))
    with pytest.raises(fit.FitError):
        fit.fit_gbw(table)


def test_swapped_sign_of_the_local_loop_fails(tmp_path):
    f = frequencies(1e3)
    with pytest.raises(fit.FitError):
        fit.fit_lfl(measure.read_table(response_file(tmp_path / "lfl.dat", f, -second_order(f, 500e3, 2.0))))


def test_input_path_fitted_back(tmp_path):
    f = frequencies()
    parameters = {"gbw_hz": GBW}
    lfl = local_loop(f, 2 * math.pi * 1.4e6, 2 * math.pi * 320e3, 2 * math.pi * 100e3, 2 * math.pi * 8e6)
    parameters.update(fit.fit_lfl(measure.read_table(response_file(tmp_path / "lfl.dat", f, lfl))))
    path = fit.input_path(f, 2 * math.pi * 200e3, 2 * math.pi * 250e3, 2 * math.pi * 2.8e6)
    loop = measure.read_table(response_file(tmp_path / "loop.dat", f, outer_loop(f, GBW, lfl) * path))
    result = fit.fit_input(loop, parameters)
    assert close(result["input_zero_hz"], 200e3, 0.05)
    assert close(result["input_pole_hz"], 250e3, 0.05)
    assert close(result["input_lag_hz"], 2.8e6, 0.05)


def test_share_is_the_median_near_the_crossing(tmp_path):
    f = frequencies(1e3)
    share = numpy.full(len(f), 2.4 + 0j)
    table = measure.read_table(response_file(tmp_path / "lfl.dat", f, second_order(f, 500e3, 2.0), share))
    assert close(fit.fit_share(table, 500e3), 2.4)


def test_loop_that_never_crosses_fails(tmp_path):
    f = frequencies()
    with pytest.raises(fit.FitError):
        fit.fit_gbw(measure.read_table(response_file(tmp_path / "loop.dat", f, numpy.full(len(f), 10 + 0j))))


# Large step

REST, CM_REST, FLOOR, PEAK = 0.84, 0.44, 0.20, 1.04
IQ, V_SOURCE, I_SINK = 100e-6, 0.5, 3e-3


def o1_at(t):
    # Falls at 0.4 V/us to the buffer's level, at 0.1 V/us past it to the floor, rises at 1 V/us on the falling edge
    us = t * 1e6
    if us < 20:
        return REST
    if us < 60:
        if us < 21:
            return REST - 0.4 * (us - 20)
        return max(FLOOR, CM_REST - 0.1 * (us - 21)) if us < 30 else min(REST, FLOOR + 0.5 * (us - 30))
    return min(PEAK, REST + 1.0 * (us - 60)) if us < 62 else max(REST, PEAK - 0.2 * (us - 62))


def step_file(path, low=0.2, high=0.7, falling_first=False):
    rows = []
    for index in range(0, 100_001, 10):
        t = index * 1e-9
        o1 = o1_at(t)
        if falling_first:
            o1 = o1_at(t + 40e-6) if t < 60e-6 else o1_at(t - 40e-6)
        us = t * 1e6
        drive = REST - o1
        if 20 <= us < 60:
            vout = min(high, low + (high - low) * (us - 20) / 10)
            current = IQ * (1 + drive / V_SOURCE) ** 2 if us < 30 else 0.0
        else:
            vout = low if us < 20 else max(low, high - (high - low) * (us - 60) / 2)
            current = -I_SINK if 60 <= us < 62 else 0.0
        rows.append([t, vout, current, o1, CM_REST])
    return write(path, ["time", "v(vout)", "i(vsense)", "v(xdut.xc.o1)", "v(xdut.xc.cm)"], rows)


def test_large_step_known_answer(tmp_path):
    result = fit.fit_step(measure.read_table(step_file(tmp_path / "large.dat")), 20e-6, 60e-6, 0.2, 0.7)
    assert close(result["drive_max"], REST - FLOOR)
    assert close(result["drive_min"], REST - PEAK)
    assert close(result["drive_collapse"], REST - CM_REST)
    assert close(result["slew_up"], 0.4e6)
    assert close(result["slew_collapsed"], 0.1e6)
    assert close(result["slew_down"], 1.0e6)
    assert close(result["iq"], IQ)
    assert close(result["v_source"], V_SOURCE)
    assert close(result["i_sink_max"], I_SINK)


def test_large_step_clamped_above_the_buffer(tmp_path):
    # A clamp at 0.60 V holds o1 above the buffer's level: no collapse, the slew runs to 80 % of the clamped swing
    path = step_file(tmp_path / "large.dat")
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    clamped = [[float(x) for x in row] for row in rows]
    for row in clamped:
        row[3] = max(row[3], 0.60)
    write(path, ["time", "v(vout)", "i(vsense)", "v(xdut.xc.o1)", "v(xdut.xc.cm)"], clamped)
    result = fit.fit_step(measure.read_table(path), 20e-6, 60e-6, 0.2, 0.7)
    assert close(result["drive_max"], REST - 0.60)
    assert close(result["drive_collapse"], result["drive_max"])
    assert close(result["slew_up"], 0.4e6)
    assert close(result["slew_collapsed"], result["slew_up"])


def test_large_step_resting_below_the_buffer_fails(tmp_path):
    path = step_file(tmp_path / "large.dat")
    path.write_text(path.read_text().replace(f" {CM_REST:.10e}", f" {REST + 0.1:.10e}"))
    with pytest.raises(fit.FitError):
        fit.fit_step(measure.read_table(path), 20e-6, 60e-6, 0.2, 0.7)


def test_large_step_falling_first_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.fit_step(measure.read_table(step_file(tmp_path / "large.dat", falling_first=True)), 20e-6, 60e-6, 0.2, 0.7)


def test_large_step_without_the_node_fails(tmp_path):
    path = step_file(tmp_path / "large.dat")
    path.write_text(path.read_text().replace("v(xdut.xc.o1)", "v(xdut.xc.o2)", 1))
    with pytest.raises(measure.MeasureError):
        fit.fit_step(measure.read_table(path), 20e-6, 60e-6, 0.2, 0.7)


# Whole fit from a run folder

def test_missing_record_fails(tmp_path):
    f = frequencies(1e3)
    response_file(tmp_path / "lfl.dat", f, second_order(f, 500e3, 2.0), numpy.full(len(f), 2.4 + 0j))
    assert fit.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["frequency re im\n10 1.0\n", "frequency re im\n10 1.0 x\n20 2 3\n", ""])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "loop.dat").write_text(text)
    with pytest.raises(measure.MeasureError):
        fit.fit_gbw(measure.read_table(tmp_path / "loop.dat"))


def test_parameter_file_needs_every_parameter(tmp_path):
    with pytest.raises(fit.FitError):
        fit.write_parameters(tmp_path / "p.svh", {"gbw_hz": GBW}, "incomplete")


# Agreement figure

@pytest.mark.parametrize("model, transistors", [(11.0, 10.0), (9.0, 10.0)])
def test_agreement_in_both_orders(model, transistors):
    assert agreement(model, transistors) == pytest.approx(10.0)


def test_agreement_needs_a_transistor_time():
    with pytest.raises(ValueError):
        agreement(1.0, 0.0)


# Real-number model in Icarus

TYPICAL = {
    "gbw_hz": 175e3, "cl_fit": 10e-9, "lfl_ugb_hz": 500e3, "lfl_k": 16.5,
    "doublet_pole_hz": 100e3, "doublet_zero_hz": 318e3, "cm_ratio": 2.42,
    "input_zero_hz": 200e3, "input_pole_hz": 250e3, "input_lag_hz": 2.8e6,
    "iq": 100e-6, "v_source": 0.49, "i_sink_max": 3.9e-3,
    "drive_max": 0.65, "drive_min": -0.24, "drive_collapse": 0.40,
    "slew_up": 0.34e6, "slew_down": 0.75e6, "slew_collapsed": 0.074e6,
}


def run_model(folder, parameters, *arguments):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    fit.write_parameters(folder / "refbuf_params.svh", parameters, "test parameters")
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                               str(ROOT / "model" / "refbuf.sv"), str(ROOT / "model" / "tb_refbuf.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(folder / "model.vvp"), *arguments], capture_output=True, text=True)


def test_model_follows_a_step(tmp_path):
    result = run_model(tmp_path, TYPICAL, "+stimulus=step", f"+out={tmp_path / 'step.dat'}")
    assert result.returncode == 0, result.stdout + result.stderr
    table = measure.read_table(tmp_path / "step.dat")
    assert measure.value_at(table["time"], table["v(vout)"], 59.9e-6) == pytest.approx(0.55, abs=1e-5)
    assert measure.value_at(table["time"], table["v(vout)"], 99.9e-6) == pytest.approx(0.35, abs=1e-5)


def test_model_kickback_dip_is_the_packet_over_the_load(tmp_path):
    # 20 pC on 10 nF is 2 mV, less what the buffer returns within the 50 ns packet
    result = run_model(tmp_path, TYPICAL, "+stimulus=kickback", f"+out={tmp_path / 'kick.dat'}")
    assert result.returncode == 0, result.stdout + result.stderr
    table = measure.read_table(tmp_path / "kick.dat")
    options = argparse.Namespace(t0=20e-6, period=5e-6, packets=10, band=0.25e-3, last=5)
    figures, _ = measure.kickback(table, options)
    assert 1.7 < figures["dip_mv"] < 2.05


def test_model_with_negative_k_stops(tmp_path):
    result = run_model(tmp_path, dict(TYPICAL, lfl_k=-1.0), "+stimulus=step", f"+out={tmp_path / 'step.dat'}")
    assert result.returncode != 0


def test_model_without_stimulus_stops(tmp_path):
    result = run_model(tmp_path, TYPICAL, f"+out={tmp_path / 'step.dat'}")
    assert result.returncode != 0



# Decks of the rail-to-rail variant

def test_rr_decks_place_the_variant(tmp_path):
    names = bench.write_decks(str(tmp_path), "header.spice", "cells.spice", "rr")
    assert sorted(names) == ["lfl", "loop", "step"]
    assert "refbuf_rr.spice" in (tmp_path / "includes.spice").read_text()
    lfl = (tmp_path / "lfl.sp").read_text()
    assert "vsw core_rr\n" in lfl and "xsw vdd 0 nb vsw swbias\n" in lfl and "nc pc core\n" not in lfl
    assert "vout refbuf_rr\n" in (tmp_path / "step.sp").read_text()
    loop = (tmp_path / "loop.sp").read_text()
    assert ".include includes.spice\n" in loop and "spice/refbuf_rr.spice" not in loop
    assert f".include {ROOT / 'benches' / 'rr' / 'midpoint.inc'}\n" in loop


def test_refbuf_decks_are_left_as_they_are(tmp_path):
    bench.write_decks(str(tmp_path), "header.spice", "cells.spice")
    assert "nc pc core\n" in (tmp_path / "lfl.sp").read_text()
    assert "vout refbuf\n" in (tmp_path / "step.sp").read_text()


@pytest.mark.parametrize("text", ["xdut vdd 0 vin vout vout core\n", "xdut vdd 0 vin vout vout refbuf\n" * 2])
def test_variant_edit_needs_exactly_one_line(text):
    with pytest.raises(bench.BenchError):
        bench.edit("step", text, bench.VARIANTS["rr"]["edits"])
