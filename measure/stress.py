# ------------------------------------------------------------------------------
# stress.py  largest terminal-pair voltages of a block's MOS devices
# ------------------------------------------------------------------------------
"""Usage: python3 -m measure.stress [--cell sar10_smp] [--path xdut.xsmp]
                                    [--record smp_stress.dat] [--figure stress_v]

Reads the netlist as simulated ($SIGNOFF_DIR/cells.spice and run.sp), takes the
kit MOS devices of CELL (and of its own subcircuits) as instance PATH of the
deck, maps their terminals d g s b to the vectors of the record (a wrdata file
written at the raw time points), and prints for each device the largest |v| of
gate-source, gate-drain, gate-bulk and drain-source, the worst device and pair,
and FIGURE = the worst of all, in volts.
"""
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.leakage import netlist_lines
from measure.waves import WaveError

MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+", re.I)
KIT = re.compile(r"sky130_fd_pr__\w+", re.I)      # a kit device the netlist does not define
GROUND = {"0", "gnd"}
PAIRS = (("gs", "gate-source", "g", "s"), ("gd", "gate-drain", "g", "d"),
         ("gb", "gate-bulk", "g", "b"), ("ds", "drain-source", "d", "s"))


@dataclass
class Device:
    name: str        # instance path below the block, as in the netlist
    nodes: dict      # terminal letter: vector name, or None for ground


def cards_of(text):
    """Cards with continuations joined, comments dropped and 'key = value' closed up."""
    return [re.sub(r"\s*=\s*", "=", card) for card in netlist_lines(text)]


def parse(text):
    """({subcircuit: (ports, [(instance, nodes, model)])}, top-level instances)."""
    found, top, inside = {}, [], None
    for card in cards_of(text):
        words = card.split()
        first = words[0].lower()
        if first == ".subckt":
            if len(words) < 2:
                raise WaveError(f"a .subckt card without a name: {card}")
            inside = words[1].lower()
            found[inside] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif first == ".ends":
            inside = None
        elif first[0] in "xm":
            plain = [w.lower() for w in words[1:] if "=" not in w]
            if not plain:
                raise WaveError(f"an instance without nodes or model: {card}")
            instance = (first, plain[:-1], plain[-1])
            if MOS.search(card) and not (MOS.fullmatch(instance[2]) and len(instance[1]) == 4):
                raise WaveError(f"a MOS device line not read as d g s b and a kit model: {card}")
            (found[inside][1] if inside else top).append(instance)
    return found, top


def local(nets, prefix, node):
    """The vector name of a node seen inside the instance at prefix: None for ground."""
    if node in GROUND:
        return None
    return nets[node] if node in nets else f"{prefix}{node}"


def block_nets(found, top, path):
    """{port of the block: vector name} at instance path (x1.x2...), and the block's name."""
    names = path.lower().split(".")
    instances, nets, prefix, model = top, {}, "", None
    for name in names:
        match = [each for each in instances if each[0] == name]
        if len(match) != 1:
            raise WaveError(f"{len(match)} instances named {name} on the path {path}")
        _, nodes, model = match[0]
        if model not in found:
            raise WaveError(f"no subcircuit {model} for instance {name} in the netlist")
        ports, inner = found[model]
        if len(ports) != len(nodes):
            raise WaveError(f"{model} has {len(ports)} ports and {name} gives {len(nodes)} nodes")
        nets = {port: local(nets, prefix, node) for port, node in zip(ports, nodes)}
        prefix += name + "."
        instances = inner
    return nets, model, prefix


def devices(found, top, cell, path):
    """The kit MOS devices of the block at path, their terminals as vector names."""
    nets, model, prefix = block_nets(found, top, path)
    if model != cell.lower():
        raise WaveError(f"instance {path} is a {model}, not a {cell}")
    found_devices = []

    def walk(model, nets, prefix, below):
        for name, nodes, kind in found[model][1]:
            seen = [local(nets, prefix, node) for node in nodes]
            if MOS.fullmatch(kind):
                found_devices.append(Device(below + name, dict(zip("dgsb", seen))))
            elif kind in found:
                ports = found[kind][0]
                if len(ports) != len(seen):
                    raise WaveError(f"{kind} has {len(ports)} ports and {name} gives {len(seen)} nodes")
                walk(kind, dict(zip(ports, seen)), f"{prefix}{name}.", f"{below}{name}.")
            elif not KIT.fullmatch(kind):
                raise WaveError(f"{name} in {model} is a {kind}: neither a kit device nor a subcircuit")

    walk(model, nets, prefix, "")
    if not found_devices:
        raise WaveError(f"{cell} holds no kit MOS device")
    return found_devices


def read_record(path):
    """{vector name: array} of a wrdata file (wr_singlescale, wr_vecnames) at raw time points."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds fewer than two rows")
    header = lines[0].split()
    if header[0].lower() != "time":
        raise WaveError(f"{path}: the first column is {header[0]}, not time (wr_singlescale)")
    try:
        rows = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: a row is garbled ({error})") from None
    if rows.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise WaveError(f"{path}: time goes back")
    return {name.lower(): column for name, column in zip(header, rows.T)}


def wave(record, node):
    if node is None:
        return 0.0
    for name in (f"v({node})", node):
        if name in record:
            return record[name]
    raise WaveError(f"the record lacks v({node})")


def stress(record, found_devices):
    """[(device, {pair: (largest |v|, index of the point)})]."""
    missing = sorted({f"v({node})" for device in found_devices for node in device.nodes.values()
                      if node is not None and f"v({node})" not in record and node not in record})
    if missing:
        raise WaveError(f"the record lacks {', '.join(missing)}")
    time = record["time"]
    table = []
    for device in found_devices:
        peaks = {}
        for key, _, plus, minus in PAIRS:
            difference = np.abs(wave(record, device.nodes[plus]) - wave(record, device.nodes[minus]))
            difference = np.broadcast_to(difference, time.shape)
            index = int(np.argmax(difference))
            peaks[key] = (float(difference[index]), index)
        table.append((device, peaks))
    return table


def report(table, time, figure):
    for device, peaks in table:
        words = ", ".join(f"v{key} {peaks[key][0]:.4f} V" for key, *_ in PAIRS)
        print(f"device {device.name}: {words}")
    device, peaks = max(table, key=lambda row: max(value for value, _ in row[1].values()))
    key, label, plus, minus = max(PAIRS, key=lambda pair: peaks[pair[0]][0])
    value, index = peaks[key]
    print(f"worst device {device.name}, {label}, v({device.nodes[plus] or '0'}) - v({device.nodes[minus] or '0'}),"
          f" at {time[index] * 1e6:.4f} us")
    print(f"{figure} = {value:.4f}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--cell", default="sar10_smp")
    parser.add_argument("--path", default="xdut.xsmp")
    parser.add_argument("--record", default="smp_stress.dat")
    parser.add_argument("--figure", default="stress_v")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    try:
        if not options.folder:
            raise WaveError("no folder: SIGNOFF_DIR is not set and --folder is not given")
        folder = Path(options.folder)
        texts = [folder / "cells.spice", folder / "run.sp"]
        absent = [str(each) for each in texts if not each.is_file()]
        if absent:
            raise WaveError(f"{', '.join(absent)} missing")
        # run.sp's first line is its title, whatever it holds; cells.spice is included
        deck = texts[1].read_text().split("\n", 1)[-1]
        found, top = parse(texts[0].read_text() + "\n" + deck)
        record = read_record(folder / options.record)
        table = stress(record, devices(found, top, options.cell, options.path))
        report(table, record["time"], options.figure)
    except WaveError as failed:
        print(f"stress: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
