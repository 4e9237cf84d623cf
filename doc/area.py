#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# area.py  area of the converter: drawn blocks, logic, undrawn analog blocks
# ------------------------------------------------------------------------------
"""Print the converter's area table (Markdown).

    python3 doc/area.py build/signoff

Three kinds of figure, each named by its source:
- drawn blocks: CELL.area_um2 from that block's sign-off run
  (SIGNOFF/CELL/report.json);
- the logic: the core area of the routed block, core_area_um2 of the
  logic_flow bench in the sar10 sign-off run (SIGNOFF/sar10/spec/logic_flow);
- the blocks that are not drawn (reference buffer, sampler, bias, power switch):
  the sum of their devices' drawn areas from the schematic, W x L for each MOS
  finger, W x L for each MIM capacitor and each poly resistor. This is a lower
  bound: it leaves out diffusion, spacing, wells, guard rings and wiring. A kit
  well diode (a deep n-well's junction, given by area and perimeter) is a well
  around devices already counted: it is counted by name and adds no area.

The total is therefore a lower bound too, and the table says so.
"""
import json
import re
import sys
from pathlib import Path

DRAWN = ["sar10_dac", "sar10_comp"]
UNDRAWN = ["sar10_refbuf", "sar10_smp", "sar10_bias", "sar10_pwr"]

# a device line of a hand-written subcircuit: name, nodes, model, parameters
DEVICE = re.compile(r"^x\S+\s+(.*?)\s(sky130_fd_pr__\S+)\s+(.*)$", re.IGNORECASE)
PARAM = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)")
WELL_DIODE = "sky130_fd_pr__model__parasitic__diode"


def device_area(netlist):
    """Sum of W x L (times nf) over the kit devices of one subcircuit file, in um2, the
    number of those devices and the number of well diodes, which add no area."""
    total = 0.0
    count = 0
    wells = 0
    for line in Path(netlist).read_text().splitlines():
        line = line.split(";")[0].strip()
        match = DEVICE.match(line)
        if not match:
            continue
        params = {k.lower(): float(v) for k, v in PARAM.findall(match.group(3))}
        if match.group(2).lower().startswith(WELL_DIODE) and "area" in params:
            wells += 1
            continue
        if "w" not in params or "l" not in params:
            raise ValueError(f"{netlist}: device without w and l: {line}")
        total += params["w"] * params["l"] * params.get("nf", 1.0)
        count += 1
    if count == 0:
        raise ValueError(f"{netlist}: no kit device found")
    return total, count, wells


def drawn_area(signoff, cell):
    report = Path(signoff) / cell / "report.json"
    figures = json.loads(report.read_text())["figures"]
    key = f"{cell}.area_um2"
    if key not in figures:
        raise KeyError(f"{report}: no figure {key}")
    return figures[key], str(report)


def logic_area(signoff):
    log = Path(signoff) / "sar10/spec/logic_flow/tt/command.log"
    match = re.search(r"^core_area_um2\s*=\s*([0-9.]+)", log.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{log}: no core_area_um2")
    return float(match.group(1)), f"core area of the routed block, OpenROAD flow ({log})"


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    signoff = argv[1]
    rows = []
    for cell in DRAWN:
        area, source = drawn_area(signoff, cell)
        rows.append((cell, area, f"drawn: {cell}.area_um2 of its sign-off run ({source})"))
    area, source = logic_area(signoff)
    rows.append(("sar10_ctrl", area, f"logic: {source}"))
    for cell in UNDRAWN:
        area, count, wells = device_area(f"cells/{cell}.spice")
        diodes = f" and {wells} well diode{'s' if wells > 1 else ''} of no area" if wells else ""
        rows.append((cell, area, f"not drawn: device area of its {count} devices{diodes} (schematic); a lower bound"))
    print("| Block | Area (um2) | Source |")
    print("|---|---:|---|")
    for cell, area, source in rows:
        print(f"| {cell} | {area:,.1f} | {source} |")
    total = sum(area for _, area, _ in rows)
    print(f"| converter, at least | {total:,.1f} | sum of the rows above; a lower bound while blocks are not drawn |")


if __name__ == "__main__":
    main(sys.argv)
