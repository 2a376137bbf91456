#!/usr/bin/env python3
# Saturation headroom of every MOSFET

import argparse
import collections
import fnmatch
import math
import re
import sys

from measure import MeasureError, Parser, record_path

BOLTZMANN_OVER_CHARGE = 8.617333e-5
FIELDS = ("vds", "vdsat", "vgs", "vth")
OPTIONAL = ("id",)
Row = collections.namedtuple("Row", "margin path vds vdsat weak excluded idle")


def read_listing(path):
    try:
        with open(path) as handle:
            lines = [(number, line.rstrip("\n")) for number, line in enumerate(handle, 1) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Read the blocks that ngspice's show writes under altshow: the name, its model, then one value a line
    devices, current = {}, None
    for number, line in lines:
        if not line[0].isspace() and line.endswith(":"):
            name = line[:-1].lower()
            if name in devices:
                raise MeasureError(f"{path} line {number} lists {name} a second time")
            current = devices[name] = {}
            continue
        words = line.split()
        if current is None:
            raise MeasureError(f"{path} line {number} comes before any device")
        if words[0] == "model" and len(words) == 3 and words[1] == "=":
            continue
        if len(words) != 2 or words[0] not in FIELDS + OPTIONAL:
            raise MeasureError(f"{path} line {number} is not a device value: {line.strip()!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a non-numeric {words[0]}")
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number} holds a {words[0]} that is not finite")
        current[words[0]] = value

    for name, values in devices.items():
        if missing := [field for field in FIELDS if field not in values]:
            raise MeasureError(f"{path} gives no {' or '.join(missing)} for {name}")
    if not devices:
        raise MeasureError(f"{path} lists no MOSFET")
    return devices


def instance(name):
    # Turn m.xdut.xb.xms.msky130_fd_pr__nfet_01v8 into xdut.xb.xms, the path of the kit's subcircuit
    path = name[2:] if name.startswith("m.") else name
    return re.sub(r"\.msky130_fd_pr__\w+$", "", path)


def matches(name, path, pattern):
    return fnmatch.fnmatchcase(path, pattern.lower()) or fnmatch.fnmatchcase(name, pattern.lower())


def headroom(devices, options):
    # BSIM4's vdsat is at most (Vgsteff + 2 Vt) / Abulk, so in weak inversion it falls to about 2 Vt, where the
    # drain current is still some 15 % short of saturation. Require a floor of a few kT/q as well.
    floor = options.floor * BOLTZMANN_OVER_CHARGE * (options.temp + 273.15)

    # Margin of each device
    rows = []
    for name, values in devices.items():
        path = instance(name)
        excluded = any(matches(name, path, pattern) for pattern in options.exclude)

        # Take magnitudes: ngspice's BSIM4 gives a PMOS its own polarity and other models give it negative
        # values, and a device run backwards is judged from the terminal that acts as its source.
        vds, vdsat = abs(values["vds"]), abs(values["vdsat"])
        weak = abs(values["vgs"]) < abs(values["vth"])

        # A device that carries next to no current at this level, as the idle pair of a rail-to-rail stage,
        # is listed but not counted
        idle = False
        if options.idle is not None:
            if "id" not in values:
                raise MeasureError(f"--idle needs the drain current, and the listing gives none for {name}")
            idle = abs(values["id"]) < options.idle
        rows.append(Row(vds - max(vdsat, floor), path, vds, vdsat, weak, excluded, idle))
    if unused := [pattern for pattern in options.exclude if not any(matches(name, instance(name), pattern) for name in devices)]:
        raise MeasureError(f"--exclude {' '.join(unused)} matches no MOSFET")
    counted = [row for row in rows if not row.excluded and not row.idle]
    if not counted:
        raise MeasureError("every MOSFET is excluded or idle")

    # Listing, worst first, then the excluded devices
    width = max(len(row.path) for row in rows)
    lines = [f"{'device':<{width}}  {'vds':>8}  {'vdsat':>8}  {'margin':>8}  mV, floor {floor * 1e3:.1f} mV"]
    for row in sorted(rows, key=lambda row: (row.excluded or row.idle, row.margin)):
        marks = " ".join(word for word, flag in (("weak", row.weak), ("idle", row.idle), ("excluded", row.excluded)) if flag)
        lines.append(f"{row.path:<{width}}  {row.vds * 1e3:8.1f}  {row.vdsat * 1e3:8.1f}  {row.margin * 1e3:8.1f}  {marks}".rstrip())
    return min(row.margin for row in counted) * 1e3, lines


def check_log(path):
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if "Transient op finished" in text:
        raise MeasureError(f"{path}: the operating point converged only through ngspice's transient fallback")


def build_parser():
    parser = Parser(prog="headroom.py", allow_abbrev=False,
                    description="Print Vds - Vdsat of every MOSFET from the listing of ngspice's show.")
    parser.add_argument("file", nargs="?", metavar="FILE", help="default $SIGNOFF_DIR/headroom.txt")
    parser.add_argument("--temp", type=float, required=True, help="temperature in C")
    parser.add_argument("--floor", type=float, default=4.0, help="least Vdsat, in kT/q (default 4)")
    parser.add_argument("--exclude", nargs="+", action="extend", default=[], metavar="PATTERN",
                        help="devices meant to be off or in triode, as xdut.xb.xms or *.xms")
    parser.add_argument("--idle", type=float, metavar="AMPS",
                        help="leave out devices whose drain current is below AMPS (the listing must give id)")
    parser.add_argument("--log", metavar="FILE", help="ngspice log of the run, checked for a false operating point")
    return parser


def main(argv=None):
    options = build_parser().parse_args(argv)
    try:
        path = record_path(options.file, "headroom.txt")
        if options.idle is not None and not (math.isfinite(options.idle) and options.idle > 0):
            raise MeasureError(f"--idle {options.idle:g} A is not a positive current")
        if not math.isfinite(options.temp) or options.temp <= -273.15:
            raise MeasureError(f"--temp {options.temp:g} C is not a temperature")
        if options.log:
            check_log(options.log)
        margin, lines = headroom(read_listing(path), options)
    except MeasureError as error:
        sys.stderr.write(f"headroom.py: {error}\n")
        return 1

    for line in lines:
        print(line)
    print(f"sat_margin_mv = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
