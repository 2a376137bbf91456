#!/usr/bin/env python3
# Buffer waveform measurements

import argparse
import bisect
import math
import os
import re
import sys


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Usage errors exit with status 1 like every other failure, so callers test one code.
    def error(self, message):
        sys.stderr.write(f"{self.prog}: {message}\n")
        sys.exit(1)


# Table reader

def read_table(path):
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Keep the first column of each name. Complex vectors repeat their name for the imaginary part.
    header = [name.lower() for name in lines[0][1]]
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, index)

    rows = []
    for number, cells in lines[1:]:
        if len(cells) != len(header):
            raise MeasureError(f"{path} line {number} has {len(cells)} cells, the header names {len(header)}")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a non-numeric cell")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, at least 2 are needed")
    return {name: [row[index] for row in rows] for name, index in columns.items()}


def column(table, *names):
    for name in names:
        if name in table:
            return table[name]
    raise MeasureError(f"no column named {' or '.join(names)}")


def scale(table, name):
    values = column(table, name)
    for before, after in zip(values, values[1:]):
        if after <= before:
            raise MeasureError(f"{name} does not increase after {before:g}")
    return values


def slack(times):
    return 1e-9 * (times[-1] - times[0])


def snap(times, moment):
    # Move a computed boundary onto a sample within rounding distance. Otherwise 20e-6 + 6 * 5e-6 lands just past
    # the sample written at 50 us and leaves it out of its window.
    index = bisect.bisect_left(times, moment - slack(times))
    if index < len(times) and abs(times[index] - moment) <= slack(times):
        return times[index]
    return moment


def cover(times, start, stop):
    if start < times[0] - slack(times) or stop > times[-1] + slack(times):
        raise MeasureError(f"record spans {times[0]:g} to {times[-1]:g} s, but {start:g} to {stop:g} s is needed")


# Interpolation helpers

def crossing(x0, y0, x1, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def value_at(xs, ys, x):
    index = bisect.bisect_left(xs, x)
    if index == 0:
        return ys[0]
    if index == len(xs):
        return ys[-1]
    x0, x1 = xs[index - 1], xs[index]
    return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - x0) / (x1 - x0)


def window(times, values, start, stop, closed=True):
    start, stop = snap(times, start), snap(times, stop)
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    points = [(start, value_at(times, values, start))]
    points += zip(times[first:last], values[first:last])
    if closed:
        points.append((stop, value_at(times, values, stop)))
    return points


def mean(times, values, start, stop):
    start, stop = snap(times, start), snap(times, stop)
    count = bisect.bisect_right(times, stop) - bisect.bisect_left(times, start)
    if count < 2:
        raise MeasureError(f"{count} samples in {start:g} to {stop:g} s, at least 2 are needed for a mean")
    points = window(times, values, start, stop)
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return area / (stop - start)


def last_return(points, center, limit):
    # Find the last entry into center +- limit (None if never outside, inf if outside at the end)
    outside = [abs(y - center) > limit for _, y in points]
    if outside[-1]:
        return math.inf
    if not any(outside):
        return None
    index = max(i for i, flag in enumerate(outside) if flag)
    (x0, y0), (x1, y1) = points[index], points[index + 1]
    return crossing(x0, y0, x1, y1, center + math.copysign(limit, y0 - center))


def first_reach(points, level, direction):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if (y0 - level) * direction >= 0:
            return x0
        if (y1 - level) * direction >= 0:
            return crossing(x0, y0, x1, y1, level)
    return None


# Measurements

def kickback(table, options):
    times = scale(table, "time")
    vout = column(table, "v(vout)")
    t0, period, packets = options.t0, options.period, options.packets
    if period <= 0 or packets < 1 or not 1 <= options.last <= packets:
        raise MeasureError("need period > 0, packets >= 1 and 1 <= last <= packets")
    cover(times, t0 - 1e-6, t0 + packets * period)
    reference = mean(times, vout, t0 - 1e-6, t0)
    starts = [t0 + k * period for k in range(packets)]

    # Recovery of each counted packet
    figures, notes = {}, []
    recovery, open_packets = [], []
    for k in range(packets - options.last, packets):
        # Stop short of the next packet, whose first sample may already carry its kick
        if k + 1 < packets:
            points = window(times, vout, starts[k], starts[k + 1], closed=False)
        else:
            points = window(times, vout, starts[k], times[-1])
        back = last_return(points, reference, options.band)
        if back == math.inf:
            open_packets.append(str(k))
        recovery.append(0.0 if back is None else back - starts[k])
    figures["recover_us"] = None if open_packets else max(recovery) * 1e6
    if open_packets:
        notes.append(f"packet {', '.join(open_packets)} still outside the band at the end of its window")

    # Dip and error before each packet
    dip = max(abs(v - reference) for _, v in window(times, vout, t0, times[-1]))
    figures["dip_mv"] = dip * 1e3
    before = [value_at(times, vout, start - 50e-9) for start in starts[1:]] + [vout[-1]]
    figures["err_mv"] = max(abs(v - reference) for v in before) * 1e3

    # Rebound against the dip of each counted packet
    ratios, flat = [], []
    for k in range(packets - options.last, packets):
        end = starts[k] + 5e-6
        if k + 1 < packets and starts[k + 1] <= end + slack(times):
            points = window(times, vout, starts[k], starts[k + 1], closed=False)
        else:
            points = window(times, vout, starts[k], min(end, times[-1]))
        excursions = [(time, value - reference) for time, value in points]
        moment, deepest = max(excursions, key=lambda point: abs(point[1]))
        if abs(deepest) < 1e-6:
            flat.append(str(k))
            continue
        sign = math.copysign(1.0, deepest)
        rebound = max([0.0] + [-sign * excursion for time, excursion in excursions if time > moment])
        ratios.append(rebound / abs(deepest))
    figures["rebound_pct"] = None if flat else max(ratios) * 100
    if flat:
        notes.append(f"packet {', '.join(flat)} moves the output by less than 1 uV, so no rebound can be scaled to it")
    return figures, notes


def crosstalk(table, options):
    times = scale(table, "time")
    t0 = options.t0
    cover(times, t0 - 1e-6, t0 + 1e-6)

    # The aggressor must take its packets, so a bench that lost them cannot pass as quiet
    aggressor = column(table, f"v(vout{options.aggressor})")
    reference = mean(times, aggressor, t0 - 1e-6, t0)
    kick = max(abs(v - reference) for _, v in window(times, aggressor, t0, times[-1]))
    if kick < 1e-6:
        raise MeasureError(f"channel {options.aggressor} moves by {kick * 1e6:.3g} uV, so it takes no packet")

    # Largest move of each quiet channel from its level before the first packet
    figures = {}
    for channel in options.quiet:
        if channel == options.aggressor:
            raise MeasureError(f"channel {channel} cannot be the aggressor and quiet")
        vout = column(table, f"v(vout{channel})")
        held = mean(times, vout, t0 - 1e-6, t0)
        figures[f"xtalk_uv_ch{channel}"] = max(abs(v - held) for _, v in window(times, vout, t0, times[-1])) * 1e6
    figures = {"xtalk_uv": max(figures.values()), **figures}
    return figures, []


def line_error(xs, ys):
    # Largest deviation from the least-squares line
    count = len(xs)
    if count < 3:
        raise MeasureError(f"{count} points, at least 3 are needed for a line fit")
    x_mean, y_mean = sum(xs) / count, sum(ys) / count
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("the input does not vary")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    offset = y_mean - slope * x_mean
    return max(abs(y - offset - slope * x) for x, y in zip(xs, ys))


def linearity(table, options):
    names = [options.x.lower()] if options.x else ["v(v-sweep)", "v-sweep", "vin", "v(vin)"]
    xs = column(table, *names)
    ys = column(table, "v(vout)")
    return {"err_mv": line_error(xs, ys) * 1e3}, []


def ranges(table, options):
    # Static error of a rail-to-rail follower over each input pair's own range. The midpoint is the one input
    # level where the NMOS pair's current overtakes the PMOS pair's; the fits leave options.gap either side out.
    xs = scale(table, "v-sweep")
    ys = column(table, "v(vout)")
    excess = [n - p for n, p in zip(column(table, "nmos_pair"), column(table, "pmos_pair"))]
    rising = [index for index in range(1, len(xs)) if excess[index - 1] < 0 <= excess[index]]
    if len(rising) != 1 or any(value < 0 for value in excess[rising[0]:]):
        raise MeasureError(f"the NMOS pair overtakes the PMOS pair {len(rising)} times, exactly once is needed")
    index = rising[0]
    middle = crossing(xs[index - 1], excess[index - 1], xs[index], excess[index], 0)

    figures = {"vmid_v": middle}
    for name, low, high in (("err_low_mv", xs[0], middle - options.gap), ("err_high_mv", middle + options.gap, xs[-1])):
        points = [(x, y) for x, y in zip(xs, ys) if low <= x <= high]
        if len(points) < 3:
            raise MeasureError(f"{len(points)} points from {low:g} to {high:g} V, at least 3 are needed for {name}")
        figures[name] = line_error(*zip(*points)) * 1e3
    return figures, []


def edges(times, options, lead):
    tend = times[-1] if options.tend is None else options.tend
    if not options.t1 < options.t2 < tend:
        raise MeasureError("need t1 < t2 < tend")
    cover(times, options.t1 - lead, tend)
    return [(options.t1, options.t2), (options.t2, tend)]


def edge_settling(times, vout, start, stop, tolerance):
    # Final level and time to the last entry into its band (inf if still outside at the end)
    final = mean(times, vout, stop - 1e-6, stop)
    back = last_return(window(times, vout, start, stop), final, tolerance)
    return final, 0.0 if back is None else back - start


def settle(table, options):
    times = scale(table, "time")
    vout = column(table, "v(vout)")
    durations, open_edges = [], []
    for start, stop in edges(times, options, 0.0):
        _, duration = edge_settling(times, vout, start, stop, options.tol)
        if duration == math.inf:
            open_edges.append(f"{start:g} s")
        durations.append(duration)
    if open_edges:
        return {"ts_us": None}, [f"edge at {' and '.join(open_edges)} still outside the tolerance at its end"]
    return {"ts_us": max(durations) * 1e6}, []


def slew(table, options):
    times = scale(table, "time")
    vout = column(table, "v(vout)")
    rates, overshoots = [], {}
    for start, stop in edges(times, options, 1e-6):
        before = mean(times, vout, start - 1e-6, start)
        final = mean(times, vout, stop - 1e-6, stop)
        swing = final - before
        if abs(swing) < 10e-3:
            raise MeasureError(f"edge at {start:g} s swings {swing * 1e3:.3g} mV, at least 10 mV is needed")
        points = window(times, vout, start, stop)
        direction = math.copysign(1.0, swing)

        # Overshoot past the final level, as a share of the swing
        beyond = max(direction * (value - final) for _, value in points)
        side = "rise" if swing > 0 else "fall"
        overshoots[side] = max(overshoots.get(side, 0.0), max(0.0, beyond) / abs(swing) * 100)

        # 20 % and 80 % crossings
        t20 = first_reach(points, before + 0.2 * swing, direction)
        t80 = first_reach(points, before + 0.8 * swing, direction)
        if t20 is None or t80 is None:
            raise MeasureError(f"edge at {start:g} s never reaches 80 % of its swing")
        if t80 <= t20:
            raise MeasureError(f"edge at {start:g} s passes 20 % to 80 % within one sample")
        rates.append(0.6 * abs(swing) / (t80 - t20))
    figures = {"sr_vus": min(rates) * 1e-6, "overshoot_pct": max(overshoots.values())}
    figures.update({f"{side}_overshoot_pct": value for side, value in sorted(overshoots.items())})
    return figures, []


def ring(table, options):
    times = scale(table, "time")
    vout = column(table, "v(vout)")
    start, stop = options.tstep + 20e-6, options.tstep + 25e-6
    cover(times, start, stop)
    values = [v for _, v in window(times, vout, start, stop)]
    return {"pp_mv": (max(values) - min(values)) * 1e3}, []


def startup(table, options):
    times = scale(table, "time")
    vdd = column(table, "v(vdd)")
    vout = column(table, "v(vout)")
    vin = column(table, "v(vin)")
    cover(times, times[0], options.tramp + 100e-6)
    if vdd[-1] <= 0:
        raise MeasureError("v(vdd) ends at or below 0 V")
    t90 = first_reach(list(zip(times, vdd)), 0.9 * vdd[-1], 1.0)

    # The output must end inside the window, so a crossing on the way to a rail does not count.
    target = vin[-1]
    back = last_return(list(zip(times, vout)), target, 0.01 * abs(target))
    if back == math.inf:
        note = f"v(vout) ends at {vout[-1]:g} V, outside 1 % of {target:g} V"
        return {"ready_us": None}, [note]
    ready = (t90 if back is None else back) - t90
    return {"ready_us": max(ready, 0.0) * 1e6}, []


def psrr(table, options):
    frequencies = scale(table, "frequency")
    real = column(table, "re")
    imaginary = column(table, "im")
    figures, notes = {}, []
    for label, frequency in options.at:
        name = f"psrr_{label}_db"

        # Take the grid point at the frequency itself, never an interpolation
        index = bisect.bisect_left(frequencies, frequency * (1 - 1e-6))
        if index == len(frequencies) or abs(frequencies[index] - frequency) > 1e-6 * frequency:
            figures[name] = None
            notes.append(f"the grid holds no point at {frequency:g} Hz, so {name} is not measured")
            continue
        gain = math.hypot(real[index], imaginary[index])
        if gain == 0:
            raise MeasureError(f"the supply transfer is zero at {frequency:g} Hz")
        figures[name] = -20 * math.log10(gain)
    return figures, notes


def bode(real, imaginary):
    # Gain in dB and unwrapped phase in degrees
    gains, phases = [], []
    for re, im in zip(real, imaginary):
        if re == 0 and im == 0:
            raise MeasureError("the loop gain is zero at some frequency")
        gains.append(20 * math.log10(math.hypot(re, im)))
        phase = math.degrees(math.atan2(im, re))
        if phases:
            step = phase - phases[-1]
            phase = phases[-1] + step - 360 * round(step / 360)
        phases.append(phase)
    return gains, phases


def loop(table, options):
    frequencies = scale(table, "frequency")
    real = column(table, "re")
    imaginary = column(table, "im")
    if frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive")
    logs = [math.log10(f) for f in frequencies]
    gains, phases = bode(real, imaginary)

    # Margin at every 0 dB crossing
    falling, margins = [], []
    for i in range(len(logs) - 1):
        if (gains[i] > 0) != (gains[i + 1] > 0):
            position = crossing(logs[i], gains[i], logs[i + 1], gains[i + 1], 0.0)
            if gains[i] > 0:
                falling.append(position)
            # Use the unwrapped phase, so that a lag past 180 degrees gives a negative margin instead of wrapping back.
            margins.append(180 - abs(value_at(logs, phases, position)))
    if not margins:
        raise MeasureError("|T| never crosses 0 dB")

    name = options.name
    figures, notes = {}, []
    figures[name + "ugb_hz"] = 10 ** falling[0] if falling else None
    if not falling:
        notes.append("|T| never falls through 0 dB")
    figures[name + "pm_deg"] = min(margins)
    if name:
        return figures, notes

    # Gain margin beyond the first pass through -180 degrees
    folds = [math.floor((p + 180) / 360) for p in phases]
    for i in range(len(logs) - 1):
        if folds[i] != folds[i + 1]:
            level = 360 * max(folds[i], folds[i + 1]) - 180
            position = crossing(logs[i], phases[i], logs[i + 1], phases[i + 1], level)
            figures["gm_db"] = -max([value_at(logs, gains, position)] + gains[i + 1:])
            break
    else:
        figures["gm_db"] = -gains[-1]
        notes.append(f"phase stays above -180 degrees up to {frequencies[-1]:g} Hz, gm_db is taken there")
    return figures, notes


# Phase of each link of the local loop against an ideal element, at the loop's first crossover.
# Node voltage ratios include every path into a node, so a link is not one device alone. cm is taken as a
# resistive node fed through Cm, the other links as integrators of the sign they show at the crossover,
# so that ideal links leave a margin of 90 degrees.
LINKS = (("cmo", "cm", 90), ("cm", "o1", -90), ("o1", "v2", -90), ("v2", "o3", 90), ("o3", "out", 90))


def lags(table, options):
    frequencies = scale(table, "frequency")
    if frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive")
    logs = [math.log10(f) for f in frequencies]
    gains, _ = bode(column(table, "re"), column(table, "im"))
    for i in range(len(logs) - 1):
        if gains[i] > 0 >= gains[i + 1]:
            position = crossing(logs[i], gains[i], logs[i + 1], gains[i + 1], 0.0)
            break
    else:
        raise MeasureError("|T| never falls through 0 dB")

    _, phases = bode(column(table, "re"), column(table, "im"))
    margin = 180 - abs(value_at(logs, phases, position) - 360 * round(value_at(logs, phases, position) / 360))
    figures = {"lfl_ugb_hz": 10 ** position, "lfl_pm_deg": margin}
    total = 0.0
    for source, target, ideal in LINKS:
        _, phases = bode(column(table, f"{source}_{target}_re"), column(table, f"{source}_{target}_im"))
        lag = ideal - value_at(logs, phases, position)
        lag -= 360 * round(lag / 360)
        figures[f"lag_{source}_{target}_deg"] = lag
        total += lag
    figures["lag_total_deg"] = total

    # The links multiply to -T with one integrator left, so their lags must add up to 90 degrees less the margin
    if abs(90 - total - margin) > 1:
        raise MeasureError(f"the link lags add up to {total:.1f} deg, but the loop's margin is {margin:.1f} deg")
    return figures, []


# Command line

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    # Accept the SPICE suffixes that signoff passes through, as in 2u or 1m
    body = text.strip().lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if body.endswith(suffix):
            number, factor = body[:-len(suffix)], SCALE[suffix]
            break
    else:
        number, factor = body, 1.0
    try:
        value = float(number) * factor
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def labelled(text):
    # Name the figure after the frequency as written, as in psrr_100k_db
    label = text.strip().lower()
    if not re.fullmatch(r"\w+", label):
        raise argparse.ArgumentTypeError(f"not a frequency that can name a figure: {text!r}")
    return label, spice_number(text)


def record_path(path, name):
    # Default to the run folder that signoff gives
    if path is not None:
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no FILE given and SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def build_parser():
    parser = Parser(prog="measure.py", allow_abbrev=False,
                    description="Print buffer figures from an ngspice wrdata file.")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    def add(function, text):
        sub = kinds.add_parser(function.__name__, help=text, allow_abbrev=False)
        sub.add_argument("file", nargs="?", metavar="FILE", help="default $SIGNOFF_DIR/KIND.dat")
        sub.set_defaults(function=function)
        return sub

    sub = add(kickback, "recovery from charge packets")
    sub.add_argument("--channels", type=int, nargs="+", metavar="K", help="read v(voutK), keep the worst")
    sub.add_argument("--t0", type=float, default=20e-6)
    sub.add_argument("--period", type=float, default=5e-6)
    sub.add_argument("--packets", type=int, default=10)
    sub.add_argument("--band", type=float, default=0.25e-3)
    sub.add_argument("--last", type=int, default=5)

    sub = add(linearity, "deviation from a straight line")
    sub.add_argument("--x", metavar="NAME")

    sub = add(ranges, "deviation from a straight line over each input pair's own range")
    sub.add_argument("--gap", type=float, default=0.15, help="input left out either side of the midpoint, V")

    for function, text in (settle, "step settling time"), (slew, "step slew rate"):
        sub = add(function, text)
        sub.add_argument("--t1", type=float, default=20e-6)
        sub.add_argument("--t2", type=float, default=60e-6)
        sub.add_argument("--tend", type=float)
        if function is settle:
            sub.add_argument("--tol", type=float, default=2e-3)

    sub = add(ring, "ripple after a step")
    sub.add_argument("--tstep", type=float, default=20e-6)

    sub = add(startup, "time to ready after power-up")
    sub.add_argument("--tramp", type=spice_number, required=True)
    sub.add_argument("--channels", type=int, nargs="+", metavar="K", help="read v(voutK) and v(vinK), keep the worst")

    sub = add(crosstalk, "largest move of the quiet channels while one takes packets")
    sub.add_argument("--aggressor", type=int, required=True, metavar="K")
    sub.add_argument("--quiet", type=int, nargs="+", required=True, metavar="K")
    sub.add_argument("--t0", type=float, default=20e-6)

    sub = add(psrr, "supply rejection at chosen frequencies")
    sub.add_argument("--at", type=labelled, nargs="+", default=[labelled("1k"), labelled("100k")], metavar="FREQUENCY")

    add(lags, "phase lag of each local-loop link at its crossover")

    sub = add(loop, "loop gain margins")
    sub.add_argument("--name", default="", metavar="PREFIX")
    return parser


def each_channel(table, options):
    # Measure every channel as if it were the only one, and keep the worst of each figure
    worst, notes = {}, []
    for channel in options.channels:
        view = dict(table)
        view["v(vout)"] = column(table, f"v(vout{channel})")
        if f"v(vin{channel})" in table:
            view["v(vin)"] = table[f"v(vin{channel})"]
        figures, channel_notes = options.function(view, options)
        notes += [f"channel {channel}: {note}" for note in channel_notes]
        for name, value in figures.items():
            worst[f"{name}_ch{channel}"] = value
            if name not in worst or worst[name] is not None and (value is None or value > worst[name]):
                worst[name] = value
    ordered = {name: value for name, value in worst.items() if "_ch" not in name}
    ordered.update({name: value for name, value in worst.items() if "_ch" in name})
    return ordered, notes


def main(argv=None):
    options = build_parser().parse_args(argv)
    try:
        # Read a prefixed loop from its own record (lfl_ reads lfl.dat) rather than from the outer loop's file
        stem = getattr(options, "name", "").rstrip("_") or options.kind
        path = record_path(options.file, stem + ".dat")
        table = read_table(path)
        if getattr(options, "channels", None):
            figures, notes = each_channel(table, options)
        else:
            figures, notes = options.function(table, options)
    except MeasureError as error:
        sys.stderr.write(f"measure.py {options.kind}: {error}\n")
        return 1

    return report(figures, notes, f"measure.py {options.kind}")


def report(figures, notes, source):
    # Write the notes last, since a caller that merges the streams quotes the last line
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    for note in notes:
        sys.stderr.write(f"{source}: {note}\n")
    return 1 if None in figures.values() else 0


if __name__ == "__main__":
    sys.exit(main())
