#!/usr/bin/env python3
# Output stage quiescent current

import collections
import os
import re
import sys

from measure import MeasureError, Parser, cover, mean, read_table, report, scale

CELL = "core"
OUTPUT = "out"
WINDOW = 10e-6
TOLERANCE = 0.10

# Figure, polarity, gate and rail of each half of the output stage (M16 sources, M15 sinks)
GROUPS = (("iq_ua", "p", "o1", "vdd"), ("iq_sink_ua", "n", "o3", "vss"))

MOSFET = re.compile(r"(?:^|_)([pn])(?:fet|mos)(?:_|$)")
Element = collections.namedtuple("Element", "name nodes target where")
Subcircuit = collections.namedtuple("Subcircuit", "ports elements where")
Device = collections.namedtuple("Device", "path polarity drain gate source")


# Netlist reader

def logical_lines(path, titled):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    # Join continuations, drop comments and the title line of a deck
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if titled and number == 1:
            continue
        line = re.sub(r"(\s\$|;).*", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path} line {number} continues no line")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    if not lines:
        raise MeasureError(f"{path} holds no netlist")
    return lines


def positional(line):
    # Drop parameters, whose quoted or braced values may hold spaces
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"'[^']*'|\"[^\"]*\"|\{[^}]*\}", "0", line)
    return [word for word in line.split() if "=" not in word and word != "params:"]


def read_netlist(path, titled, subcircuits, top):
    current, control = None, False
    for number, line in logical_lines(path, titled):
        where = f"{path} line {number}"
        if control:
            control = line.split()[0] != ".endc"
            continue
        words = positional(line)
        if not words:
            raise MeasureError(f"{where} holds only parameters: {line!r}")
        if words[0] == ".control":
            control = True
        elif words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"{where} opens a .subckt inside {current}")
            if len(words) < 2:
                raise MeasureError(f"{where} names no subcircuit")
            current = words[1]
            if current in subcircuits:
                raise MeasureError(f"{where} defines {current} a second time")
            subcircuits[current] = Subcircuit(words[2:], [], where)
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(f"{where} closes no subcircuit")
            if len(words) > 1 and words[1] != current:
                raise MeasureError(f"{where} closes {words[1]}, but {current} is open")
            current = None
        elif words[0][0] in "xm":
            if len(words) < 3:
                raise MeasureError(f"{where} is not an instance: {line!r}")
            element = Element(words[0], words[1:-1], words[-1], where)
            (subcircuits[current].elements if current is not None else top).append(element)
    if current is not None:
        raise MeasureError(f"{path} ends inside subcircuit {current}")
    if control:
        raise MeasureError(f"{path} ends inside a .control block")


# Hierarchy

def connect(element, subcircuits):
    ports = subcircuits[element.target].ports
    if len(element.nodes) != len(ports):
        raise MeasureError(f"{element.where} connects {len(element.nodes)} nodes to the "
                           f"{len(ports)} ports of {element.target}")
    return ports


def placements(subcircuits, top):
    found = []

    def walk(elements, prefix, above):
        for element in elements:
            if element.target not in subcircuits or not element.name.startswith("x"):
                continue
            connect(element, subcircuits)
            if element.target == CELL:
                found.append(prefix + element.name)
            elif element.target in above:
                raise MeasureError(f"{element.where} places {element.target} inside itself")
            else:
                walk(subcircuits[element.target].elements, prefix + element.name + ".", above | {element.target})

    walk(top, "", set())
    if len(found) != 1:
        raise MeasureError(f"the deck places {CELL} {len(found)} times, exactly once is needed")
    return found[0]


def devices(subcircuits, path):
    found = []

    # Name nets as core does, and a net inside a lower instance by its path
    def walk(name, nets, prefix, above):
        for element in subcircuits[name].elements:
            nodes = [nets.get(node, prefix + node) for node in element.nodes]
            if element.name.startswith("x") and element.target in subcircuits:
                if element.target in above:
                    raise MeasureError(f"{element.where} places {element.target} inside itself")
                ports = connect(element, subcircuits)
                walk(element.target, {"0": "0", **dict(zip(ports, nodes))},
                     prefix + element.name + ".", above | {element.target})
                continue
            kind = MOSFET.search(element.target)
            if element.name.startswith("m") and not kind:
                raise MeasureError(f"{element.where} gives MOSFET {element.name} a model of unknown polarity")
            if not kind:
                continue
            if len(nodes) != 4:
                raise MeasureError(f"{element.where} gives MOSFET {element.name} {len(nodes)} nodes, 4 are needed")
            found.append(Device(f"{path}.{prefix}{element.name}", kind.group(1), nodes[0], nodes[1], nodes[2]))

    walk(CELL, {}, "", {CELL})
    return found


# Drain currents

def drain_current(table, path):
    # A kit device is a subcircuit around one MOSFET, so its current is @m.PATH.LEAF[id]; a bare M line is @m.PATH[id]
    prefix = f"@m.{path}"
    names = [name for name in table if name.startswith(prefix) and name.endswith("[id]")
             and (name == prefix + "[id]" or re.fullmatch(r"\.[^.\[]+\[id\]", name[len(prefix):]))]
    if not names:
        raise MeasureError(f"no drain current of {path} in the record")
    if len(names) > 1:
        raise MeasureError(f"{path} has {len(names)} drain currents in the record: {', '.join(names)}")
    return table[names[0]]


def quiescent(folder):
    subcircuits, top = {}, []
    read_netlist(os.path.join(folder, "cells.spice"), False, subcircuits, top)
    read_netlist(os.path.join(folder, "run.sp"), True, subcircuits, top)
    if CELL not in subcircuits:
        raise MeasureError(f"no subcircuit {CELL} in {folder}")
    inside = devices(subcircuits, placements(subcircuits, top))

    table = read_table(os.path.join(folder, "quiescent.dat"))
    times = scale(table, "time")
    start, stop = times[-1] - WINDOW, times[-1]
    cover(times, start, stop)

    # Sum each half over its fingers
    figures = {}
    for figure, polarity, gate, rail in GROUPS:
        group = [device for device in inside if device.polarity == polarity and device.gate == gate
                 and {device.drain, device.source} == {OUTPUT, rail}]
        if not group:
            raise MeasureError(f"no {polarity.upper()}MOS in {CELL} with its gate on {gate} "
                               f"and its diffusions on {OUTPUT} and {rail}")
        sys.stderr.write(f"quiescent.py: {figure} from {', '.join(device.path for device in group)}\n")

        # ngspice reports [id] in the sense that a device conducts, whichever diffusion is named the drain,
        # so fingers drawn either way round add as they stand.
        total = sum(mean(times, drain_current(table, device.path), start, stop) for device in group)
        figures[figure] = total * 1e6

    source, sink = figures["iq_ua"], figures["iq_sink_ua"]
    if abs(source - sink) > TOLERANCE * max(abs(source), abs(sink)):
        raise MeasureError(f"the output sources {source:.4g} uA and sinks {sink:.4g} uA, more than "
                           f"{TOLERANCE:.0%} apart, so it carries load current")
    return figures


def main(argv=None):
    parser = Parser(prog="quiescent.py", allow_abbrev=False,
                    description="Print the output stage's quiescent current from a run folder.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="default $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    try:
        if not options.dir:
            raise MeasureError("no --dir given and SIGNOFF_DIR is not set")
        figures = quiescent(options.dir)
    except MeasureError as error:
        sys.stderr.write(f"quiescent.py: {error}\n")
        return 1
    return report(figures, [], "quiescent.py")


if __name__ == "__main__":
    sys.exit(main())
