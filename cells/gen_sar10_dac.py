#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_sar10_dac.py  writes the C-2C ladder netlist sar10_dac.spice
# ------------------------------------------------------------------------------
"""Types out cells/sar10_dac.spice: run from the project root or from cells/.

Bridge parasitics and the split shield. Every bridge has its bottom plates on its
upper node, and a metal-2 shield lies under those plates. The shield under the
plates on node k is split: the fraction z_k / z_9 of its area is tied to vdac and
the rest to vss, where z_k = 2^k / a_k. By reciprocity, z_k / z_9 is also the ratio
of vdac's response to a charge put on node k to its response to the same charge
put on vdac, so the vdac part of the shield returns to the ladder exactly the share
of the plate capacitance's charge that keeps every bit weight binary, whatever that
capacitance is. Parasitic and correction are the same metal-3 over metal-2 layer
pair, so they track in every extraction; the shield's own capacitance to the
substrate lands on vdac and vss, where it costs only gain. The drawn shield carries
small vdac trims on top of the split (layout/sar10_dac.tcl) for wiring of other
layer pairs.

ESTIMATES = True types the shield and plate capacitances as estimated wire loads,
for the schematic before layout. The drawn ladder's netlist (ESTIMATES = False) has
none, because LVS refuses ideal elements; its shield then comes from extraction.
"""

from pathlib import Path

ESTIMATES = False

# ladder, in units
SHUNT = [2, 2, 2, 2, 2, 2, 3, 4, 6, 8]
TERMINATION = SHUNT[0]
BRIDGE = [2 * SHUNT[k] * SHUNT[k + 1] // (2 * SHUNT[k] - SHUNT[k + 1]) for k in range(9)]

# unit capacitor, drawn 23 um x 23 um
UNIT_UM = 23
UNIT_AREA = UNIT_UM ** 2
UNIT_EDGE = 4 * UNIT_UM

# Magic tech file capacitances, per um2 and per um of edge
M3_M2_F = 86.19e-18 * UNIT_AREA + 69.85e-18 * UNIT_EDGE     # plate over its shield
M3_SUB_F = 12.37e-18 * UNIT_AREA + 40.99e-18 * UNIT_EDGE    # plate over substrate
M2_SUB_F = 17.5e-18 * UNIT_AREA + 37.76e-18 * UNIT_EDGE     # shield to substrate
RESET_DRAIN_F = 0.8e-15                                      # off reset switch, 0.7 to 1.1 fF

NODES = [f"n{k}" for k in range(9)] + ["vdac"]

# drivers, widths per unit of shunt (um)
UP_P_UM = 12.0
UP_N_UM = 4.0
DOWN_N_UM = 1.0
DOWN_P_UM = 0.5
GATE_P_UM = 1.0
GATE_N_UM = 0.5
LOGIC_P_UM = 1.0
LOGIC_N_UM = 0.5
RESET_UM = 1.0
RESET_L_UM = 0.5
DIFFUSION_UM = 0.29


def shield_to_vdac(node):
    """Share of the shield under node k's plates that is tied to vdac."""
    gain = [2 ** k / SHUNT[k] for k in range(10)]
    return gain[node] / gain[9]


def mos(name, drain, gate, source, body, model, width, length, reason):
    area = DIFFUSION_UM * width
    perimeter = 2 * (width + DIFFUSION_UM)
    return (f"{name:<9}{drain:<8}{gate:<7}{source:<7}{body:<6}sky130_fd_pr__{model} "
            f"w={width:<5g} l={length:<4g} ad={area:<6.4g} as={area:<6.4g} "
            f"pd={perimeter:<6.4g} ps={perimeter:<6.4g} ; {reason}")


def cap(name, top, bottom, reason):
    return (f"{name:<9}{top:<8}{bottom:<8}sky130_fd_pr__cap_mim_m3_1 "
            f"w={UNIT_UM} l={UNIT_UM}  ; {reason}")


def load(name, node_a, node_b, value, reason):
    return f"{name:<9}{node_a:<8}{node_b:<8}{value * 1e15:.2f}f    ; estimated wire load: {reason}"


def inverter(name, out, inp, width_p, width_n, reason):
    return [mos(f"{name}p", out, inp, "vdd", "vdd", "pfet_01v8", width_p, 0.15, reason),
            mos(f"{name}n", out, inp, "vss", "vss", "nfet_01v8", width_n, 0.15, reason)]


def nor2(name, out, in_a, in_b, reason):
    mid = f"{name}m"
    return [mos(f"{name}pa", mid, in_a, "vdd", "vdd", "pfet_01v8", 2 * LOGIC_P_UM, 0.15, reason),
            mos(f"{name}pb", out, in_b, mid, "vdd", "pfet_01v8", 2 * LOGIC_P_UM, 0.15, reason),
            mos(f"{name}na", out, in_a, "vss", "vss", "nfet_01v8", LOGIC_N_UM, 0.15, reason),
            mos(f"{name}nb", out, in_b, "vss", "vss", "nfet_01v8", LOGIC_N_UM, 0.15, reason)]


def driver(k):
    """Plate k to vrp (up) or vss (down) through two transmission gates.

    up = nor(!b, dn) and down = nor(b, un): each gate pair closes only after the
    other pair's far-end gate signal has fallen, so the two never conduct at once.
    """
    a = SHUNT[k]
    plate = f"plate{k}"
    lines = [f"* bit {k} driver, shunt of {a} units"]
    lines += inverter(f"xbi{k}", f"bb{k}", f"b{k}", LOGIC_P_UM, LOGIC_N_UM, "bit input, one gate load")
    lines += nor2(f"xnu{k}", f"u{k}", f"bb{k}", f"dn{k}", "up request, held off until dn falls")
    lines += nor2(f"xnd{k}", f"d{k}", f"b{k}", f"un{k}", "down request, held off until un falls")
    lines += inverter(f"xiu{k}", f"ub{k}", f"u{k}", GATE_P_UM * a, GATE_N_UM * a, "up pfet gate")
    lines += inverter(f"xju{k}", f"un{k}", f"ub{k}", GATE_P_UM * a, GATE_N_UM * a, "up nfet gate, after ub")
    lines += inverter(f"xid{k}", f"db{k}", f"d{k}", GATE_P_UM * a, GATE_N_UM * a, "down pfet gate")
    lines += inverter(f"xjd{k}", f"dn{k}", f"db{k}", GATE_P_UM * a, GATE_N_UM * a, "down nfet gate, after db")
    lines.append(mos(f"xup{k}", plate, f"ub{k}", "vrp", "vrp", "pfet_01v8", UP_P_UM * a, 0.15,
                     "well on vrp: full vrp at the plate; finishes the rise"))
    lines.append(mos(f"xun{k}", plate, f"un{k}", "vrp", "vss", "nfet_01v8", UP_N_UM * a, 0.15,
                     "starts the rise; 0.62 V drive near 1 V at 1.62 V"))
    lines.append(mos(f"xdn{k}", plate, f"dn{k}", "vss", "vss", "nfet_01v8", DOWN_N_UM * a, 0.15,
                     "does the fall"))
    lines.append(mos(f"xdp{k}", plate, f"db{k}", "vss", "vrp", "pfet_01v8", DOWN_P_UM * a, 0.15,
                     "well on vrp; helps only above 0.6 V"))
    for u in range(a):
        lines.append(cap(f"xs{k}_{u}", NODES[k], plate, f"shunt a{k} = {a}: bottom plate on the driver"))
    if ESTIMATES:
        lines.append(load(f"cps{k}", plate, "vss", a * M3_SUB_F, "shunt bottom plates over substrate"))
    return lines


def bridge(k):
    units = BRIDGE[k]
    upper = NODES[k + 1]
    lines = [f"* bridge {k}, {units} units, bottom plates on {upper}"]
    for u in range(units):
        lines.append(cap(f"xb{k}_{u}", NODES[k], upper, f"c{k} = 2 a{k} a{k + 1} / (2 a{k} - a{k + 1})"))
    if not ESTIMATES:
        return lines
    if upper == "vdac":
        lines.append(load(f"cwb{k}", upper, "vss", units * M2_SUB_F, "shield under the plates, all on vdac"))
        return lines
    share = shield_to_vdac(k + 1)
    lines.append(load(f"cwg{k}", upper, "vss", (1 - share) * units * M3_M2_F,
                      f"plates over the shield's vss part, {1 - share:.4f}"))
    lines.append(load(f"cwv{k}", upper, "vdac", share * units * M3_M2_F,
                      f"plates over the shield's vdac part, {share:.4f}"))
    lines.append(load(f"cws{k}", "vdac", "vss", share * units * M2_SUB_F,
                      "vdac part of the shield to substrate"))
    return lines


def netlist():
    lines = [
        "* " + "-" * 78,
        "* sar10_dac.spice  C-2C ladder with drivers and reset",
        "* " + "-" * 78,
        "* Generated by gen_sar10_dac.py; edit the script, not this file.",
        "* n9 of the ladder is the port vdac. Bridge bottom plates sit on the upper node,",
        "* over a metal-2 shield split between vdac and vss (see the script).",
        "",
        ".subckt sar10_dac b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst vrp vdac vdd vss",
    ]
    for k in reversed(range(10)):
        lines += [""] + driver(k)

    lines += ["", f"* termination, {TERMINATION} units"]
    for u in range(TERMINATION):
        lines.append(cap(f"xt_{u}", "n0", "vss", "termination = a0: bottom plate on vss"))

    for k in reversed(range(9)):
        lines += [""] + bridge(k)

    lines += ["", "* node reset"]
    for k, node in enumerate(NODES):
        lines.append(mos(f"xr{k}", node, "rst", "vss", "vss", "nfet_01v8",
                         RESET_UM, RESET_L_UM, "L 0.5 um: 6 pA at ff_hot; 1 fF on the node"))

    lines += ["", ".ends sar10_dac", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_name("sar10_dac.spice").write_text(netlist())
