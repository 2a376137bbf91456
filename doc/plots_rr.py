#!/usr/bin/env python3
# Rail-to-rail variant: Gm1 and the 10 nF bandwidth against the input level

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CORNERS = (("tt", "tab:blue"), ("ss_cold", "tab:green"), ("ff_hot", "tab:red"), ("fs_hot", "tab:purple"))
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_cload_10n_vref_(?P<level>[0-9.]+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
SOURCES = "Schematic of bias, swbias and core_rr, loop bench at CL = 10 nF, make plots-rr."


def figures(folder):
    # The deck echoes each pair's gm to run.log, and measure.py prints the loop's figures to post.log
    found = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        try:
            with open(path) as handle:
                found.update((key, float(value)) for key, value in FIGURE.findall(handle.read()))
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error.strerror}")
        except ValueError:
            raise PlotError(f"{path} holds a figure that is not a number")
    missing = [key for key in ("gm_pmos_us", "gm_nmos_us", "ugb_hz") if key not in found]
    if missing:
        raise PlotError(f"{folder} gives no {' or '.join(missing)}")
    return found


def read_runs(runs):
    # Collect level, Gm1 and bandwidth for each corner from the folders that signoff sim left
    parent = os.path.join(runs, "spec", "gm1")
    if not os.path.isdir(parent):
        raise PlotError(f"no run folder {parent}")
    table = {corner: [] for corner, _ in CORNERS}
    for name in sorted(os.listdir(parent)):
        match = FOLDER.match(name)
        if not match or match["corner"] not in table:
            continue
        found = figures(os.path.join(parent, name))
        gm1 = found["gm_pmos_us"] + found["gm_nmos_us"]
        table[match["corner"]].append((float(match["level"]), gm1, found["ugb_hz"] / 1e3))
    for corner, rows in table.items():
        if len(rows) < 3:
            raise PlotError(f"{len(rows)} levels for {corner} in {parent}, at least 3 are needed")
        rows.sort()
    return table


def draw(table, out):
    fig, (top, bottom) = plots.figure(2)
    for corner, color in CORNERS:
        levels, gm1, ugb = zip(*table[corner])
        top.plot(levels, gm1, color=color, label=corner)
        bottom.plot(levels, ugb, color=color, label=corner)
    top.set_ylabel("Gm1 = gm(M1) + gm(M1N) (uS)")
    top.set_title("refbuf_rr: first-stage transconductance and bandwidth against the input")
    top.legend(loc="upper left", fontsize=8, ncol=4)
    bottom.set_ylabel("UGB at 10 nF (kHz)")
    bottom.set_xlabel("Input level (V)")
    bottom.axhline(80, color="0.5", linestyle=":")
    for axis in (top, bottom):
        axis.grid(True, color="0.9")
    plots.caption(fig, SOURCES)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    plots.save(fig, out, "rr_gm1.png")


def main():
    parser = plots.measure.Parser(prog="plots_rr.py", description="Draw the rail-to-rail variant's Gm1 plot.")
    parser.add_argument("--runs", required=True, metavar="DIR", help="signoff sim --out of the gm1 runs")
    parser.add_argument("--out", required=True, metavar="DIR", help="folder for the PNG file")
    options = parser.parse_args()
    if not plots.start_matplotlib("plots_rr.py"):
        return 1
    try:
        if not os.path.isdir(options.out):
            raise PlotError(f"no output folder {options.out}")
        draw(read_runs(options.runs), options.out)
    except (PlotError, OSError) as error:
        sys.stderr.write(f"plots_rr.py: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
