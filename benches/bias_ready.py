#!/usr/bin/env python3
# Bias ready time after power-up

import sys

from measure import (MeasureError, Parser, cover, last_return, read_table, record_path, report, scale, spice_number,
                     window)

REPLICAS = ("mt", "mci", "m3", "m4", "msk", "m9c", "m10c")


def ready(table, options):
    times = scale(table, "time")
    cover(times, options.tramp, options.tramp + options.hold)
    steady_from = times[-1] - options.hold

    figures, notes = {}, []
    latest = options.tramp
    for name in options.replicas:
        key = f"i(v{name})"
        if key not in table:
            raise MeasureError(f"no column named {key}")
        current = table[key]
        final = current[-1]

        # A bias left in its zero-current state reads only leakage
        if abs(final) < options.floor:
            notes.append(f"{key} ends at {final:g} A, under {options.floor:g} A: the bias did not start")
            figures[f"i_{name}_ua"] = None
            continue
        figures[f"i_{name}_ua"] = abs(final) * 1e6

        # The last stretch must hold still, or its final value is no reference
        tail = [value for _, value in window(times, current, steady_from, times[-1])]
        drift = (max(tail) - min(tail)) / abs(final)
        if drift > options.tol / 10:
            notes.append(f"{key} still moves by {drift * 100:.3g} % over the last {options.hold * 1e6:g} us")
            figures[f"i_{name}_ua"] = None
            continue

        # Take the last entry into the band after the ramp
        back = last_return(window(times, current, options.tramp, times[-1]), final, options.tol * abs(final))
        if back is not None:
            latest = max(latest, back)

    if None in figures.values():
        figures["ready_us"] = None
    else:
        figures["ready_us"] = (latest - options.tramp) * 1e6
    return figures, notes


def main(argv=None):
    parser = Parser(prog="bias_ready.py", allow_abbrev=False,
                    description="Print the time the bias lines need to settle after the supply ramp.")
    parser.add_argument("file", nargs="?", metavar="FILE", help="default $SIGNOFF_DIR/bias.dat")
    parser.add_argument("--tramp", type=spice_number, required=True)
    parser.add_argument("--tol", type=float, default=0.01)
    parser.add_argument("--hold", type=spice_number, default=50e-6)
    parser.add_argument("--floor", type=spice_number, default=10e-9)
    parser.add_argument("--replicas", nargs="+", default=list(REPLICAS), metavar="DEVICE")
    options = parser.parse_args(argv)

    try:
        figures, notes = ready(read_table(record_path(options.file, "bias.dat")), options)
    except MeasureError as error:
        sys.stderr.write(f"bias_ready.py: {error}\n")
        return 1
    return report(figures, notes, "bias_ready.py")


if __name__ == "__main__":
    sys.exit(main())
