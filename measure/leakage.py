# ------------------------------------------------------------------------------
# leakage.py  library leakage of logic cells powered in sleep
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

from measure.waves import WaveError

KIT_CELL = re.compile(r"sky130_fd_sc_\w+__\w+", re.I)
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)
POWER_PIN = "VPWR"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"


def netlist_lines(text):
    """Cards of a SPICE text with continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        line = re.split(r"\s(?:\$\s|;)", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def subcircuits(text):
    """({name: (ports, [(node list, model)])}, top-level instances) of a SPICE text."""
    found, top, inside = {}, [], None
    for card in netlist_lines(text):
        words = card.split()
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
            found[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif first == ".ends":
            inside = None
        elif first.startswith("x"):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            instance = (plain[:-1], plain[-1])
            (found[inside][1] if inside else top).append(instance)
    return found, top


def kit_ports(text):
    """{kit cell: ports} from the .subckt cards of a kit netlist."""
    return {name: ports for name, (ports, _) in subcircuits(text)[0].items() if KIT_CELL.fullmatch(name)}


def powered_cells(text, top, always_on):
    """Kit cells inside subcircuit top whose power pin reaches its port always_on, by name of cell."""
    found, _ = subcircuits(text)
    if top not in found or always_on not in found[top][0]:
        raise WaveError(f"the netlist has no subcircuit {top} with a port {always_on}")
    powered = {}

    def walk(instances, nets):
        for nodes, model in instances:
            nodes = [nets.get(node, f"{node}@local") for node in nodes]
            if KIT_DEVICE.fullmatch(model):
                continue
            if model not in found:
                raise WaveError(f"no subcircuit {model} in the netlist")
            ports, inner = found[model]
            if len(ports) != len(nodes):
                raise WaveError(f"{model} has {len(ports)} ports and is called with {len(nodes)} nodes")
            if KIT_CELL.fullmatch(model):
                if nodes[ports.index(POWER_PIN.lower())] == always_on:
                    powered[model] = powered.get(model, 0) + 1
            else:
                walk(inner, dict(zip(ports, nodes)))

    walk(found[top][1], {port: port for port in found[top][0]})
    return powered


def liberty_leakage(text):
    """({cell: leakage in W}, supply in V) from a Liberty file's cell_leakage_power and nom_voltage."""
    unit = re.search(r'leakage_power_unit\s*:\s*"1(\w?)W"', text)
    volts = re.search(r"nom_voltage\s*:\s*([\d.eE+-]+)", text)
    if not unit or not volts:
        raise WaveError("the Liberty file gives no leakage_power_unit or nom_voltage")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[unit[1]]
    cells = {}
    for match in re.finditer(r'cell\s*\(\s*"?(\w+)"?\s*\)\s*\{(.*?)cell_leakage_power\s*:\s*([\d.eE+-]+)', text, re.S):
        if re.search(r"\bcell\s*\(", match[2]):
            continue
        cells[match[1].lower()] = float(match[3]) * scale
    return cells, float(volts[1])


def leakage_amps(powered, cells, volts):
    """Sum of the library leakage currents of the powered cells."""
    missing = [name for name in powered if name not in cells]
    if missing:
        raise WaveError(f"the Liberty file has no leakage for {', '.join(missing)}")
    return sum(count * cells[name] for name, count in powered.items()) / volts


def analog_figure(log, name="analog_na"):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise WaveError(f"the deck's log holds {len(found)} values of {name}, not one")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text()
    powered = powered_cells(text, "sar10", "vdd")
    cells, volts = liberty_leakage((Path(os.environ["PDK_ROOT"]) / LIBERTY).read_text())
    logic = leakage_amps(powered, cells, volts) * 1e9
    analog = analog_figure((folder / "run.log").read_text())
    print(f"logic_cells_powered = {sum(powered.values())}")
    print(f"logic_leak_na = {logic:.4f}")
    print(f"ipd_na = {analog + logic:.4f}")


if __name__ == "__main__":
    sys.exit(main())
