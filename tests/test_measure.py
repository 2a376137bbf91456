# Waveform measurement tests

import math
import os
from pathlib import Path

import pytest

import scripts

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure.py"
REFERENCE = 0.9
BAND = 0.25e-3


# Helpers

def grid(stop, step, extra=()):
    points = set(range(0, stop + 1, step)) | {stop} | set(extra)
    return sorted(point for point in points if 0 <= point <= stop)


def tent(time, center, half, height):
    return max(0.0, height * (1 - abs(time - center) / half)) if height >= 0 else -tent(time, center, half, -height)


def write(path, names, rows, number="{: .8e}"):
    # Use the layout of ngspice wrdata with wr_vecnames
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(number.format(value) for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(kind, *arguments, env=None):
    code, figures, _, errors = scripts.run(SCRIPT, kind, *arguments, env=env)
    return code, figures, errors


def passes(kind, *arguments):
    code, figures, errors = measure(kind, *arguments)
    assert code == 0, errors
    return figures


def fails(kind, *arguments, env=None):
    code, figures, errors = measure(kind, *arguments, env=env)
    assert code == 1
    assert errors.strip(), "a failure must explain itself on stderr"
    return figures, errors


# Kickback

def kickback_file(path, kicks, stop=70_000, first=20_000, lead=2):
    starts = [first + 5_000 * k for k in range(len(kicks))]
    times = grid(stop, 25, [start + offset for start in starts for offset in range(0, 200, 2)])
    rows = []
    for time in times:
        value = REFERENCE

        # Settle from power-up, reach the full kick a lead after each packet starts, then recover
        value += 20e-3 * math.exp(-time * 1e-9 / 1e-6)
        for start, (amplitude, tau) in zip(starts, kicks):
            if time > start or (lead == 0 and time == start):
                value = REFERENCE + amplitude * math.exp(-(time - start - lead) * 1e-9 / tau)
        rows.append((time * 1e-9, value))
    return write(path, ["time", "v(vout)"], rows)


def kickback_expected(kicks, last=5, stop=70e-6, lead=2e-9):
    recover = lead + max(tau * math.log(abs(amplitude) / BAND) for amplitude, tau in kicks[-last:])
    residuals = [abs(amplitude) * math.exp(-(5e-6 - 50e-9 - lead) / tau) for amplitude, tau in kicks[:-1]]
    amplitude, tau = kicks[-1]
    residuals.append(abs(amplitude) * math.exp(-(stop - 65e-6 - lead) / tau))
    return {"recover_us": recover * 1e6,
            "dip_mv": max(abs(amplitude) for amplitude, _ in kicks) * 1e3,
            "err_mv": max(residuals) * 1e3}


EARLY = [(-5e-3, 3e-6)] * 5
LATE = [(-4e-3, 0.4e-6), (3e-3, 0.7e-6), (-6e-3, 0.5e-6), (-8e-3, 0.3e-6), (-5e-3, 0.45e-6)]


def test_kickback_recovery_dip_and_error(tmp_path):
    kicks = EARLY + LATE
    figures = passes("kickback", kickback_file(tmp_path / "k.dat", kicks))
    expected = kickback_expected(kicks)
    assert figures["recover_us"] == pytest.approx(expected["recover_us"], rel=2e-3)
    assert figures["recover_us"] == pytest.approx(0.002 + 0.7 * math.log(12), rel=2e-3)
    assert figures["dip_mv"] == pytest.approx(8.0, rel=1e-4)
    assert figures["err_mv"] == pytest.approx(expected["err_mv"], rel=2e-3)
    assert figures["rebound_pct"] == pytest.approx(0, abs=1e-6)


def test_kickback_with_kick_on_the_first_sample(tmp_path):
    kicks = [(0.0, 1e-6)] + EARLY[1:] + LATE
    figures = passes("kickback", kickback_file(tmp_path / "k.dat", kicks, lead=0))
    expected = kickback_expected(kicks, lead=0.0)
    for name in ("recover_us", "dip_mv", "err_mv"):
        assert figures[name] == pytest.approx(expected[name], rel=2e-3)


@pytest.mark.parametrize("slow", [5, 9])
def test_kickback_takes_the_slowest_counted_packet(tmp_path, slow):
    kicks = EARLY + [(-4e-3, 0.4e-6)] * 5
    kicks[slow] = (3e-3, 0.9e-6)
    figures = passes("kickback", kickback_file(tmp_path / "k.dat", kicks))
    assert figures["recover_us"] == pytest.approx(0.002 + 0.9 * math.log(12), rel=2e-3)


def test_kickback_unrecovered_packet_leaves_recovery_empty(tmp_path):
    kicks = EARLY + LATE
    kicks[7] = (-6e-3, 2e-6)
    figures, errors = fails("kickback", kickback_file(tmp_path / "k.dat", kicks))
    assert "recover_us" not in figures
    assert figures["dip_mv"] == pytest.approx(8.0, rel=1e-4)
    assert "7" in errors


def test_kickback_counts_only_the_last_packets(tmp_path):
    path = kickback_file(tmp_path / "k.dat", EARLY + LATE)
    figures, _ = fails("kickback", path, "--last", 6)
    assert "recover_us" not in figures and "err_mv" in figures


def test_kickback_start_option(tmp_path):
    path = kickback_file(tmp_path / "k.dat", [(-5e-3, 0.5e-6)] * 10, stop=82_000, first=32_000)
    figures = passes("kickback", path, "--t0", 32e-6)
    assert figures["recover_us"] == pytest.approx(0.002 + 0.5 * math.log(20), rel=2e-3)
    assert passes("kickback", path)["recover_us"] == pytest.approx(12.002 + 0.5 * math.log(20), rel=2e-3)


def test_kickback_record_too_short(tmp_path):
    fails("kickback", kickback_file(tmp_path / "k.dat", EARLY + LATE, stop=69_000))


# Kickback rebound

def rebound_file(path, packets, stop=70_000, first=20_000):
    # Shape each packet as a precursor of the other sign, the dip, a rebound and a late bump of the dip's sign
    starts = [first + 5_000 * k for k in range(len(packets))]
    rows = []
    for time in grid(stop, 25):
        value = REFERENCE
        for start, (dip, share) in zip(starts, packets):
            local = time - start
            value -= tent(local, 100, 50, 0.8 * dip)
            value += tent(local, 450, 250, dip)
            value -= tent(local, 1_500, 500, share * dip)
            value += tent(local, 3_000, 300, share * dip / 3)
        rows.append((time * 1e-9, value))
    return write(path, ["time", "v(vout)"], rows)


QUIET = [(-5e-3, 0.6)] * 5


def test_kickback_rebound_known_answer(tmp_path):
    packets = QUIET + [(-4e-3, 0.2), (3e-3, 0.3), (-6e-3, 0.1), (8e-3, 0.25), (-5e-3, 0.15)]
    figures = passes("kickback", rebound_file(tmp_path / "k.dat", packets))
    assert figures["rebound_pct"] == pytest.approx(30.0, rel=1e-6)
    assert figures["dip_mv"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("worst", [5, 9])
@pytest.mark.parametrize("sign", [1, -1])
def test_kickback_rebound_takes_the_worst_counted_packet(tmp_path, worst, sign):
    packets = QUIET + [(sign * (-1) ** k * 4e-3, 0.1) for k in range(5)]
    packets[worst] = (packets[worst][0], 0.45)
    figures = passes("kickback", rebound_file(tmp_path / "k.dat", packets))
    assert figures["rebound_pct"] == pytest.approx(45.0, rel=1e-6)


def test_kickback_rebound_counts_only_the_last_packets(tmp_path):
    packets = QUIET + [(-4e-3, 0.1)] * 5
    path = rebound_file(tmp_path / "k.dat", packets)
    assert passes("kickback", path)["rebound_pct"] == pytest.approx(10.0, rel=1e-6)
    assert passes("kickback", path, "--last", 6)["rebound_pct"] == pytest.approx(60.0, rel=1e-6)


def test_kickback_rebound_without_overshoot_is_zero(tmp_path):
    packets = QUIET + [(-4e-3, 0.0), (3e-3, 0.0)] * 2 + [(-5e-3, 0.0)]
    assert passes("kickback", rebound_file(tmp_path / "k.dat", packets))["rebound_pct"] == pytest.approx(0, abs=1e-6)


def test_kickback_rebound_window_stops_at_the_next_packet(tmp_path):
    # With 4 us between packets the next packet's precursor lies inside 5 us, so it must not count
    packets = [(-5e-3, 0.0)] * 10
    rows = []
    for time in grid(66_000, 25):
        value = REFERENCE
        for k, (dip, _) in enumerate(packets):
            local = time - (20_000 + 4_000 * k)
            value -= tent(local, 100, 50, 0.8 * dip)
            value += tent(local, 450, 250, dip)
        rows.append((time * 1e-9, value))
    path = write(tmp_path / "k.dat", ["time", "v(vout)"], rows)
    assert passes("kickback", path, "--period", 4e-6)["rebound_pct"] == pytest.approx(0, abs=1e-6)


def test_kickback_packet_without_dip_fails(tmp_path):
    packets = QUIET + [(-4e-3, 0.2), (3e-3, 0.3), (0.5e-6, 0.1), (8e-3, 0.25), (-5e-3, 0.15)]
    figures, errors = fails("kickback", rebound_file(tmp_path / "k.dat", packets))
    assert "rebound_pct" not in figures
    assert set(figures) == {"recover_us", "dip_mv", "err_mv"}
    assert "packet 7 " in errors


@pytest.mark.parametrize("cell", ["n/a", "nan", "1.2.3"])
def test_kickback_rebound_garbled_record_fails(tmp_path, cell):
    packets = QUIET + [(-4e-3, 0.2), (3e-3, 0.3), (-6e-3, 0.1), (8e-3, 0.25), (-5e-3, 0.15)]
    path = rebound_file(tmp_path / "k.dat", packets)

    # Spoil the sample at the rebound peak of the worst packet, 26.5 us
    def spoil(lines):
        index = next(i for i, line in enumerate(lines) if line.split()[0] == "2.65000000e-05")
        lines[index] = lines[index].split()[0] + " " + cell
        return lines

    figures, _ = fails("kickback", rewrite(path, spoil))
    assert not figures


# Supply rejection

def psrr_file(path, transfer, start=10.0, points=121, per_decade=20):
    rows = []
    for i in range(points):
        f = start * 10 ** (i / per_decade)
        value = transfer(f)
        rows.append((f, value.real, value.imag))
    return write(path, ["frequency", "re", "im"], rows, number="{: .10e}")


def supply_path(f):
    # A zero at the origin and a pole at 200 kHz: 60 dB of rejection at 1 kHz, about 20.97 dB at 100 kHz
    return 1e-6 * 1j * f / (1 + 1j * f / 200e3)


def test_psrr_known_answer(tmp_path):
    figures = passes("psrr", psrr_file(tmp_path / "p.dat", supply_path))
    assert set(figures) == {"psrr_1k_db", "psrr_100k_db"}
    assert figures["psrr_1k_db"] == pytest.approx(-20 * math.log10(abs(supply_path(1e3))), abs=1e-4)
    assert figures["psrr_100k_db"] == pytest.approx(20 + 10 * math.log10(1.25), abs=1e-4)


def test_psrr_of_a_gain_above_one_is_negative(tmp_path):
    figures = passes("psrr", psrr_file(tmp_path / "p.dat", lambda f: 2.0 + 0j))
    assert figures["psrr_1k_db"] == pytest.approx(-6.0206, abs=1e-4)


def test_psrr_other_frequencies(tmp_path):
    figures = passes("psrr", psrr_file(tmp_path / "p.dat", supply_path), "--at", "10k", "1meg")
    assert set(figures) == {"psrr_10k_db", "psrr_1meg_db"}
    assert figures["psrr_10k_db"] == pytest.approx(-20 * math.log10(abs(supply_path(1e4))), abs=1e-4)


@pytest.mark.parametrize("start, points, missing", [(12.0, 121, {"psrr_1k_db", "psrr_100k_db"}),
                                                    (10.0, 75, {"psrr_100k_db"}),
                                                    (10.01, 121, {"psrr_1k_db", "psrr_100k_db"})])
def test_psrr_grid_without_the_point_fails(tmp_path, start, points, missing):
    figures, errors = fails("psrr", psrr_file(tmp_path / "p.dat", supply_path, start, points))
    assert not missing & set(figures)
    assert set(figures) == {"psrr_1k_db", "psrr_100k_db"} - missing
    assert all(name in errors for name in missing)


def test_psrr_zero_transfer_fails(tmp_path):
    fails("psrr", psrr_file(tmp_path / "p.dat", lambda f: 0j))


@pytest.mark.parametrize("text", ["1.5k", "abc", "", "k"])
def test_psrr_garbled_frequency_fails(tmp_path, text):
    fails("psrr", psrr_file(tmp_path / "p.dat", supply_path), "--at", text)


# Linearity

def linearity_rows(error=3e-3, points=141):
    inputs = [0.2 + 1.4 * i / (points - 1) for i in range(points)]
    outputs = [0.001 + 0.998 * x for x in inputs]

    # Place a bump that is orthogonal to any line, so the fit is the original line
    middle = points // 2
    outputs[middle] += error
    outputs[middle - 10] -= error / 2
    outputs[middle + 10] -= error / 2
    return list(zip(inputs, outputs))


@pytest.mark.parametrize("error", [3e-3, -3e-3, 0.4e-3])
def test_linearity_bump(tmp_path, error):
    path = write(tmp_path / "l.dat", ["v-sweep", "v(vout)"], linearity_rows(error))
    assert passes("linearity", path)["err_mv"] == pytest.approx(abs(error) * 1e3, rel=1e-4)


@pytest.mark.parametrize("name", ["v(v-sweep)", "VIN", "v-sweep"])
def test_linearity_input_names(tmp_path, name):
    path = write(tmp_path / "l.dat", [name, "v(vout)"], linearity_rows())
    assert passes("linearity", path)["err_mv"] == pytest.approx(3.0, rel=1e-4)


def test_linearity_named_input(tmp_path):
    rows = [(x, y, y) for x, y in linearity_rows()]
    path = write(tmp_path / "l.dat", ["v-sweep", "v(copy)", "v(vout)"], rows)
    assert passes("linearity", path)["err_mv"] == pytest.approx(3.0, rel=1e-4)
    assert passes("linearity", path, "--x", "V(COPY)")["err_mv"] == pytest.approx(0.0, abs=1e-6)
    fails("linearity", path, "--x", "v(absent)")


def test_linearity_needs_three_points(tmp_path):
    fails("linearity", write(tmp_path / "l.dat", ["vin", "v(vout)"], [(0.1, 0.1), (0.2, 0.2)]))


# Static error over each input pair's own range

def ranges_rows(middle=0.9, low_error=0.2e-3, high_error=0.6e-3, step=0.005, top=1.55):
    # A straight transfer with a step of 2 mV across the midpoint and a bump of its own inside each range;
    # the tail currents swap linearly over 0.3 V around the midpoint
    rows = []
    count = int(round((top - 0.2) / step))
    for index in range(count + 1):
        x = 0.2 + index * step
        y = 0.001 + 0.999 * x + (2e-3 if x > middle else 0.0)
        if abs(x - 0.45) < 1e-9:
            y += low_error
        if abs(x - (middle + 0.4)) < 1e-9:
            y += high_error
        share = min(1.0, max(0.0, (x - middle + 0.15) / 0.3))
        rows.append((x, y, 6e-6 * (1 - share), 6e-6 * share))
    return rows


@pytest.mark.parametrize("low, high", [(0.2e-3, 0.6e-3), (0.6e-3, 0.2e-3)])
def test_ranges_bumps(tmp_path, low, high):
    path = write(tmp_path / "r.dat", ["v-sweep", "v(vout)", "pmos_pair", "nmos_pair"], ranges_rows(0.9, low, high))
    figures = passes("ranges", path)
    assert figures["vmid_v"] == pytest.approx(0.9, abs=1e-6)

    # A bump of e on one sample moves the line by e / n, so the fit reads a little under e
    assert figures["err_low_mv"] == pytest.approx(low * 1e3, rel=0.1)
    assert figures["err_high_mv"] == pytest.approx(high * 1e3, rel=0.1)


def test_ranges_leave_the_step_out(tmp_path):
    path = write(tmp_path / "r.dat", ["v-sweep", "v(vout)", "pmos_pair", "nmos_pair"], ranges_rows(0.8, 0, 0))
    figures = passes("ranges", path)
    assert figures["vmid_v"] == pytest.approx(0.8, abs=1e-6)
    assert figures["err_low_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["err_high_mv"] == pytest.approx(0.0, abs=1e-6)

    # With no gap the upper fit starts on the last sample before the step
    figures = passes("ranges", path, "--gap", "0")
    assert figures["err_high_mv"] > 0.1


def test_ranges_swapped_pairs_fail(tmp_path):
    rows = [(x, y, n, p) for x, y, p, n in ranges_rows()]
    fails("ranges", write(tmp_path / "r.dat", ["v-sweep", "v(vout)", "pmos_pair", "nmos_pair"], rows))


def test_ranges_missing_column_fails(tmp_path):
    rows = [(x, y, p) for x, y, p, n in ranges_rows()]
    fails("ranges", write(tmp_path / "r.dat", ["v-sweep", "v(vout)", "pmos_pair"], rows))


def test_ranges_midpoint_too_near_an_end_fails(tmp_path):
    rows = ranges_rows(0.25)
    fails("ranges", write(tmp_path / "r.dat", ["v-sweep", "v(vout)", "pmos_pair", "nmos_pair"], rows))


# Settling and slew

def step_file(path, rising, falling, stop=100_000, step=50, extra=()):
    fine = [*range(20_000, 40_000, 5), *range(60_000, 80_000, 5), *extra]
    rows = []
    for time in grid(stop, step, fine):
        seconds = time * 1e-9
        if time < 20_000:
            value = 0.7
        elif time < 60_000:
            value = rising(seconds - 20e-6)
        else:
            value = falling(seconds - 60e-6)
        rows.append((seconds, value))
    return write(path, ["time", "v(vout)"], rows)


def exponential_steps(path, rise_tau, fall_tau, **keywords):
    return step_file(path, lambda t: 1.2 - 0.5 * math.exp(-t / rise_tau),
                     lambda t: 0.7 + 0.5 * math.exp(-t / fall_tau), **keywords)


def ramp_steps(path, rise_rate, fall_rate, **keywords):
    return step_file(path, lambda t: min(0.7 + rise_rate * t, 1.2),
                     lambda t: max(1.2 - fall_rate * t, 0.7), **keywords)


@pytest.mark.parametrize("rise_tau, fall_tau", [(1e-6, 2e-6), (2.5e-6, 0.8e-6)])
def test_settle_takes_the_slower_edge(tmp_path, rise_tau, fall_tau):
    path = exponential_steps(tmp_path / "s.dat", rise_tau, fall_tau)
    expected = max(rise_tau, fall_tau) * math.log(0.5 / 2e-3) * 1e6
    assert passes("settle", path)["ts_us"] == pytest.approx(expected, rel=2e-3)


def test_settle_tolerance_option(tmp_path):
    path = exponential_steps(tmp_path / "s.dat", 1e-6, 2e-6)
    assert passes("settle", path, "--tol", 5e-3)["ts_us"] == pytest.approx(2 * math.log(100), rel=2e-3)


def test_settle_late_glitch_counts(tmp_path):
    def rising(t):
        bump = max(0.0, 5e-3 * (1 - abs(t - 15.1e-6) / 0.1e-6))
        return 1.2 - 0.5 * math.exp(-t / 1e-6) + bump

    path = step_file(tmp_path / "s.dat", rising, lambda t: 0.7 + 0.5 * math.exp(-t / 1e-6),
                     extra=[35_000, 35_100, 35_200])
    assert passes("settle", path)["ts_us"] == pytest.approx(15.16, rel=1e-4)


def test_settle_edge_options(tmp_path):
    path = exponential_steps(tmp_path / "s.dat", 1e-6, 2e-6)
    expected = math.log(250)
    assert passes("settle", path, "--t2", 50e-6, "--tend", 60e-6)["ts_us"] == pytest.approx(expected, rel=2e-3)


def test_settle_sparse_final_window(tmp_path):
    fails("settle", exponential_steps(tmp_path / "s.dat", 1e-6, 2e-6, step=1_500, extra=[]))


def test_settle_end_beyond_record(tmp_path):
    fails("settle", exponential_steps(tmp_path / "s.dat", 1e-6, 2e-6), "--tend", 120e-6)


@pytest.mark.parametrize("rise_rate, fall_rate, expected", [(2.0, 0.5, 0.5), (0.8, 3.0, 0.8)])
def test_slew_takes_the_slower_edge(tmp_path, rise_rate, fall_rate, expected):
    path = ramp_steps(tmp_path / "r.dat", rise_rate * 1e6, fall_rate * 1e6)
    assert passes("slew", path)["sr_vus"] == pytest.approx(expected, rel=2e-3)


def test_slew_of_exponential_edges(tmp_path):
    path = exponential_steps(tmp_path / "r.dat", 1e-6, 2e-6)
    expected = 0.6 * 0.5 / (2e-6 * math.log(4)) * 1e-6
    assert passes("slew", path)["sr_vus"] == pytest.approx(expected, rel=2e-3)


def overshoot_steps(path, rise_peak, fall_peak):
    # Ramp at 1 V/us to the level plus a peak, then back to the level at 0.5 V/us
    def edge(start, level, peak, sign):
        def value(t):
            top = 0.5 + peak
            if t < top * 1e-6:
                return start + sign * t * 1e6
            return start + sign * max(0.5, top - (t - top * 1e-6) * 0.5e6)
        return value
    return step_file(path, edge(0.7, 1.2, rise_peak, 1), edge(1.2, 0.7, fall_peak, -1))


@pytest.mark.parametrize("rise_peak, fall_peak", [(0.06, 0.01), (0.0, 0.04)])
def test_slew_overshoot_of_each_edge(tmp_path, rise_peak, fall_peak):
    figures = passes("slew", overshoot_steps(tmp_path / "o.dat", rise_peak, fall_peak))
    assert figures["rise_overshoot_pct"] == pytest.approx(rise_peak / 0.5 * 100, abs=0.05)
    assert figures["fall_overshoot_pct"] == pytest.approx(fall_peak / 0.5 * 100, abs=0.05)
    assert figures["overshoot_pct"] == pytest.approx(max(rise_peak, fall_peak) / 0.5 * 100, abs=0.05)


def test_slew_undershoot_is_no_overshoot(tmp_path):
    figures = passes("slew", exponential_steps(tmp_path / "o.dat", 1e-6, 2e-6))
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_slew_needs_a_microsecond_before_the_edge(tmp_path):
    fails("slew", ramp_steps(tmp_path / "r.dat", 2e6, 1e6), "--t1", 0.5e-6)


def test_slew_small_swing_fails(tmp_path):
    path = step_file(tmp_path / "r.dat", lambda t: 0.7 + min(t * 9e3, 9e-3), lambda t: max(0.709 - t * 9e3, 0.7))
    fails("slew", path)


# Ringing

def ring_file(path, shift=0, stop=50_000, header=("time", "v(vout)"), number="{: .8e}"):
    corners = [37_900, 38_000, 38_100, 39_500, 40_500, 41_900, 42_000, 42_100, 45_500, 46_000, 46_500]
    rows = []
    for time in grid(stop, 30, [corner + shift for corner in corners]):
        local = time - shift
        value = REFERENCE + tent(local, 38_000, 100, 10e-3) - tent(local, 42_000, 100, 0.5e-3)
        value += tent(local, 46_000, 500, 20e-3)
        if 39_500 <= local <= 40_500:
            value += 5e-3 * (40_500 - local) / 1_000
        rows.append((time * 1e-9, value))
    return write(path, header, rows, number)


def test_ring_peak_to_peak(tmp_path):
    assert passes("ring", ring_file(tmp_path / "g.dat"))["pp_mv"] == pytest.approx(3.0, rel=1e-4)


def test_ring_step_option(tmp_path):
    path = ring_file(tmp_path / "g.dat", shift=10_000, stop=60_000)
    assert passes("ring", path, "--tstep", 30e-6)["pp_mv"] == pytest.approx(3.0, rel=1e-4)


def test_ring_record_too_short(tmp_path):
    fails("ring", ring_file(tmp_path / "g.dat", stop=44_900))


# Start-up

def startup_file(path, output, stop=130_000, reference=lambda t: 1.2 * min(t / 10e-6, 1.0)):
    rows = []
    for time in grid(stop, 20):
        seconds = time * 1e-9
        vdd = 1.8 * min(seconds / 10e-6, 1.0)
        rows.append((seconds, vdd, output(seconds), reference(seconds)))
    return write(path, ["time", "v(vdd)", "v(vout)", "v(vin)"], rows)


def follower(level, tau=5e-6, begin=9e-6):
    return lambda t: 0.0 if t < begin else level * (1 - math.exp(-(t - begin) / tau))


def test_startup_ready_time(tmp_path):
    path = startup_file(tmp_path / "u.dat", follower(1.2))
    assert passes("startup", path, "--tramp", 10e-6)["ready_us"] == pytest.approx(5 * math.log(100), rel=2e-3)


def test_startup_ready_before_supply_gives_zero(tmp_path):
    path = startup_file(tmp_path / "u.dat", lambda t: 1.2 * min(t / 5e-6, 1.0))
    assert passes("startup", path, "--tramp", 10e-6)["ready_us"] == pytest.approx(0.0, abs=1e-9)


def test_startup_rail_excursion_counts(tmp_path):
    def output(t):
        return 1.8 if t < 50e-6 else 1.2 + 0.6 * math.exp(-(t - 50e-6) / 5e-6)

    path = startup_file(tmp_path / "u.dat", output)
    expected = 41 + 5 * math.log(50)
    assert passes("startup", path, "--tramp", 10e-6)["ready_us"] == pytest.approx(expected, rel=2e-3)


def test_startup_target_is_the_final_input(tmp_path):
    def output(t):
        if t < 70e-6:
            return follower(1.0)(t)
        return 1.2 - 0.2 * math.exp(-(t - 70e-6) / 5e-6)

    path = startup_file(tmp_path / "u.dat", output, reference=lambda t: 1.0 if t < 70e-6 else 1.2)
    expected = 61 + 5 * math.log(0.2 / 0.012)
    assert passes("startup", path, "--tramp", 10e-6)["ready_us"] == pytest.approx(expected, rel=2e-3)


def test_startup_crossing_on_the_way_to_a_rail_fails(tmp_path):
    path = startup_file(tmp_path / "u.dat", follower(1.8))
    figures, _ = fails("startup", path, "--tramp", 10e-6)
    assert "ready_us" not in figures


def test_startup_latch_at_a_rail_fails(tmp_path):
    settled = follower(1.2)
    path = startup_file(tmp_path / "u.dat", lambda t: settled(t) if t < 60e-6 else max(0.0, 1.2 - (t - 60e-6) * 1.2e6))
    figures, _ = fails("startup", path, "--tramp", 10e-6)
    assert "ready_us" not in figures


def test_startup_record_too_short(tmp_path):
    fails("startup", startup_file(tmp_path / "u.dat", follower(1.2), stop=105_000), "--tramp", 10e-6)


@pytest.mark.parametrize("text", ["10u", "10e-6", "0.01m", "10000n"])
def test_startup_ramp_takes_spice_suffixes(tmp_path, text):
    path = startup_file(tmp_path / "u.dat", follower(1.2))
    assert passes("startup", path, "--tramp", text)["ready_us"] == pytest.approx(5 * math.log(100), rel=2e-3)


@pytest.mark.parametrize("text", ["10x", "u", "", "1e999"])
def test_startup_garbled_ramp_fails(tmp_path, text):
    fails("startup", startup_file(tmp_path / "u.dat", follower(1.2)), "--tramp", text)


def test_startup_ramp_suffix_scales(tmp_path):
    # A ramp read 1000 times too long makes the record too short, so a lost suffix cannot pass
    fails("startup", startup_file(tmp_path / "u.dat", follower(1.2)), "--tramp", "10m")


def test_startup_needs_ramp_length(tmp_path):
    fails("startup", startup_file(tmp_path / "u.dat", follower(1.2)))


# Loop gain

class Loop:
    def __init__(self, gain, poles, zeros=(), integrator=None):
        self.gain, self.poles, self.zeros, self.integrator = gain, poles, zeros, integrator

    def value(self, f):
        total = complex(self.gain)
        if self.integrator:
            total *= 1j * f / self.integrator
        for zero in self.zeros:
            total *= 1 + 1j * f / zero
        for pole in self.poles:
            total /= 1 + 1j * f / pole
        return total

    def phase(self, f):
        angle = 90.0 if self.integrator else 0.0
        angle += sum(math.degrees(math.atan(f / zero)) for zero in self.zeros)
        return angle - sum(math.degrees(math.atan(f / pole)) for pole in self.poles)

    def unity(self, low, high):
        for _ in range(200):
            middle = math.sqrt(low * high)
            if (abs(self.value(middle)) > 1) == (abs(self.value(low)) > 1):
                low = middle
            else:
                high = middle
        return low

    def phase_crossing(self, low, high):
        for _ in range(200):
            middle = math.sqrt(low * high)
            if (self.phase(middle) > -180) == (self.phase(low) > -180):
                low = middle
            else:
                high = middle
        return low

    def write(self, path):
        frequencies = [10 ** (i / 50) for i in range(451)]
        rows = [(f, self.value(f).real, self.value(f).imag) for f in frequencies]
        return write(path, ["frequency", "re", "im"], rows)


def test_loop_first_order(tmp_path):
    code, figures, errors = measure("loop", Loop(1000, [1e3]).write(tmp_path / "t.dat"))
    ugb = 1e3 * math.sqrt(1000 ** 2 - 1)
    assert code == 0, errors
    assert figures["ugb_hz"] == pytest.approx(ugb, rel=1e-4)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(ugb / 1e3)), abs=0.01)
    assert figures["gm_db"] == pytest.approx(20 * math.log10(math.hypot(1, 1e6)) - 60, abs=0.01)
    assert "-180" in errors


def test_loop_two_poles(tmp_path):
    loop = Loop(1e4, [100, 1e6])
    figures = passes("loop", loop.write(tmp_path / "t.dat"))
    ugb = loop.unity(1e3, 1e9)
    assert figures["ugb_hz"] == pytest.approx(ugb, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(180 + loop.phase(ugb), abs=0.05)
    assert 50 < figures["pm_deg"] < 53


def test_loop_three_poles_gain_margin(tmp_path):
    loop = Loop(1e4, [100, 3e6, 1e7])
    figures = passes("loop", loop.write(tmp_path / "t.dat"))
    ugb = loop.unity(1e3, 1e9)
    f180 = loop.phase_crossing(1e5, 1e9)
    assert figures["pm_deg"] == pytest.approx(180 + loop.phase(ugb), abs=0.05)
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(abs(loop.value(f180))), abs=0.05)
    assert figures["gm_db"] > 0


def test_loop_lag_past_180_gives_negative_margin(tmp_path):
    loop = Loop(1e5, [10, 1e4, 1e4])
    figures = passes("loop", loop.write(tmp_path / "t.dat"))
    ugb = loop.unity(1e4, 1e9)
    assert figures["pm_deg"] == pytest.approx(180 + loop.phase(ugb), abs=0.05)
    assert figures["pm_deg"] < -60
    assert figures["gm_db"] < 0


@pytest.mark.parametrize("loop", [Loop(1, [1e4, 1e7, 3e7], integrator=1e3),
                                  Loop(1, [2e3, 3e3, 1e6], zeros=[600], integrator=1e3)])
def test_local_loop_worst_crossing(tmp_path, loop):
    figures = passes("loop", loop.write(tmp_path / "t.dat"), "--name", "lfl_")
    rising, falling = loop.unity(1, 1e5), loop.unity(1e5, 1e9)
    margins = [180 - abs(loop.phase(rising)), 180 - abs(loop.phase(falling))]
    assert set(figures) == {"lfl_ugb_hz", "lfl_pm_deg"}
    assert figures["lfl_ugb_hz"] == pytest.approx(falling, rel=2e-3)
    assert figures["lfl_pm_deg"] == pytest.approx(min(margins), abs=0.05)
    assert abs(margins[0] - margins[1]) > 10


def test_loop_takes_the_first_falling_crossing(tmp_path):
    loop = Loop(10, [1e3, 1e3, 1e6, 1e6, 1e7], zeros=[1e4, 1e4, 1e4])
    figures = passes("loop", loop.write(tmp_path / "t.dat"))
    crossings = [loop.unity(100, 3e4), loop.unity(3e4, 1e6), loop.unity(1e6, 1e9)]
    assert figures["ugb_hz"] == pytest.approx(crossings[0], rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(min(180 + loop.phase(f) for f in crossings), abs=0.05)
    assert figures["pm_deg"] < 180 + loop.phase(crossings[0]) - 10


def test_loop_without_falling_crossing(tmp_path):
    figures, _ = fails("loop", Loop(1, [], integrator=1e3).write(tmp_path / "t.dat"), "--name", "lfl_")
    assert set(figures) == {"lfl_pm_deg"}


def test_loop_without_crossing(tmp_path):
    fails("loop", Loop(0.5, [1e3]).write(tmp_path / "t.dat"))


def test_loop_reads_complex_columns(tmp_path):
    loop = Loop(1000, [1e3])
    rows = [(f, value.real, value.imag, value.real, value.imag) for f, value in
            ((10 ** (i / 50), loop.value(10 ** (i / 50))) for i in range(451))]
    path = write(tmp_path / "t.dat", ["frequency", "re", "im", "t", "t"], rows)
    assert passes("loop", path)["ugb_hz"] == pytest.approx(1e6, rel=1e-4)


# Reader and front end

def good_file(kind, path):
    if kind == "kickback":
        return kickback_file(path, EARLY + LATE), []
    if kind == "linearity":
        return write(path, ["v-sweep", "v(vout)"], linearity_rows()), []
    if kind == "settle":
        return exponential_steps(path, 1e-6, 2e-6), []
    if kind == "slew":
        return ramp_steps(path, 2e6, 1e6), []
    if kind == "ring":
        return ring_file(path), []
    if kind == "startup":
        return startup_file(path, follower(1.2)), ["--tramp", 10e-6]
    if kind == "psrr":
        return psrr_file(path, supply_path), []
    return Loop(1e4, [100, 1e6]).write(path), []


KINDS = ["kickback", "linearity", "settle", "slew", "ring", "startup", "psrr", "loop"]
COLUMNS = [("kickback", "time"), ("kickback", "v(vout)"), ("linearity", "v-sweep"), ("linearity", "v(vout)"),
           ("settle", "time"), ("settle", "v(vout)"), ("slew", "time"), ("slew", "v(vout)"), ("ring", "time"),
           ("ring", "v(vout)"), ("startup", "time"), ("startup", "v(vdd)"), ("startup", "v(vout)"), ("startup", "v(vin)"), ("psrr", "frequency"),
           ("psrr", "re"), ("psrr", "im"), ("loop", "frequency"), ("loop", "re"), ("loop", "im")]


def rewrite(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("kind", KINDS)
def test_good_files_pass(tmp_path, kind):
    path, options = good_file(kind, tmp_path / "w.dat")
    assert passes(kind, path, *options)


@pytest.mark.parametrize("kind", KINDS)
def test_missing_file(tmp_path, kind):
    _, options = good_file(kind, tmp_path / "w.dat")
    fails(kind, tmp_path / "absent.dat", *options)


@pytest.mark.parametrize("kind, name", COLUMNS)
def test_missing_column(tmp_path, kind, name):
    path, options = good_file(kind, tmp_path / "w.dat")
    rename = {name: "other"}
    rewrite(path, lambda lines: [" ".join(rename.get(cell, cell) for cell in lines[0].split())] + lines[1:])
    fails(kind, path, *options)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("cell", ["n/a", "nan", "1.2.3", "inf"])
def test_bad_cell(tmp_path, kind, cell):
    path, options = good_file(kind, tmp_path / "w.dat")

    def spoil(lines):
        cells = lines[100].split()
        cells[-1] = cell
        lines[100] = " ".join(cells)
        return lines

    fails(kind, rewrite(path, spoil), *options)


@pytest.mark.parametrize("kind", KINDS)
def test_truncated_last_row(tmp_path, kind):
    path, options = good_file(kind, tmp_path / "w.dat")
    fails(kind, rewrite(path, lambda lines: lines[:-1] + [lines[-1].split()[0]]), *options)


@pytest.mark.parametrize("kind", KINDS)
def test_one_row(tmp_path, kind):
    path, options = good_file(kind, tmp_path / "w.dat")
    fails(kind, rewrite(path, lambda lines: lines[:2]), *options)


@pytest.mark.parametrize("kind", KINDS)
def test_empty_file(tmp_path, kind):
    path, options = good_file(kind, tmp_path / "w.dat")
    path.write_text("")
    fails(kind, path, *options)


@pytest.mark.parametrize("kind", KINDS)
def test_header_missing(tmp_path, kind):
    path, options = good_file(kind, tmp_path / "w.dat")
    fails(kind, rewrite(path, lambda lines: lines[1:]), *options)


@pytest.mark.parametrize("kind", ["kickback", "settle", "slew", "ring", "startup", "psrr", "loop"])
def test_scale_not_increasing(tmp_path, kind):
    path, options = good_file(kind, tmp_path / "w.dat")

    def swap(lines):
        lines[50], lines[51] = lines[51], lines[50]
        return lines

    fails(kind, rewrite(path, swap), *options)


@pytest.mark.parametrize("kind", ["kickback", "settle", "slew", "ring", "startup", "psrr", "loop"])
def test_repeated_scale_value(tmp_path, kind):
    path, options = good_file(kind, tmp_path / "w.dat")
    fails(kind, rewrite(path, lambda lines: lines[:51] + lines[50:]), *options)


def test_upper_case_names_and_plain_numbers(tmp_path):
    path = ring_file(tmp_path / "g.dat", header=("TIME", "V(VOUT)"), number="{:.15g}")
    assert passes("ring", path)["pp_mv"] == pytest.approx(3.0, rel=1e-4)


def test_default_file_from_signoff_folder(tmp_path):
    ring_file(tmp_path / "ring.dat")
    code, figures, errors = measure("ring", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, errors
    assert figures["pp_mv"] == pytest.approx(3.0, rel=1e-4)


def test_default_file_for_a_prefixed_loop(tmp_path):
    Loop(1e4, [100, 1e6]).write(tmp_path / "loop.dat")
    Loop(1, [1e4, 1e7, 3e7], integrator=1e3).write(tmp_path / "lfl.dat")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    code, figures, errors = measure("loop", "--name", "lfl_", env=environment)
    assert code == 0, errors
    assert figures["lfl_ugb_hz"] > 1e7
    code, figures, errors = measure("loop", env=environment)
    assert code == 0, errors
    assert figures["ugb_hz"] < 2e6


def test_no_file_and_no_signoff_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    fails("ring", env=environment)


def test_unknown_kind_and_option(tmp_path):
    path = ring_file(tmp_path / "g.dat")
    fails("ripple", path)
    fails("ring", path, "--period", 1e-6)


# Local-loop lags

LINK_NAMES = ["cmo_cm", "cm_o1", "o1_v2", "v2_o3", "o3_out"]
IDEAL = [90, -90, -90, 90, 90]


def lags_file(path, lags, crossover=5e6, margin=None, drop=None):
    # Each link keeps a fixed phase, ideal less its lag; T falls through 0 dB at the crossover
    total = sum(lags) if margin is None else 90 - margin
    rows = []
    for i in range(201):
        f = 10 ** (5 + 3 * i / 200)
        loop = (crossover / f) * complex(math.cos(math.radians(-90 - total)), math.sin(math.radians(-90 - total)))
        row = [f, loop.real, loop.imag]
        for ideal, lag in zip(IDEAL, lags):
            angle = math.radians(ideal - lag)
            row += [2 * math.cos(angle), 2 * math.sin(angle)]
        rows.append(row)
    names = ["frequency", "re", "im"] + [f"{link}_{part}" for link in LINK_NAMES for part in ("re", "im")]
    if drop:
        index = names.index(drop)
        names.pop(index)
        rows = [row[:index] + row[index + 1:] for row in rows]
    return write(path, names, rows)


def test_lags_known_answer(tmp_path):
    lags = [4.0, 12.0, 7.5, 20.0, 3.0]
    figures = passes("lags", lags_file(tmp_path / "l.dat", lags))
    assert figures["lfl_ugb_hz"] == pytest.approx(5e6, rel=2e-3)
    assert figures["lfl_pm_deg"] == pytest.approx(90 - sum(lags), abs=0.05)
    for link, lag in zip(LINK_NAMES, lags):
        assert figures[f"lag_{link}_deg"] == pytest.approx(lag, abs=0.01)
    assert figures["lag_total_deg"] == pytest.approx(sum(lags), abs=0.05)


def test_lags_lead_past_the_wrap(tmp_path):
    # o3 to out leads by 100 degrees, so its phase of 190 is read as -170
    lags = [5.0, 5.0, 10.0, 30.0, -100.0]
    figures = passes("lags", lags_file(tmp_path / "l.dat", lags))
    assert figures["lag_o3_out_deg"] == pytest.approx(-100, abs=0.01)
    assert figures["lfl_pm_deg"] == pytest.approx(140, abs=0.05)


def test_lags_disagreeing_with_the_loop_fail(tmp_path):
    # A link read with the wrong sign or missing from the product leaves the sum off the margin
    _, errors = fails("lags", lags_file(tmp_path / "l.dat", [4.0, 12.0, 7.5, 20.0, 3.0], margin=60))
    assert "add up" in errors


def test_lags_missing_link_fails(tmp_path):
    _, errors = fails("lags", lags_file(tmp_path / "l.dat", [4.0] * 5, drop="v2_o3_im"))
    assert "v2_o3_im" in errors


def test_lags_without_crossing_fail(tmp_path):
    _, errors = fails("lags", lags_file(tmp_path / "l.dat", [4.0] * 5, crossover=1e3))
    assert "0 dB" in errors


# Four channels

def crosstalk_file(path, quiet, kick=2e-3, first=20_000, stop=70_000):
    # Channel 1 takes packets; each quiet channel moves by its given amplitude in uV after the first packet
    levels = {1: 0.45, 2: 0.2, 3: 0.45, 4: 0.7}
    rows = []
    for time in grid(stop, 25):
        after = time > first
        packet = (time - first) % 5_000 < 100 if after else False
        row = [time * 1e-9, levels[1] - (kick if packet else 0.0)]
        for channel in (2, 3, 4):
            bump = quiet.get(channel, 0.0) * 1e-6 * math.sin(math.pi * ((time - first) % 5_000) / 5_000) if after else 0.0
            row.append(levels[channel] + bump)
        rows.append(row)
    return write(path, ["time", "v(vout1)", "v(vout2)", "v(vout3)", "v(vout4)"], rows, number="{: .12e}")


@pytest.mark.parametrize("quiet, worst", [({2: 30.0, 3: 10.0, 4: -20.0}, 30.0), ({2: 10.0, 3: -20.0, 4: 30.0}, 30.0)])
def test_crosstalk_takes_the_worst_quiet_channel(tmp_path, quiet, worst):
    figures = passes("crosstalk", crosstalk_file(tmp_path / "x.dat", quiet), "--aggressor", "1", "--quiet", "2", "3", "4")
    assert figures["xtalk_uv"] == pytest.approx(worst, rel=2e-3)
    for channel, amplitude in quiet.items():
        assert figures[f"xtalk_uv_ch{channel}"] == pytest.approx(abs(amplitude), rel=2e-3)


def test_crosstalk_without_packets_fails(tmp_path):
    _, errors = fails("crosstalk", crosstalk_file(tmp_path / "x.dat", {2: 5.0}, kick=0.0),
                      "--aggressor", "1", "--quiet", "2", "3", "4")
    assert "no packet" in errors


def test_crosstalk_missing_channel_fails(tmp_path):
    path = crosstalk_file(tmp_path / "x.dat", {2: 5.0})
    path.write_text(path.read_text().replace("v(vout4)", "v(vout9)", 1))
    _, errors = fails("crosstalk", path, "--aggressor", "1", "--quiet", "2", "3", "4")
    assert "v(vout4)" in errors


def test_crosstalk_aggressor_cannot_be_quiet(tmp_path):
    fails("crosstalk", crosstalk_file(tmp_path / "x.dat", {2: 5.0}), "--aggressor", "1", "--quiet", "1", "2")


def test_crosstalk_record_starting_late_fails(tmp_path):
    fails("crosstalk", crosstalk_file(tmp_path / "x.dat", {2: 5.0}), "--aggressor", "1", "--quiet", "2", "--t0", "0.5e-6")


def two_channel_kickback(path, first, second):
    one = kickback_file(path, first).read_text().splitlines()
    two = kickback_file(path, second).read_text().splitlines()
    rows = [a.split() + [b.split()[1]] for a, b in zip(one[1:], two[1:])]
    return write(path, ["time", "v(vout1)", "v(vout2)"], [[float(x) for x in row] for row in rows])


@pytest.mark.parametrize("slow", [1, 2])
def test_kickback_channels_keep_the_slowest(tmp_path, slow):
    quick, late = [(-4e-3, 0.3e-6)] * 10, [(-4e-3, 0.6e-6)] * 10
    path = two_channel_kickback(tmp_path / "k.dat", late if slow == 1 else quick, quick if slow == 1 else late)
    figures = passes("kickback", path, "--channels", "1", "2")
    each = {channel: figures[f"recover_us_ch{channel}"] for channel in (1, 2)}
    assert figures["recover_us"] == pytest.approx(max(each.values()))
    assert each[slow] > each[3 - slow] * 1.5


def test_kickback_channels_missing_one_fails(tmp_path):
    path = two_channel_kickback(tmp_path / "k.dat", [(-4e-3, 0.3e-6)] * 10, [(-4e-3, 0.3e-6)] * 10)
    _, errors = fails("kickback", path, "--channels", "1", "3")
    assert "v(vout3)" in errors


def test_startup_channels_keep_the_latest(tmp_path):
    rows = []
    for time in grid(130_000, 20):
        seconds = time * 1e-9
        vdd = 1.8 * min(seconds / 10e-6, 1.0)
        vin = 1.2 * min(seconds / 10e-6, 1.0)
        rows.append((seconds, vdd, follower(1.2, tau=2e-6)(seconds), vin, follower(1.2, tau=5e-6)(seconds), vin))
    path = write(tmp_path / "u.dat", ["time", "v(vdd)", "v(vout1)", "v(vin1)", "v(vout2)", "v(vin2)"], rows)
    figures = passes("startup", path, "--tramp", "10u", "--channels", "1", "2")
    assert figures["ready_us_ch1"] == pytest.approx(2 * math.log(100), rel=5e-3)
    assert figures["ready_us"] == pytest.approx(5 * math.log(100), rel=2e-3)
