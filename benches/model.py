#!/usr/bin/env python3
# Model bench: fit the real-number model at one corner, then compare its step with the transistors'

import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402
import fit  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def run(command, folder, log):
    print(f"model: {' '.join(command)}", file=sys.stderr, flush=True)
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")


def fresh(folder, name):
    # A record left by an earlier run must never pass for this one
    path = os.path.join(folder, name)
    if os.path.exists(path):
        os.remove(path)
    return path


def check_written(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise BenchError(f"{os.path.basename(path)} was not written")


# Each variant's top level, its outer-loop bench, and the lines of the model's own decks that place its core.
# The rail-to-rail variant is fitted at the decks' 0.45 V, where its PMOS pair alone is on.
VARIANTS = {
    "refbuf": {"top": "refbuf.spice", "loop": "loop.sp", "edits": {}},
    "rr": {
        "top": "refbuf_rr.spice",
        "loop": os.path.join("rr", "loop.sp"),
        "edits": {
            "lfl": [("xcore vdd 0 vin vfb vout cmo nb pb nc pc core\n",
                     "xsw vdd 0 nb vsw swbias\nxcore vdd 0 vin vfb vout cmo nb pb nc pc vsw core_rr\n")],
            "step": [("xdut vdd 0 vin vout vout refbuf\n", "xdut vdd 0 vin vout vout refbuf_rr\n")],
            "loop": [(".include benches/rr/midpoint.inc\n",
                      f".include {os.path.join(ROOT, 'benches', 'rr', 'midpoint.inc')}\n")],
        },
    },
}


def edit(name, text, edits):
    for old, new in edits.get(name, []):
        if text.count(old) != 1:
            raise BenchError(f"the {name} deck holds {text.count(old)} copies of {old.strip()!r}, exactly one is needed")
        text = text.replace(old, new)
    return text


def write_decks(folder, header, netlist, variant="refbuf"):
    chosen = VARIANTS[variant]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "includes.spice"), "w") as handle:
        handle.write(f".include {header}\n.include {netlist}\n.include {os.path.join(ROOT, 'spice', chosen['top'])}\n")

    # The outer loop is the loop bench itself, on this run's cells
    top = f".include spice/{chosen['top']}\n"
    with open(os.path.join(ROOT, "benches", chosen["loop"])) as handle:
        loop = handle.read()
    if top not in loop:
        raise BenchError(f"benches/{chosen['loop']} no longer includes spice/{chosen['top']}")
    decks = {"loop": edit("loop", loop.replace(top, ".include includes.spice\n"), chosen["edits"])}
    for name in ("lfl", "step"):
        with open(os.path.join(ROOT, "benches", "model", name + ".sp")) as handle:
            decks[name] = edit(name, handle.read(), chosen["edits"])
    for name, text in decks.items():
        with open(os.path.join(folder, name + ".sp"), "w") as handle:
            handle.write(text)
    return list(decks)


def simulate(folder, decks):
    records = {"loop": ["loop.dat"], "lfl": ["lfl.dat"], "step": ["large.dat", "small.dat"]}
    for name in decks:
        paths = [fresh(folder, record) for record in records[name]]
        run(["ngspice", "-b", name + ".sp"], folder, name + ".log")
        for path in paths:
            check_written(path)


def run_model(folder, stimulus, out, extra=()):
    path = fresh(folder, out)
    run(["vvp", "-n", "model.vvp", f"+stimulus={stimulus}", f"+out={out}", *extra], folder, out.replace(".dat", ".log"))
    check_written(path)
    return measure.read_table(path)


def settle_us(table):
    options = argparse.Namespace(t1=20e-6, t2=60e-6, tend=None, tol=2e-3)
    figures, notes = measure.settle(table, options)
    if figures["ts_us"] is None:
        raise BenchError("; ".join(notes))
    return figures["ts_us"]


def agreement(model, transistors):
    # Settling-time error of the model in percent of the transistors'
    if not transistors > 0:
        raise ValueError(f"the transistors' settling time is {transistors}")
    return 100 * abs(model - transistors) / transistors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.py", description="Fit the model at one corner and compare it.")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="refbuf")
    options = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.stderr.write(f"model.py: {missing.args[0]} is not set\n")
        return 1

    try:
        # Transistors: outer loop, local loop, the large step and the 200 mV step
        simulate(folder, write_decks(folder, header, netlist, options.variant))

        # Fit, and build the model with this corner's parameters
        parameters = fit.fit_all(folder, cload=10e-9)
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
        fit.write_parameters(os.path.join(folder, "refbuf_params.svh"), parameters,
                             f"{corner}: fitted by benches/model.py from the transistors' loop, local loop and large step")
        run(["iverilog", "-g2012", "-I", folder, "-o", "model.vvp",
             os.path.join(ROOT, "model", "refbuf.sv"), os.path.join(ROOT, "model", "tb_refbuf.sv")], folder, "iverilog.log")

        # The same 200 mV step on both, and the model's own kickback record
        transistors = settle_us(measure.read_table(os.path.join(folder, "small.dat")))
        model = settle_us(run_model(folder, "step", "model_step.dat", ["+low=0.35", "+high=0.55"]))
        # The last packet of the train gets 50 us, so a slow recovery is timed rather than left open
        options = argparse.Namespace(t0=20e-6, period=5e-6, packets=10, band=0.25e-3, last=1)
        kickback, notes = measure.kickback(run_model(folder, "kickback", "model_kickback.dat", ["+tail_us=50"]), options)
    except (BenchError, fit.FitError, measure.MeasureError, OSError) as error:
        sys.stderr.write(f"model.py: {error}\n")
        return 1

    figures = {
        "settle_err_pct": agreement(model, transistors),
        "ts_model_us": model,
        "ts_transistors_us": transistors,
        "model_recover_us": kickback["recover_us"],
        "model_dip_mv": kickback["dip_mv"],
        "model_rebound_pct": kickback["rebound_pct"],
    }
    figures.update(parameters)
    return measure.report(figures, notes, "model.py")


if __name__ == "__main__":
    sys.exit(main())
