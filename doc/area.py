#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# area.py  area of the converter: drawn blocks, logic, undrawn analog blocks
# ------------------------------------------------------------------------------
"""Print the converter's area table (Markdown).

    python3 doc/area.py build/signoff [build/flow]

Three kinds of figure, each named by its source:
- drawn blocks: CELL.area_um2 from that block's sign-off run
  (SIGNOFF/CELL/report.json);
- the logic: the core area of the routed block from the OpenROAD flow's report
  (FLOW/reports/.../6_finish.rpt, "design__core__area") when that folder is
  given, else the sum of its cells' Liberty areas from Yosys (build/sar10_ctrl.stat);
- the blocks that are not drawn (reference buffer, sampler, bias, power switch):
  the sum of their devices' drawn areas from the schematic, W x L for each MOS
  finger, W x L for each MIM capacitor and each poly resistor. This is a lower
  bound: it leaves out diffusion, spacing, wells, guard rings and wiring.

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


def device_area(netlist):
    """Sum of W x L (times nf) over the kit devices of one subcircuit file, in um2."""
    total = 0.0
    count = 0
    for line in Path(netlist).read_text().splitlines():
        line = line.split(";")[0].strip()
        match = DEVICE.match(line)
        if not match:
            continue
        params = {k.lower(): float(v) for k, v in PARAM.findall(match.group(3))}
        if "w" not in params or "l" not in params:
            raise ValueError(f"{netlist}: device without w and l: {line}")
        total += params["w"] * params["l"] * params.get("nf", 1.0)
        count += 1
    if count == 0:
        raise ValueError(f"{netlist}: no kit device found")
    return total, count


def drawn_area(signoff, cell):
    report = Path(signoff) / cell / "report.json"
    figures = json.loads(report.read_text())["figures"]
    key = f"{cell}.area_um2"
    if key not in figures:
        raise KeyError(f"{report}: no figure {key}")
    return figures[key], str(report)


def logic_area(flow):
    if flow:
        for report in sorted(Path(flow).glob("reports/**/6_finish.rpt")):
            match = re.search(r"design__core__area\s*[:=]?\s*([0-9.]+)", report.read_text())
            if match:
                return float(match.group(1)), f"core area of the routed block ({report})"
        raise ValueError(f"{flow}: no 6_finish.rpt with design__core__area")
    stat = Path("build/sar10_ctrl.stat").read_text()
    match = re.search(r"Chip area for module .*?:\s*([0-9.]+)", stat)
    if not match:
        raise ValueError("build/sar10_ctrl.stat: no chip area line")
    return float(match.group(1)), "sum of its cells' Liberty areas (Yosys, build/sar10_ctrl.stat); a lower bound"


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    signoff = argv[1]
    flow = argv[2] if len(argv) > 2 else None
    rows = []
    for cell in DRAWN:
        area, source = drawn_area(signoff, cell)
        rows.append((cell, area, f"drawn: {cell}.area_um2 of its sign-off run ({source})"))
    area, source = logic_area(flow)
    rows.append(("sar10_ctrl", area, f"logic: {source}"))
    for cell in UNDRAWN:
        area, count = device_area(f"cells/{cell}.spice")
        rows.append((cell, area, f"not drawn: device area of its {count} devices (schematic); a lower bound"))
    print("| Block | Area (um2) | Source |")
    print("|---|---:|---|")
    for cell, area, source in rows:
        print(f"| {cell} | {area:,.1f} | {source} |")
    total = sum(area for _, area, _ in rows)
    print(f"| converter, at least | {total:,.1f} | sum of the rows above; a lower bound while blocks are not drawn |")


if __name__ == "__main__":
    main(sys.argv)
