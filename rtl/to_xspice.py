# ------------------------------------------------------------------------------
# to_xspice.py  Yosys JSON netlist to an event-driven SPICE subcircuit
# ------------------------------------------------------------------------------
"""Write the synthesised logic as sar10_ctrl_evt: the same kit-cell netlist run by
ngspice's event-driven XSPICE gates, with every output port still driven by a kit
cell at transistor level.

Each cell's function comes from the kit's Liberty: a combinational cell becomes a
d_lut whose table is its Liberty function, a flip-flop a d_dff with the clock,
clear and preset of its ff group. The input ports enter through adc_bridges at
half the supply. An output port driven by a combinational cell keeps that cell at
transistor level, fed from the event-driven nets through dac_bridges; one driven
by a flip-flop gets a kit buffer of the same drive, fed from the flip-flop's
event-driven copy. Each port net also carries a capacitor equal to the Liberty
input capacitance of the cell pins that the transistor netlist hangs on it and
that this view does not.
"""

import json
import os
import re
import sys
from itertools import product
from pathlib import Path

from to_spice import KIT_SPICE, SUPPLIES, declared_ports, kit_ports, net_names, port_names

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TOP = "sar10_ctrl"
NAME = "sar10_ctrl_evt"

# delays of the event-driven cells, near the kit's at tt with a light load
GATE_DELAY = 100e-12
FLOP_DELAY = 300e-12
BRIDGE_EDGE = 100e-12


# ---- Liberty ------------------------------------------------------------------

def liberty_cells(text, names):
    """{cell: {"pins": {pin: (direction, function, capacitance)}, "ff": {...} or None}}
    for the named cells of a Liberty file."""
    found = {}
    for name in names:
        start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*{{', text, re.MULTILINE)
        if not start:
            raise ValueError(f"the Liberty file has no cell {name}")
        body = group_body(text, start.end() - 1)
        pins = {}
        for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*{', body):
            block = group_body(body, pin.end() - 1)
            direction = attribute(block, "direction")
            function = attribute(block, "function")
            capacitance = attribute(block, "capacitance")
            pins[pin.group(1)] = (direction, function, float(capacitance) if capacitance else 0.0)
        flop = re.search(r'\bff\s*\([^)]*\)\s*{', body)
        ff = None
        if flop:
            block = group_body(body, flop.end() - 1)
            ff = {key: attribute(block, key) for key in ("clocked_on", "next_state", "clear", "preset")}
        if re.search(r'\b(latch|statetable)\s*\(', body):
            raise ValueError(f"{name} is a latch or a state table, which this view does not map")
        found[name] = {"pins": pins, "ff": ff}
    return found


def group_body(text, brace):
    """The text inside the braces that open at text[brace]."""
    depth = 0
    for index in range(brace, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[brace + 1:index]
    raise ValueError("unbalanced braces in the Liberty file")


def attribute(block, key):
    """A simple attribute of a group, its own level only (nested groups skipped)."""
    depth = 0
    for line in block.splitlines():
        if depth == 0:
            match = re.match(rf'\s*{key}\s*:\s*"?([^";]*)"?\s*;', line)
            if match:
                return match.group(1).strip()
        depth += line.count("{") - line.count("}")
    return None


def evaluate(function, values):
    """A Liberty boolean function (!, &, |, +, ^, *, space as and) at the given pin values."""
    tokens = re.findall(r"\w+|[!&|+^*()']", function)
    python = []
    for token in tokens:
        if token in ("!",):
            python.append(" not ")
        elif token in ("&", "*"):
            python.append(" and ")
        elif token in ("|", "+"):
            python.append(" or ")
        elif token == "^":
            python.append(" != ")
        elif token in ("(", ")"):
            python.append(token)
        elif token == "'":
            raise ValueError(f"postfix negation in {function!r} is not read")
        elif token in ("0", "1"):
            python.append(f" {token == '1'} ")
        elif token in values:
            python.append(f" {bool(values[token])} ")
        else:
            raise ValueError(f"{function!r} names {token}, which is no input")
    # Liberty lets a space stand for and between two operands
    text = re.sub(r"(True|False|\))\s+(?=(True|False|not|\())", r"\1 and ", "".join(python))
    return bool(eval(text, {"__builtins__": {}}))


def table(function, inputs):
    """d_lut table: entry i is the output with input k at bit k of i (first input lowest)."""
    return "".join("1" if evaluate(function, dict(zip(inputs, bits[::-1]))) else "0"
                   for bits in product((0, 1), repeat=len(inputs)))


def flop_pin(expression, pins):
    """A d_dff connection from an ff attribute: a pin, or an inverted pin (~net)."""
    match = re.fullmatch(r"\s*(!)?\s*(\w+)\s*", expression or "")
    if not match or match.group(2) not in pins:
        raise ValueError(f"the ff attribute {expression!r} is not a pin or its inverse")
    return match.group(1) is not None, match.group(2)


# ---- netlist ------------------------------------------------------------------

def pins_by_direction(module, liberty):
    """{bit: (instance, pin)} of every driven bit, and {bit: [(instance, pin)]} of its readers."""
    drivers, readers = {}, {}
    for instance, cell in module["cells"].items():
        pins = liberty[cell["type"]]["pins"]
        for pin, bits in cell["connections"].items():
            if pin not in pins:
                raise ValueError(f"{instance} ({cell['type']}) has a pin {pin} that its Liberty cell lacks")
            for bit in bits:
                if pins[pin][0] == "output":
                    drivers[bit] = (instance, pin)
                else:
                    readers.setdefault(bit, []).append((instance, pin))
    return drivers, readers


class View:
    """The event-driven netlist of one Yosys module, built cell by cell."""

    def __init__(self, design, cells, liberty, order):
        self.module = design["modules"][TOP]
        self.cells = cells
        self.liberty = liberty
        self.names = net_names(self.module, order)
        self.ports = port_names(self.module, order)
        self.directions = {bit: port["direction"] for port in self.module["ports"].values() for bit in port["bits"]}
        self.drivers, self.readers = pins_by_direction(self.module, liberty)
        self.outputs = {bit: name for bit, name in self.ports if self.directions[bit] == "output"}
        # an output port driven by a combinational cell keeps that cell at transistor level
        self.kept = {self.drivers[bit][0] for bit in self.outputs
                     if not liberty[self.module["cells"][self.drivers[bit][0]]["type"]]["ff"]}
        self.models = {}

    def name(self, bit):
        return self.names.get(bit, f"n{bit}")

    def event(self, bit):
        return f"e_{self.name(bit)}"

    def load(self, bit):
        """Liberty input capacitance, in F, of the pins on a net that run event-driven."""
        return 1e-12 * sum(self.liberty[self.module["cells"][instance]["type"]]["pins"][pin][2]
                           for instance, pin in self.readers.get(bit, []) if instance not in self.kept)

    def flop(self, label, kind, connections):
        ff, pins = self.liberty[kind]["ff"], self.liberty[kind]["pins"]
        clock_inverted, clock = flop_pin(ff["clocked_on"], connections)
        inverted, data = flop_pin(ff["next_state"], connections)
        if inverted:
            raise ValueError(f"{kind}: an inverted next state is not mapped")
        terms = [self.event(connections[data][0]), ("~" if clock_inverted else "") + self.event(connections[clock][0])]
        for key in ("preset", "clear"):
            if ff[key]:
                low, pin = flop_pin(ff[key], connections)
                terms.append(("~" if low else "") + self.event(connections[pin][0]))
            else:
                terms.append("null")
        for state in ("IQ", "IQ_N"):
            found = [pin for pin, (direction, function, _) in pins.items()
                     if direction == "output" and function == state and pin in connections]
            terms.append(self.event(connections[found[0]][0]) if found else "null")
        return f"{label} {' '.join(terms)} flop"

    def gates(self, label, kind, connections):
        pins = self.liberty[kind]["pins"]
        inputs = [pin for pin, (direction, _, _) in pins.items() if direction == "input"]
        lines = []
        for pin, (direction, function, _) in pins.items():
            if direction != "output" or pin not in connections:
                continue
            if not function:
                raise ValueError(f"{kind}: output {pin} has no function")
            if not inputs:
                value = "high" if evaluate(function, {}) else "low"
                lines.append(f"{label}{pin.lower()} {self.event(connections[pin][0])} tie_{value}")
                continue
            model = f"lut_{kind.replace('sky130_fd_sc_hd__', '')}_{pin.lower()}"
            self.models[model] = (f".model {model} d_lut (table_values=\"{table(function, inputs)}\" "
                                  f"rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} input_load=0)")
            lines.append(f"{label}{pin.lower()} [{' '.join(self.event(connections[p][0]) for p in inputs)}] "
                         f"{self.event(connections[pin][0])} {model}")
        return lines

    def output_stage(self):
        """The kit cell at transistor level that drives each output port, and the event
        nets that reach those cells through bridges."""
        stage, bridged = [], []
        for bit, name in self.outputs.items():
            instance, pin = self.drivers[bit]
            cell = self.module["cells"][instance]
            kind = cell["type"]
            if self.liberty[kind]["ff"]:
                buffer = f"sky130_fd_sc_hd__buf_{kind.rsplit('_', 1)[1]}"
                if buffer not in self.cells:
                    raise ValueError(f"no kit buffer {buffer} for the flip-flop driving {name}")
                bridged.append(bit)
                stage.append((f"Xo_{name}", buffer, {"A": f"a_{self.name(bit)}", "X": name}))
                continue
            nodes = {}
            for kit_pin in self.cells[kind]:
                if kit_pin in SUPPLIES:
                    continue
                if kit_pin == pin:
                    nodes[kit_pin] = name
                elif kit_pin not in cell["connections"]:
                    nodes[kit_pin] = f"Xo_{name}_{kit_pin.lower()}"
                else:
                    source = cell["connections"][kit_pin][0]
                    if source in self.outputs and self.drivers[source][0] in self.kept:
                        # another port that a cell at transistor level drives: read it as is
                        nodes[kit_pin] = self.outputs[source]
                    else:
                        bridged.append(source)
                        nodes[kit_pin] = f"a_{self.name(source)}"
            stage.append((f"Xo_{name}", kind, nodes))
        return stage, list(dict.fromkeys(bridged))

    def text(self):
        body = ["* input ports"]
        inputs = [(bit, name) for bit, name in self.ports if self.directions[bit] == "input"]
        body.append(f"abin [{' '.join(name for _, name in inputs)}] "
                    f"[{' '.join(self.event(bit) for bit, _ in inputs)}] bridge_in")

        body += ["", "* cells"]
        for number, (instance, cell) in enumerate(sorted(self.module["cells"].items())):
            kind = cell["type"]
            if self.liberty[kind]["ff"]:
                body.append(self.flop(f"a{number}", kind, cell["connections"]))
            else:
                body += self.gates(f"a{number}", kind, cell["connections"])

        body += ["", "* output ports, each driven by a kit cell at transistor level"]
        stage, bridged = self.output_stage()
        body.append(f"about [{' '.join(self.event(bit) for bit in bridged)}] "
                    f"[{' '.join('a_' + self.name(bit) for bit in bridged)}] bridge_out")
        for label, kind, nodes in stage:
            body.append(f"{label} {' '.join(SUPPLIES.get(pin) or nodes[pin] for pin in self.cells[kind])} {kind}")

        body += ["", "* Liberty input capacitance of the event-driven pins on each port net"]
        for bit, name in self.ports:
            farads = self.load(bit)
            if farads > 0:
                body.append(f"Cl_{name} {name} vss {farads:.4g}")

        header = [
            f".subckt {NAME} {' '.join(name for _, name in self.ports)} vdd vss",
            "",
            "* bridges at half the corner's supply",
            ".model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
            f".model bridge_out dac_bridge (out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
            f"t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g})",
            f".model flop d_dff (clk_delay={FLOP_DELAY:g} set_delay={FLOP_DELAY:g} reset_delay={FLOP_DELAY:g} "
            f"rise_delay=1e-12 fall_delay=1e-12 ic=0)",
            ".model tie_high d_pullup (load=0)",
            ".model tie_low d_pulldown (load=0)",
            *self.models.values(),
            "",
        ]
        return "\n".join(header + body + [f".ends {NAME}"]) + "\n"


def to_xspice(design, cells, liberty, order):
    return View(design, cells, liberty, order).text()


def event_top(text):
    """top/sar10.spice's sar10 as sar10_evt: the same wiring with the control event-driven."""
    replaced = text
    for pattern, new in ((r"(?m)^\.subckt sar10 ", ".subckt sar10_evt "),
                         (r"(?m)^\.ends sar10[ \t]*$", ".ends sar10_evt"),
                         (r"(?m) sar10_ctrl[ \t]*$", f" {NAME}")):
        replaced, count = re.subn(pattern, new, replaced)
        if count != 1:
            raise ValueError(f"the top netlist has {count} lines matching {pattern!r}, not one")
    return replaced


def main(argv):
    if len(argv) == 4 and argv[1] == "--top":
        source, target = Path(argv[2]), Path(argv[3])
        lines = source.read_text().split("\n")
        banner = [
            "* ------------------------------------------------------------------------------",
            f"* {target.name}  sar10 with its control event-driven",
            "* ------------------------------------------------------------------------------",
            f"* Generated by rtl/to_xspice.py from {source}; not edited by hand.",
        ]
        body = "\n".join(line for line in lines if not line.startswith("* ---") and f"{source.name} " not in line)
        target.write_text("\n".join(banner) + "\n" + event_top(body))
        return
    source, rtl, target = Path(argv[1]), Path(argv[2]), Path(argv[3])
    design = json.loads(source.read_text())
    root = Path(os.environ["PDK_ROOT"])
    cells = kit_ports(root / KIT_SPICE)
    used = sorted({cell["type"] for cell in design["modules"][TOP]["cells"].values()})
    liberty = liberty_cells((root / LIBERTY).read_text(), used)
    banner = [
        "* ------------------------------------------------------------------------------",
        f"* {target.name}  synthesised conversion control, event-driven",
        "* ------------------------------------------------------------------------------",
        f"* Generated by rtl/to_xspice.py from {source.name} and the kit's tt Liberty; not edited by hand.",
    ]
    target.write_text("\n".join(banner) + "\n" + to_xspice(design, cells, liberty, declared_ports(rtl)))


if __name__ == "__main__":
    main(sys.argv)
