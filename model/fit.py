#!/usr/bin/env python3
# Reference buffer model fit

import argparse
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError, column, first_reach, mean, read_table, scale, window  # noqa: E402


class FitError(Exception):
    pass


# Order and units of the model's fitted parameters
PARAMETERS = [
    ("gbw_hz", "Hz"), ("cl_fit", "F"), ("lfl_ugb_hz", "Hz"), ("lfl_k", ""),
    ("doublet_pole_hz", "Hz"), ("doublet_zero_hz", "Hz"), ("cm_ratio", ""),
    ("input_zero_hz", "Hz"), ("input_pole_hz", "Hz"), ("input_lag_hz", "Hz"),
    ("iq", "A"), ("v_source", "V"), ("i_sink_max", "A"),
    ("drive_max", "V"), ("drive_min", "V"), ("drive_collapse", "V"),
    ("slew_up", "V/s"), ("slew_down", "V/s"), ("slew_collapsed", "V/s"),
]


# Frequency responses

def response(table):
    frequencies = numpy.array(scale(table, "frequency"))
    values = numpy.array(column(table, "re")) + 1j * numpy.array(column(table, "im"))
    if frequencies[0] <= 0:
        raise FitError("frequencies must be positive")
    if not numpy.all(numpy.abs(values) > 0):
        raise FitError("the loop gain is zero at some frequency")
    return frequencies, values


def unity_crossing(frequencies, gains):
    # First fall of |T| through 1, interpolated in log-log
    magnitudes = numpy.abs(gains)
    for i in range(len(frequencies) - 1):
        if magnitudes[i] >= 1 > magnitudes[i + 1]:
            x0, x1 = math.log(frequencies[i]), math.log(frequencies[i + 1])
            y0, y1 = math.log(magnitudes[i]), math.log(magnitudes[i + 1])
            return math.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0))
    raise FitError("|T| never falls through 1")


def band(frequencies, values, low, high, least):
    mask = (frequencies >= low) & (frequencies <= high)
    if mask.sum() < least:
        raise FitError(f"{mask.sum()} points between {low:.3g} and {high:.3g} Hz, at least {least} are needed")
    return frequencies[mask], values[mask]


def fit_gbw(table):
    # Integrator plateau of the outer loop, a decade and more below its crossing
    frequencies, gains = response(table)
    ugb = unity_crossing(frequencies, gains)
    f, t = band(frequencies, gains, ugb / 100, ugb / 10, 3)
    phases = numpy.degrees(numpy.angle(t))
    if numpy.any(numpy.abs(phases + 90) > 10):
        raise FitError(f"the outer loop is not an integrator below its crossing (phase {phases.min():.1f} to {phases.max():.1f} deg)")
    return float(numpy.median(f * numpy.abs(t)))


def local_loop(frequencies, w0, wz, wp, p1):
    s = 2j * math.pi * frequencies
    return w0 / s * (1 + s / wz) / (1 + s / wp) / (1 + s / p1)


def fit_lfl(table):
    # L(s) = w0 / s * (1 + s/wz) / (1 + s/wp) / (1 + s/p1), fitted in log over two and a half decades.
    # The doublet's pole stays below the crossing and P1 above it. Otherwise the doublet's zero can cancel
    # P1 and its pole take P1's place, and K would be anything.
    frequencies, gains = response(table)
    crossing = unity_crossing(frequencies, gains)
    f, l = band(frequencies, gains, crossing / 50, crossing * 10, 12)
    wc = 2 * math.pi * crossing

    def unpack(theta):
        w0, below, spread, above = numpy.exp(numpy.clip(theta, -50, 50))
        wp = wc / (1 + below)
        return w0, wp * spread, wp, wc * (1 + above)

    def residual(theta):
        error = numpy.log(local_loop(f, *unpack(theta)) / l)
        return numpy.concatenate([error.real, error.imag])

    # Start from several doublets and keep the best
    w0 = 2 * math.pi * f[0] * abs(l[0])
    best = None
    for spread in (1.0, 1.5, 3.0, 6.0):
        for place in (0.05, 0.2, 0.5):
            start = numpy.log([w0, 1 / place - 1, spread, 9.0])
            theta, cost = levenberg_marquardt(residual, start)
            if best is None or cost < best[1]:
                best = (theta, cost)
    theta, cost = best
    w0, wz, wp, p1 = unpack(theta)
    rms = math.sqrt(cost / len(f))
    if not rms <= 0.15:
        raise FitError(f"the local loop does not fit its form: rms log error {rms:.3f}")

    ugb = fitted_crossing(lambda x: abs(local_loop(numpy.array([x]), w0, wz, wp, p1)[0]), f[0], f[-1])
    return {
        "lfl_ugb_hz": ugb,
        "lfl_k": p1 / (2 * math.pi * ugb),
        "doublet_pole_hz": wp / (2 * math.pi),
        "doublet_zero_hz": wz / (2 * math.pi),
        "lfl_fit_rms": rms,
    }


def fitted_crossing(magnitude, low, high):
    if not magnitude(low) > 1 > magnitude(high):
        raise FitError("the fitted local loop does not cross 1 inside its band")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def levenberg_marquardt(residual, theta, iterations=300):
    damping = 1e-3
    error = residual(theta)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = numpy.empty((len(error), len(theta)))
        for j in range(len(theta)):
            delta = numpy.zeros(len(theta))
            delta[j] = 1e-6
            jacobian[:, j] = (residual(theta + delta) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        try:
            step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12), -gradient)
        except numpy.linalg.LinAlgError:
            break
        trial = residual(theta + step)
        trial_cost = float(trial @ trial)
        if trial_cost < cost:
            theta, error, cost = theta + step, trial, trial_cost
            damping = max(damping / 3, 1e-9)
            if numpy.max(numpy.abs(step)) < 1e-9:
                break
        else:
            damping *= 5
            if damping > 1e9:
                break
    return theta, cost


def integrator_gain(parameters):
    # w0 of the local loop, so that |L(j ugb)| = 1 with its doublet and P1, as the model computes it
    wu = 2 * math.pi * parameters["lfl_ugb_hz"]
    wp = 2 * math.pi * parameters["doublet_pole_hz"]
    wz = 2 * math.pi * parameters["doublet_zero_hz"]
    k = parameters["lfl_k"]
    doublet = math.sqrt((1 + (wu / wz) ** 2) / (1 + (wu / wp) ** 2))
    return wu * math.sqrt(1 + 1 / k ** 2) / doublet, wz, wp, k * wu


def input_path(frequencies, wz, wp, wq):
    s = 2j * math.pi * frequencies
    return (1 + s / wz) / (1 + s / wp) / (1 + s / wq) ** 2


def fit_input(table, parameters):
    # What the outer loop holds beyond GBW / s * L / (1 + L): E(s) = (1 + s/wz) / (1 + s/wp) / (1 + s/wq)^2
    # Stop at five times the crossing, where |T| is near -25 dB and no longer shapes the step. Further up,
    # the local loop's own lag at 10 nF (its crossing near 1 MHz) leaves more than this form holds.
    frequencies, gains = response(table)
    crossing = unity_crossing(frequencies, gains)
    f, t = band(frequencies, gains, crossing / 10, crossing * 5, 12)
    l = local_loop(f, *integrator_gain(parameters))
    excess = t * 2j * math.pi * f / (2 * math.pi * parameters["gbw_hz"]) * (1 + l) / l

    def residual(theta):
        error = numpy.log(input_path(f, *numpy.exp(theta)) / excess)
        return numpy.concatenate([error.real, error.imag])

    best = None
    for zero in (0.3, 1.0, 3.0):
        for lag in (3.0, 10.0, 30.0):
            start = numpy.log([2 * math.pi * crossing * zero, 2 * math.pi * crossing * zero * 1.3,
                               2 * math.pi * crossing * lag])
            theta, cost = levenberg_marquardt(residual, start)
            if best is None or cost < best[1]:
                best = (theta, cost)
    theta, cost = best
    rms = math.sqrt(cost / len(f))
    if rms > 0.1:
        raise FitError(f"the outer loop does not fit its form: rms log error {rms:.3f}")
    wz, wp, wq = numpy.exp(theta) / (2 * math.pi)
    return {"input_zero_hz": wz, "input_pole_hz": wp, "input_lag_hz": wq, "input_fit_rms": rms}


def fit_share(table, ugb):
    # Cm over the first stage's node capacitance: o1 / cmo is flat around the local loop's crossing
    frequencies = numpy.array(scale(table, "frequency"))
    share = numpy.array(column(table, "share_re")) + 1j * numpy.array(column(table, "share_im"))
    _, values = band(frequencies, share, ugb / 3, ugb * 3, 5)
    ratio = float(numpy.median(numpy.abs(values)))
    if not ratio > 0:
        raise FitError("Cm's share of the first stage's node is zero")
    return ratio


# Large step

def crossing_time(times, values, start, stop, level, direction):
    moment = first_reach(window(times, values, start, stop), level, direction)
    if moment is None:
        raise FitError(f"the first stage's output never reaches {level:.3f} V between {start:g} and {stop:g} s")
    return moment


def fit_step(table, t1, t2, low, high):
    times = scale(table, "time")
    vout = column(table, "v(vout)")
    current = column(table, "i(vsense)")
    o1 = column(table, "v(xdut.xc.o1)")
    cm = column(table, "v(xdut.xc.cm)")
    if not low < high:
        raise FitError("the large step must rise first")
    o1_rest = mean(times, o1, t1 - 1e-6, t1)
    cm_rest = mean(times, cm, t1 - 1e-6, t1)

    # Swing of the first stage's output on each edge
    rising = [(t, v) for t, v in zip(times, o1) if t1 <= t < t2]
    falling = [(t, v) for t, v in zip(times, o1) if t >= t2]
    o1_low = min(v for _, v in rising)
    o1_high = max(v for _, v in falling)
    figures = {
        "drive_max": o1_rest - o1_low,
        "drive_min": o1_rest - o1_high,
        "drive_collapse": o1_rest - cm_rest,
    }
    if not figures["drive_max"] > 0 > figures["drive_min"] or figures["drive_collapse"] <= 0:
        raise FitError("the first stage's output does not fall on the rising edge, or does not rise on the falling "
                       "edge, or rests below the current buffer's level")

    # Slew of the node: to the collapse level, halfway on past it, and back up on the falling edge
    if figures["drive_max"] > figures["drive_collapse"]:
        reach = crossing_time(times, o1, t1, t2, cm_rest, -1.0)
        figures["slew_up"] = (o1_rest - cm_rest) / (reach - t1)
        middle = (cm_rest + o1_low) / 2
        figures["slew_collapsed"] = (cm_rest - middle) / (crossing_time(times, o1, reach, t2, middle, -1.0) - reach)

    # A clamp that holds the node above the current buffer's level leaves no collapse: slew to 80 % of the
    # clamped swing, and put the collapse level at the clamp, where the model never passes it
    else:
        level = o1_rest - 0.8 * figures["drive_max"]
        figures["slew_up"] = 0.8 * figures["drive_max"] / (crossing_time(times, o1, t1, t2, level, -1.0) - t1)
        figures["slew_collapsed"] = figures["slew_up"]
        figures["drive_collapse"] = figures["drive_max"]
    level = o1_rest + 0.8 * (o1_high - o1_rest)
    figures["slew_down"] = (level - o1_rest) / (crossing_time(times, o1, t2, times[-1], level, 1.0) - t2)

    # Source device in square law while it alone drives the load: sqrt(i) is linear in the drive
    near = first_reach(window(times, vout, t1, t2), low + 0.9 * (high - low), 1.0)
    if near is None:
        raise FitError("the output never reaches 90 % of the large step")
    drive, root = [], []
    for t, v, i in zip(times, o1, current):
        if t1 <= t <= near and o1_rest - v >= figures["drive_collapse"] / 4 and i > 0:
            drive.append(o1_rest - v)
            root.append(math.sqrt(i))
    if len(drive) < 10:
        raise FitError(f"{len(drive)} samples of the source device in its slew, at least 10 are needed")
    slope, intercept = numpy.polyfit(drive, root, 1)
    if not (slope > 0 and intercept > 0):
        raise FitError("the source current does not rise with the drive")
    figures["iq"] = float(intercept ** 2)
    figures["v_source"] = float(intercept / slope)

    figures["i_sink_max"] = max(-i for t, i in zip(times, current) if t >= t2)
    if not figures["i_sink_max"] > figures["iq"]:
        raise FitError("the sink current never exceeds the quiescent current on the falling edge")
    return figures


# Parameter file

def write_parameters(path, parameters, title):
    missing = [name for name, _ in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = [f"// {title}"]
    for index, (name, unit) in enumerate(PARAMETERS):
        comma = "," if index < len(PARAMETERS) - 1 else ""
        note = f"  // {unit}" if unit else ""
        lines.append(f".{name}({parameters[name]:.6g}){comma}{note}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def fit_all(folder, cload, t1=20e-6, t2=60e-6, low=0.2, high=0.7):
    parameters = {"cl_fit": cload}
    loop = read_table(os.path.join(folder, "loop.dat"))
    parameters["gbw_hz"] = fit_gbw(loop)
    lfl = read_table(os.path.join(folder, "lfl.dat"))
    parameters.update(fit_lfl(lfl))
    parameters.update(fit_input(loop, parameters))
    parameters["cm_ratio"] = fit_share(lfl, parameters["lfl_ugb_hz"])
    parameters.update(fit_step(read_table(os.path.join(folder, "large.dat")), t1, t2, low, high))
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model's parameters from loop.dat, lfl.dat and large.dat.")
    parser.add_argument("folder")
    parser.add_argument("--cload", type=float, default=10e-9)
    parser.add_argument("--out", help="parameter file to write")
    options = parser.parse_args(argv)
    try:
        parameters = fit_all(options.folder, options.cload)
        if options.out:
            write_parameters(options.out, parameters, "fitted from " + options.folder)
    except (FitError, MeasureError) as error:
        sys.stderr.write(f"fit.py: {error}\n")
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
