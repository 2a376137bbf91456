#!/usr/bin/env python3
# Model kickback record

import argparse
import collections
import concurrent.futures
import csv
import glob
import math
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError, column, last_return, mean, read_table, scale, snap, value_at, window  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "model", "tb_refbuf.sv")
MODEL = os.path.join(ROOT, "model", "refbuf.sv")

# Packets of the model testbench and of the transistor kickback bench
T0 = 20e-6
PERIOD = 5e-6
CHARGE_PC = 20
BAND = 0.25e-3
HOLD = 1e-6
AHEAD = 50e-9
GROUP = 100
SAMPLE_NS = 10
TRANSISTOR_CORNER = "tt"
TRANSISTOR_CLOAD = "10n"
TRANSISTOR_PACKETS = 10
MOST_JOBS = 4
RECOVERY_RESOLUTION = 1e-9
LEVEL_RESOLUTION = 1e-8

Packet = collections.namedtuple("Packet", "index start recovery dip residual level")


class RunError(Exception):
    pass


def say(text):
    sys.stderr.write(f"record.py: {text}\n")
    sys.stderr.flush()


# Packet measurements

def measure_packets(table, packets, t0=T0, period=PERIOD, band=BAND):
    times = scale(table, "time")
    vout = column(table, "v(vout)")
    if packets < 1:
        raise MeasureError("at least one packet is needed")

    # Check the record spans the reference and every packet's window
    end = t0 + packets * period
    if times[0] > snap(times, t0 - HOLD) or times[-1] < snap(times, end):
        raise MeasureError(f"record spans {times[0]:g} to {times[-1]:g} s, "
                           f"but {t0 - HOLD:g} to {end:g} s is needed for {packets} packets")
    reference = mean(times, vout, t0 - HOLD, t0)

    result = []
    for index in range(packets):
        start = t0 + index * period
        stop = start + period

        # Leave out the next packet's first sample, which may already carry its kick
        points = window(times, vout, start, stop, closed=False)
        back = last_return(points, reference, band)
        recovery = 0.0 if back is None else back - start
        dip = max(abs(value - reference) for _, value in points)
        residual = value_at(times, vout, stop - AHEAD) - reference
        level = mean(times, vout, stop - HOLD, stop) - reference
        result.append(Packet(index, start, recovery, dip, residual, level))
    return reference, result


def worst(packets, key, resolution=None):
    # Compare values rounded to the resolution, so that the earliest of the packets that agree to
    # rounding is named rather than one picked by the last digits of the integration
    def rounded(packet):
        value = key(packet)
        return value if resolution is None or not math.isfinite(value) else round(value / resolution)
    return max(packets, key=rounded)


def drift(packets, group=GROUP):
    if len(packets) < 2 * group:
        raise MeasureError(f"{len(packets)} packets, at least {2 * group} are needed to compare "
                           f"the first {group} held levels with the last {group}")
    farthest = worst(packets, lambda packet: abs(packet.level), LEVEL_RESOLUTION)
    first = sum(packet.level for packet in packets[:group]) / group
    last = sum(packet.level for packet in packets[-group:]) / group
    return farthest, last - first


def summarize(packets, group=GROUP):
    farthest, shift = drift(packets, group)
    return {
        "recovery": worst(packets, lambda packet: packet.recovery, RECOVERY_RESOLUTION),
        "open": [packet.index for packet in packets if packet.recovery == math.inf],
        "dip": worst(packets, lambda packet: packet.dip, LEVEL_RESOLUTION),
        "residual": worst(packets, lambda packet: abs(packet.residual), LEVEL_RESOLUTION),
        "level": farthest,
        "drift": shift,
    }


def write_packets(path, packets):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["packet", "start_us", "charge_pc", "recovery_us", "dip_mv", "residual_mv", "level_uv"])
        for packet in packets:
            recovery = "open" if packet.recovery == math.inf else f"{packet.recovery * 1e6:.4f}"
            charge = CHARGE_PC if packet.index % 2 == 0 else -CHARGE_PC
            writer.writerow([packet.index, f"{packet.start * 1e6:.3f}", charge, recovery,
                             f"{packet.dip * 1e3:.5f}", f"{packet.residual * 1e3:.5f}", f"{packet.level * 1e6:.3f}"])


# Model runs

def run_logged(command, folder, log, step):
    try:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise RunError(f"{step} could not start: {error.strerror}")
    if result.returncode != 0:
        raise RunError(f"{step} exited with {result.returncode}, see {log.name}")


def simulate(parameters, folder, packets):
    corner = os.path.splitext(os.path.basename(parameters))[0]
    work = os.path.join(folder, corner)
    os.makedirs(work, exist_ok=True)
    for name in ("kickback.dat", "packets.csv", "model.vvp"):
        if os.path.exists(os.path.join(work, name)):
            os.remove(os.path.join(work, name))
    shutil.copyfile(parameters, os.path.join(work, "refbuf_params.svh"))

    # Compile in the corner's folder, so that its parameter file is the one included
    began = time.monotonic()
    with open(os.path.join(work, "run.log"), "w") as log:
        run_logged(["iverilog", "-g2012", "-I", os.path.abspath(work), "-o", "model.vvp", TESTBENCH, MODEL],
                   work, log, f"{corner}: iverilog")
        log.flush()
        run_logged(["vvp", "-n", "model.vvp", "+stimulus=kickback", f"+packets={packets}",
                    f"+sample_ns={SAMPLE_NS}", "+out=kickback.dat"], work, log, f"{corner}: vvp")
    record = os.path.join(work, "kickback.dat")
    if not os.path.isfile(record):
        raise RunError(f"{corner}: vvp wrote no {record}")
    say(f"{corner}: simulated {packets} packets in {time.monotonic() - began:.0f} s")
    return corner, record


def run_corners(files, folder, packets, jobs):
    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, path, folder, packets): path for path in files}
        for future in concurrent.futures.as_completed(futures):
            corner = os.path.splitext(os.path.basename(futures[future]))[0]
            try:
                outcomes[corner] = future.result()[1]
            except RunError as error:
                say(f"{error}")
                outcomes[corner] = error
            except OSError as error:
                say(f"{corner}: {error}")
                outcomes[corner] = RunError(f"{corner}: {error}")
    return outcomes


# Transistor record

def transistor_run(folder, corner=TRANSISTOR_CORNER, cload=TRANSISTOR_CLOAD):
    runs = os.path.join(folder, "spec", "kickback")
    if not os.path.isdir(runs):
        raise MeasureError(f"{runs} does not exist, so signoff sim left no kickback run there")
    names = sorted(name for name in os.listdir(runs) if os.path.isdir(os.path.join(runs, name)))

    # Run folders are named after the corner and the swept parameters, as in tt_cload_10n
    chosen = [name for name in names
              if re.fullmatch(rf"{re.escape(corner)}(_.+)?", name)
              and re.search(rf"(^|_)cload_{re.escape(cload)}(_|$)", name)]
    if not chosen:
        raise MeasureError(f"no run at {corner} with cload = {cload} under {runs} "
                           f"(runs found: {', '.join(names) or 'none'})")
    if len(chosen) > 1:
        raise MeasureError(f"more than one run at {corner} with cload = {cload} under {runs}: {', '.join(chosen)}")
    run = os.path.join(runs, chosen[0])

    # Reject a run that ngspice stopped on an error
    log = os.path.join(run, "run.log")
    try:
        with open(log) as handle:
            errors = [line.strip() for line in handle if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    except OSError:
        raise MeasureError(f"{run} holds no run.log, so the simulation did not run")
    if errors:
        raise MeasureError(f"ngspice reported an error in {log}: {errors[0]}")
    return run


def netlist_source(run):
    # Read which cells came from the layout in the header that signoff writes for each cell
    path = os.path.join(run, "cells.spice")
    try:
        with open(path) as handle:
            headers = [line[1:].strip() for line in handle if line.startswith("*")]
    except OSError:
        raise MeasureError(f"{run} holds no cells.spice, so its netlist is unknown")
    extracted, drawn = [], []
    for header in headers[1:]:
        match = re.fullmatch(r"(\w+), extracted by \w+", header)
        if match:
            extracted.append(match.group(1))
        elif re.fullmatch(r"\w+", header):
            drawn.append(header)
    if not extracted and not drawn:
        raise MeasureError(f"{path} names no cell")
    return extracted, drawn


# Summary

def microseconds(seconds):
    return "open" if seconds == math.inf else f"{seconds * 1e6:.2f}"


def signed(volts, factor, digits):
    return f"{volts * factor:+.{digits}f}"


def listed(indices, most=8):
    if not indices:
        return "none"
    shown = ", ".join(str(index) for index in indices[:most])
    return f"{len(indices)} ({shown}{', ...' if len(indices) > most else ''})"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def paragraph(text, width=100):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


def model_section(packets, corners):
    lines = ["Model at every corner", "---------------------", ""]
    measured = {corner: outcome for corner, outcome in corners.items() if isinstance(outcome, dict)}
    failed = {corner: outcome for corner, outcome in corners.items() if not isinstance(outcome, dict)}
    if measured:
        rows = []
        for corner, figures in measured.items():
            recovery, residual, level = figures["recovery"], figures["residual"], figures["level"]
            rows.append([corner, "model", f"{len(figures['packets']):,}",
                         f"{microseconds(recovery.recovery)} (packet {recovery.index})", listed(figures["open"]),
                         f"{figures['dip'].dip * 1e3:.3f} (packet {figures['dip'].index})",
                         f"{signed(residual.residual, 1e3, 3)} (packet {residual.index})",
                         f"{signed(level.level, 1e6, 1)} (packet {level.index})", signed(figures["drift"], 1e9, 2)])
        header = ["Corner", "Source", "Packets", "Worst recovery (us)", "Not back within 0.25 mV",
                  "Largest dip (mV)", "Worst residual (mV)", "Largest held level (uV)", "Drift, last 100 less first 100 (nV)"]
        lines += list_table(header, rows) + [""]

    # State every failure and every open packet in words
    notes = []
    for corner, figures in measured.items():
        if figures["open"]:
            notes.append(f"At {corner} the model leaves {len(figures['open'])} of {len(figures['packets']):,} "
                         f"packets outside 0.25 mV when the next packet starts, the first being packet "
                         f"{figures['open'][0]}.")
    if measured and not notes:
        notes.append(f"Every one of the {packets:,} packets is back within 0.25 mV before the next one at "
                     f"{'every corner' if not failed else 'each corner measured'}.")
    for corner, error in failed.items():
        notes.append(f"The model was not measured at {corner}: {error}.")
    for note in notes:
        lines += paragraph(note)
    return lines


def comparison_section(transistors, model):
    lines = ["Transistors against the model at tt", "-----------------------------------", ""]
    if isinstance(transistors, Exception):
        lines += paragraph(f"The transistor record could not be measured, so no comparison is made: {transistors}.")
        return lines
    extracted, drawn = transistors["cells"]
    if extracted:
        netlist = f"the extracted {' and '.join(extracted)}"
        if drawn:
            netlist += f", with the {' and '.join(drawn)} simulated from its schematic"
    else:
        netlist = "the schematics, because no cell was extracted"
    lines += paragraph(
        f"The transistor record is the kickback bench at tt on 10 nF, run by ``signoff sim`` on {netlist}. "
        f"It holds {TRANSISTOR_PACKETS} packets at ngspice's own time points. Its drift is not measured, "
        f"because ten packets cannot show one.")
    if isinstance(model, Exception):
        lines += paragraph(f"The model was not measured at tt, so no comparison is made: {model}.")
        return lines
    span = model["packets"][:TRANSISTOR_PACKETS]
    lines += paragraph(
        f"The model's packets 0 to {len(span) - 1} are compared with it. The reference reads "
        f"{transistors['reference']:.5f} V on the transistors and {model['reference']:.5f} V in the model.")

    label = "extraction" if extracted else "schematic"
    rows = []
    for measured, modelled in zip(transistors["packets"], model["packets"]):
        rows.append([measured.index, microseconds(measured.recovery), microseconds(modelled.recovery),
                     f"{measured.dip * 1e3:.3f}", f"{modelled.dip * 1e3:.3f}",
                     signed(measured.residual, 1e3, 3), signed(modelled.residual, 1e3, 3)])
    header = ["Packet", f"Recovery, transistors ({label}) (us)", "Recovery, model (us)",
              f"Dip, transistors ({label}) (mV)", "Dip, model (mV)",
              f"Residual, transistors ({label}) (mV)", "Residual, model (mV)"]
    lines += list_table(header, rows) + [""]

    # Sum up the span in words
    measured = worst(transistors["packets"], lambda packet: packet.recovery, RECOVERY_RESOLUTION)
    modelled = worst(span, lambda packet: packet.recovery, RECOVERY_RESOLUTION)
    text = (f"Over these packets the worst recovery is {microseconds(measured.recovery)} us at packet "
            f"{measured.index} on the transistors ({label}) and {microseconds(modelled.recovery)} us at packet "
            f"{modelled.index} in the model.")
    late = [packet.index for packet in transistors["packets"] if packet.recovery == math.inf]
    if late:
        text += (f" On the transistors, packet {', '.join(map(str, late))} "
                 f"{'is' if len(late) == 1 else 'are'} not back within 0.25 mV before the next packet.")
    late = [packet.index for packet in span if packet.recovery == math.inf]
    if late:
        text += (f" In the model, packet {', '.join(map(str, late))} "
                 f"{'is' if len(late) == 1 else 'are'} not back within 0.25 mV before the next packet.")
    lines += paragraph(text)
    return lines


def write_summary(path, packets, corners, transistors):
    lines = ["Kickback record", "===============", ""]
    lines += paragraph(
        f"This page is generated by ``make kickback-record`` (model/record.py) from the model's parameter sets "
        f"in model/params, which were fitted on the extracted core. At each corner the model holds 0.45 V on "
        f"10 nF with 50 mOhm ESR and takes {packets:,} packets of 20 pC (0.4 mA for 50 ns), one every 5 us "
        f"after 20 us of settling. Their sign alternates, and the first draws charge from vout. The model "
        f"integrates with a 1 ns step, and its output is sampled every {SAMPLE_NS} ns.")
    lines += paragraph(
        "The reference is the mean of vout over the 1 us before the first packet. Every packet is measured "
        "up to the start of the next one:")
    lines += [
        "- recovery is the time from the start of the packet to the last entry of vout into the reference",
        "  +- 0.25 mV, and a packet that is still outside when the next one starts is open,",
        "- dip is the largest distance of vout from the reference,",
        "- residual is vout 50 ns before the next packet, less the reference,",
        "- held level is the mean of vout over the last 1 us before the next packet, less the reference.",
        "",
    ]
    lines += paragraph(
        "Drift is read from the held levels, as the largest of them over the record and as the mean of the "
        "last 100 less the mean of the first 100. You will find every packet's figures in packets.csv, in "
        "the corner's folder under build/record for the model and in build/record/transistors for the "
        "transistors.")
    lines += model_section(packets, corners)
    lines += comparison_section(transistors, corners.get(TRANSISTOR_CORNER, RunError("no tt parameter set")))
    while lines and lines[-1] == "":
        lines.pop()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model's kickback record at every corner and "
                                                 "compare its first packets with the transistors.")
    parser.add_argument("--params", required=True, help="folder of <corner>.svh parameter sets")
    parser.add_argument("--packets", type=int, default=2000)
    parser.add_argument("--folder", required=True, help="run folder, one sub-folder a corner")
    parser.add_argument("--transistors", required=True, help="--out folder of signoff sim kickback")
    parser.add_argument("--summary", required=True, help="reStructuredText summary to write")
    parser.add_argument("-j", "--jobs", type=int, default=MOST_JOBS)
    options = parser.parse_args(argv)
    if options.packets < 1:
        parser.error("--packets must be at least 1")
    jobs = max(1, min(options.jobs, MOST_JOBS))

    files = sorted(glob.glob(os.path.join(options.params, "*.svh")))
    if not files:
        say(f"no parameter set in {options.params}")
        return 1
    failed = False

    # Simulate every corner
    say(f"simulating {len(files)} corners, {options.packets} packets each, {jobs} at once")
    os.makedirs(options.folder, exist_ok=True)
    corners = {}
    for corner, outcome in sorted(run_corners(files, options.folder, options.packets, jobs).items()):
        corners[corner] = outcome
        failed |= isinstance(outcome, Exception)

    # Measure every record
    for corner, outcome in corners.items():
        if isinstance(outcome, Exception):
            continue
        try:
            reference, packets = measure_packets(read_table(outcome), options.packets)
            figures = summarize(packets)
        except MeasureError as error:
            say(f"{corner}: {error}")
            corners[corner] = error
            failed = True
            continue
        write_packets(os.path.join(options.folder, corner, "packets.csv"), packets)
        figures.update(reference=reference, packets=packets)
        corners[corner] = figures
        say(f"{corner}: measured, worst recovery {microseconds(figures['recovery'].recovery)} us at packet "
            f"{figures['recovery'].index}, {len(figures['open'])} open")

    # Measure the transistors
    try:
        run = transistor_run(options.transistors)
        reference, packets = measure_packets(read_table(os.path.join(run, "kickback.dat")), TRANSISTOR_PACKETS)
        transistors = {"reference": reference, "packets": packets, "cells": netlist_source(run)}
        write_packets(os.path.join(options.transistors, "packets.csv"), packets)
        say(f"transistors: measured {run}, worst recovery "
            f"{microseconds(worst(packets, lambda packet: packet.recovery, RECOVERY_RESOLUTION).recovery)} us")
    except MeasureError as error:
        say(f"transistors: {error}")
        transistors = error
        failed = True

    if TRANSISTOR_CORNER not in corners:
        say(f"no {TRANSISTOR_CORNER} parameter set in {options.params}, so the transistors are not compared")
        failed = True
    write_summary(options.summary, options.packets, corners, transistors)
    say(f"wrote {options.summary}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
