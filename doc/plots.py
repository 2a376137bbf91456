#!/usr/bin/env python3
# Datasheet plots at typical

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

LOADS = (("1n", "1 nF", "tab:blue", "-"), ("10n", "10 nF", "tab:red", "--"))
TRANSISTORS = ("Transistors", "black", "-")
MODEL = ("Model", "tab:orange", "--")
BAND_COLOR = "0.85"
SIZE = (6.4, 4.0)
DPI = 100
SOURCES = "Transistors: extracted core, schematic bias. Model: refbuf.sv fitted at tt. Typical corner, make plots."


class PlotError(Exception):
    pass


def say(text):
    print(f"plots: {text}", flush=True)


def run_folder(out, bench, name):
    folder = os.path.join(out, "spec", bench, name)
    if not os.path.isdir(folder):
        parent = os.path.dirname(folder)
        found = ", ".join(sorted(os.listdir(parent))) if os.path.isdir(parent) else "no such folder"
        raise PlotError(f"no run folder {folder} (in {parent}: {found})")
    return folder


def record(folder, name, columns):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise PlotError(f"no record {path}")
    say(f"reading {path}")
    try:
        table = measure.read_table(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    missing = [column for column in columns if column not in table]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    return table


def figure(rows=1, heights=None):
    import matplotlib.pyplot as pyplot
    return pyplot.subplots(rows, 1, sharex=True, figsize=SIZE, dpi=DPI,
                           gridspec_kw={"height_ratios": heights} if heights else None)


def caption(fig, text):
    fig.text(0.01, 0.01, text, fontsize=8, color="0.3", ha="left", va="bottom")


def save(fig, out, name):
    import matplotlib.pyplot as pyplot
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)
    width, height = (round(size * DPI) for size in SIZE)
    say(f"wrote {path} ({width} x {height} pixels)")


def start_matplotlib(prog):
    # Select the file back end and the datasheet's fonts; say so and give False if matplotlib is missing
    try:
        import matplotlib
    except ImportError:
        sys.stderr.write(f"{prog}: matplotlib is not installed (make plots and make plots-rr install it)\n")
        return False
    matplotlib.use("Agg")
    matplotlib.rcParams.update({"font.size": 9, "axes.titlesize": 10})
    return True


def frequency_text(hertz):
    if hertz >= 1e6:
        return f"{hertz / 1e6:.3g} MHz"
    return f"{hertz / 1e3:.3g} kHz"


# Loop gain

def loop_gain(options):
    fig, (magnitude, phase) = figure(2)
    for load, label, color, style in LOADS:
        folder = run_folder(options.loop, "loop", f"tt_cload_{load}_vref_0.45")
        table = record(folder, "loop.dat", ("frequency", "re", "im"))
        try:
            figures, _ = measure.loop(table, argparse.Namespace(name=""))
        except measure.MeasureError as error:
            raise PlotError(f"{folder}/loop.dat: {error}") from None
        ugb, margin = figures["ugb_hz"], figures["pm_deg"]
        if ugb is None:
            raise PlotError(f"{folder}/loop.dat: |T| never falls through 0 dB")
        say(f"loop at {label}: unity gain at {ugb:.4g} Hz, phase margin {margin:.1f} deg")

        # Unwrap the phase as measure.loop does
        frequencies = table["frequency"]
        gains, phases = measure.bode(table["re"], table["im"])

        legend = f"{label}: $f_u$ = {frequency_text(ugb)}, PM = {margin:.1f}°"
        magnitude.semilogx(frequencies, gains, color=color, linestyle=style, linewidth=1.6, label=legend)
        phase.semilogx(frequencies, phases, color=color, linestyle=style, linewidth=1.6)

        # Mark the crossover and the margin
        magnitude.plot([ugb], [0], "o", color=color, markersize=5)
        phase.plot([ugb], [margin - 180], "o", color=color, markersize=5)
        phase.vlines(ugb, -180, margin - 180, color=color, linewidth=1.0)
        magnitude.axvline(ugb, color=color, linestyle=":", linewidth=0.9)

    magnitude.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_yticks(range(-360, 1, 90))
    phase.set_ylim(-360, 0)
    phase.set_xlim(10, 1e7)
    for axes in magnitude, phase:
        axes.grid(True, which="major", color="0.85", linewidth=0.6)
    magnitude.legend(loc="upper right", fontsize=8.5, framealpha=0.9)
    magnitude.set_title("Outer loop gain of the follower, reference at 0.45 V")
    caption(fig, "Transistors: extracted core, schematic bias. Typical corner (tt), make plots.")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, options.out, "loop_gain.png")


# 200 mV step

def edge_settling(times, vout, start, stop, tolerance):
    final, duration = measure.edge_settling(times, vout, start, stop, tolerance)
    if duration == math.inf:
        raise PlotError(f"the edge at {start * 1e6:g} us is still outside {tolerance * 1e3:g} mV at its end")
    return final, duration


def step(options):
    folder = run_folder(options.model, "model", "tt")
    rise, fall, end, tolerance = 20e-6, 60e-6, 100e-6, 2e-3
    fig, (voltage, settling_axes) = figure(2, heights=(3, 2))
    for source, name in (TRANSISTORS, "small.dat"), (MODEL, "model_step.dat"):
        label, color, style = source
        table = record(folder, name, ("time", "v(vout)"))
        try:
            times = measure.scale(table, "time")
            vout = table["v(vout)"]
            measure.cover(times, rise, end)
            high, rise_time = edge_settling(times, vout, rise, fall, tolerance)
            low, fall_time = edge_settling(times, vout, fall, times[-1], tolerance)
        except measure.MeasureError as error:
            raise PlotError(f"{folder}/{name}: {error}") from None
        settling = max(rise_time, fall_time) * 1e6
        say(f"step, {label.lower()}: 1 % settling {rise_time * 1e6:.2f} us rising, {fall_time * 1e6:.2f} us falling")

        # Measure each edge from its own final level
        microseconds = [time * 1e6 for time in times]
        deviation = [(value - (high if rise <= time < fall else low)) * 1e3 for time, value in zip(times, vout)]
        legend = f"{label}: $t_s$ = {settling:.1f} us"
        voltage.plot(microseconds, vout, color=color, linestyle=style, linewidth=1.5, label=legend)
        settling_axes.plot(microseconds, deviation, color=color, linestyle=style, linewidth=1.5)

        # Tick where each edge enters the band
        for start, duration in (rise, rise_time), (fall, fall_time):
            moment = (start + duration) * 1e6
            settling_axes.plot([moment], [0], "|", color=color, markersize=10, markeredgewidth=1.5)

    settling_axes.axhspan(-tolerance * 1e3, tolerance * 1e3, color=BAND_COLOR, linewidth=0, label="1 % band (2 mV)")

    voltage.set_ylabel("vout (V)")
    voltage.set_ylim(0.3, 0.7)
    settling_axes.set_ylabel("From final (mV)")
    settling_axes.set_ylim(-8, 8)
    settling_axes.set_yticks(range(-8, 9, 4))
    settling_axes.set_xlabel("Time (us)")
    settling_axes.set_xlim(0, end * 1e6)
    for axes in voltage, settling_axes:
        axes.grid(True, color="0.85", linewidth=0.6)
    voltage.legend(loc="upper right", fontsize=8.5, framealpha=0.9)
    settling_axes.legend(loc="lower right", fontsize=8.5, framealpha=0.9)
    voltage.set_title("200 mV step into 10 nF, 0.35 to 0.55 V and back")
    caption(fig, SOURCES)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, options.out, "step_200mv.png")


# Kickback record

def kickback(options):
    start, stop, band = 20e-6, 70e-6, 0.25e-3
    sources = (
        (TRANSISTORS, run_folder(options.kickback, "kickback", "tt_cload_10n"), "kickback.dat"),
        (MODEL, run_folder(options.model, "model", "tt"), "model_kickback.dat"),
    )
    fig, axes = figure()
    for (label, color, style), folder, name in sources:
        table = record(folder, name, ("time", "v(vout)"))
        try:
            times = measure.scale(table, "time")
            vout = table["v(vout)"]
            measure.cover(times, start - 1e-6, stop)
            held = measure.mean(times, vout, start - 1e-6, start)
            points = measure.window(times, vout, start, stop)
        except measure.MeasureError as error:
            raise PlotError(f"{folder}/{name}: {error}") from None

        # Take the level held before the first packet, as the kickback bench does
        peak = max(abs(value - held) for _, value in points)
        say(f"kickback, {label.lower()}: held at {held:.5f} V, largest deviation {peak * 1e3:.3f} mV")
        axes.plot([time * 1e6 for time, _ in points], [(value - held) * 1e3 for _, value in points],
                  color=color, linestyle=style, linewidth=1.3, label=label)

    axes.axhspan(-band * 1e3, band * 1e3, color=BAND_COLOR, linewidth=0, label="±0.25 mV band", zorder=0)
    axes.axhline(0, color="0.4", linewidth=0.6)
    axes.set_xlim(start * 1e6, stop * 1e6)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("vout from held level (mV)")
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.set_ylim(-2.5, 3.0)
    axes.legend(loc="upper center", ncol=3, fontsize=8.5, framealpha=0.9)
    axes.set_title("Ten 20 pC packets of alternating sign on 10 nF, reference at 0.45 V")
    caption(fig, SOURCES)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, options.out, "kickback_tt.png")


def main():
    parser = measure.Parser(prog="plots.py", description="Draw the datasheet's plots from the runs of make plots.")
    parser.add_argument("--loop", required=True, metavar="DIR", help="signoff sim --out of the loop runs")
    parser.add_argument("--kickback", required=True, metavar="DIR", help="signoff sim --out of the kickback run")
    parser.add_argument("--model", required=True, metavar="DIR", help="signoff sim --out of the model run")
    parser.add_argument("--out", required=True, metavar="DIR", help="folder for the PNG files")
    options = parser.parse_args()
    if not start_matplotlib("plots.py"):
        return 1

    try:
        if not os.path.isdir(options.out):
            raise PlotError(f"no output folder {options.out}")
        for draw in loop_gain, step, kickback:
            draw(options)
    except (PlotError, OSError) as error:
        sys.stderr.write(f"plots.py: {error}\n")
        return 1
    say("done, 3 plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
