# ------------------------------------------------------------------------------
# frontend.py  the converter's analog blocks with bench-driven logic signals
# ------------------------------------------------------------------------------
"""Front-end run of the model: ladder weights and input transfer at the comparator.

The analog blocks and the power switch are wired as in top/sar10.spice (the
logic is left out); the logic's outputs come from bench sources through 1 kOhm
with 1 ns edges, timed as sar10_ctrl times them, and pd is low throughout. Five frames,
each with its input held from the middle of the frame before. In a frame, S
samples the input (zero and rst fall on the falling clock edge in S), then the
eleven trials C0 to C10 apply the frame's codes, and the comparator decides in
each as in a conversion. v = v(top) - v(topr) is read 2 ns before each falling
clock edge, where the comparator starts to decide.

Every frame starts with code 0 twice: the comparator's first decision after S
kicks the summing nodes once (later decisions leave them as they were), and
the two readings give that kick. Frames at 0.05, 0.5 and 0.95 V then take bits
0 to 8 alone, the least significant next to code 0 so that the node's slow
drift falls on the large weights; frames at 0.3 and 0.7 V take bit 9 and codes
of several bits.

The summing node's capacitance moves a little with its voltage (the
comparator's input gates, the reset switch's junctions), so the readings are
taken as v = u + c2 u^2 of a charge-linear u, and one least-squares fit over
all 55 readings gives c2, the weights a_k, the kick and u at code 0 in each
frame; u at code 0 against the held input gives p0 + p1 vin + p2 vin^2.
"""
import numpy as np

TCLK = 833.333e-9
EDGE = 1e-9                 # logic edges, and the cells' delay after the clock
FIRST = 6                   # the first frame's S starts at the 7th rising clock edge
INPUTS = [0.05, 0.3, 0.5, 0.7, 0.95]  # V, held, one frame each
BITS = 10
TRIALS = 11                 # C0 to C10
FRAME = 12                  # clock cycles a frame


def rising(k):
    """The kth rising clock edge (the bench clock rises at TCLK/2 + k TCLK)."""
    return TCLK / 2 + k * TCLK


# each frame's eleven trial codes: code 0 twice, then bits alone or together
SINGLE = [0, 0] + [1 << k for k in range(9)]
HIGH = [0, 0, 512, 768, 640, 576, 256, 384, 320, 288, 272]
PLANS = [SINGLE, HIGH, SINGLE, HIGH, SINGLE]


def pwl(changes, vdd, start):
    """A PWL source's points from (time, level) changes, 1 ns edges."""
    points = [(0.0, start * vdd)]
    level = start
    for when, new in sorted(changes):
        if new != level:
            points += [(when, level * vdd), (when + EDGE, new * vdd)]
            level = new
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def schedule(inputs, plans):
    """Each logic signal's changes, the reading instants, and the input's steps."""
    changes = {name: [] for name in ["trk", "hold", "cen", "zero", "rst", *[f"b{k}" for k in range(BITS)]]}
    reads = []
    for frame in range(len(inputs)):
        k = FIRST + FRAME * frame
        s = rising(k) + EDGE
        for name, level in {"trk": 1, "hold": 0, "cen": 0, "zero": 1, "rst": 1}.items():
            changes[name].append((s, level))
        for bit in range(BITS):
            changes[f"b{bit}"].append((s, 0))
        released = rising(k) + TCLK / 2 + EDGE
        changes["zero"].append((released, 0))
        changes["rst"].append((released, 0))
        for trial in range(TRIALS):
            when = rising(k + 1 + trial) + EDGE
            if trial == 0:
                for name, level in {"trk": 0, "hold": 1, "cen": 1}.items():
                    changes[name].append((when, level))
            code = plans[frame][trial]
            for bit in range(BITS):
                changes[f"b{bit}"].append((when, (code >> bit) & 1))
            reads.append((frame, trial, rising(k + 1 + trial) + TCLK / 2 - 2e-9))
    # back to idle after the last frame
    end = rising(FIRST + FRAME * len(inputs)) + EDGE
    for name, level in {"trk": 0, "hold": 0, "cen": 1, "zero": 1, "rst": 1}.items():
        changes[name].append((end, level))
    steps = [(max(rising(FIRST + FRAME * frame) - 6 * TCLK, 0.0), level) for frame, level in enumerate(inputs)]
    return changes, reads, steps, end + 50e-9


def input_pwl(steps):
    """The held input: its first level from time 0, each next one from its step."""
    points = [(0.0, steps[0][1])]
    for (when, level), (_, before) in zip(steps[1:], steps):
        points += [(when, before), (when + EDGE, level)]
    return " ".join(f"{t:.4e} {v}" for t, v in points)


# idle levels before the first frame: open sampler, nodes reset, comparator deciding
IDLE = {"trk": 0, "hold": 0, "cen": 1, "zero": 1, "rst": 1}


def deck(corner, inputs, plans, title):
    changes, reads, steps, stop = schedule(inputs, plans)
    vdd = corner.vdd
    lines = [
        "* blocks as in top/sar10.spice; the comparator sees topr on inp",
        "Xcmp  topr top clk cen q vdd_sw 0 sar10_comp",
        "Xpwr  vdd vdd_sw pd sleep rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc 0 sar10_pwr",
        "Xbias ibias nb sleep vdd 0 sar10_bias",
        "Xref  vref vrp vrp vcm nb sleep vdd_sw 0 sar10_refbuf",
        "Xsmp  vin vdac vcm trk hold zero top topr vdd_sw 0 sar10_smp",
        "Xdac  b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst vrp vdac vdd_sw 0 sar10_dac",
        "* q drives one logic input, as the control's flip-flops",
        "Xq    q 0 0 vdd_sw vdd_sw qb sky130_fd_sc_hd__clkinv_1",
        "* the logic's outputs that the power switch clamps in sleep, held low",
        *[f"R{name} {name} 0 1k" for name in ["d9", "d8", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "eoc"]],
        "* supplies, reference and bias as in benches/pins.sp",
        f"Vvdd  vdd 0 pwl(0 0 100n {vdd})",
        "Vpd   pd 0 0",
        "Vref  vref 0 {vref}",
        "Vibs  ibs 0 1.8",
        "Xribs ibs ibias 0 sky130_fd_pr__res_high_po w=0.35 l=591",
        f"Vclk  clks 0 pulse(0 {vdd} {TCLK / 2:.6e} 1n 1n {TCLK / 2 - 1e-9:.6e} {TCLK:.6e})",
        "Rclk  clks clk 100",
        "* input through its source impedance",
        f"Vvin  vins 0 pwl({input_pwl(steps)})",
        "Rvin  vins vinm 1k",
        "Cvin  vinm 0 1p",
        "Vivin vinm vin 0",
        "* the logic's outputs: bench sources through 1 kOhm (a cell's output)",
    ]
    for name, moves in changes.items():
        lines.append(f"V{name} {name}s 0 pwl({pwl(moves, vdd, IDLE.get(name, 0))})")
        lines.append(f"R{name} {name}s {name} 1k")
    lines += [
        ".option reltol=1e-4 trtol=1 klu",
        ".save v(top) v(topr) v(vcm) v(vin) v(q)",
        f".tran 10n {stop:.6e} 0 20n uic",
    ]
    for frame, trial, when in reads:
        lines.append(f".meas tran top_{frame}_{trial} find v(top) at={when:.6e}")
        lines.append(f".meas tran topr_{frame}_{trial} find v(topr) at={when:.6e}")
        # the decision, latched while clk is low, read before the next rising edge
        lines.append(f".meas tran q_{frame}_{trial} find v(q) at={when + TCLK / 2 - 3e-9:.6e}")
    for frame in range(len(inputs)):
        when = reads[frame * TRIALS][2]
        lines.append(f".meas tran vin_{frame} find v(vin) at={when:.6e}")
    last = reads[-1][2]
    lines.append(f".meas tran vcm_level find v(vcm) at={last:.6e}")
    lines.append(".end")
    return corner.deck(title, "\n".join(lines))


def fit(v, vin):
    """c2, weights, kick and u at code 0 per frame from the readings v[frame][trial]."""
    frames = len(vin)
    rows = []
    for frame in range(frames):
        for trial, code in enumerate(PLANS[frame]):
            row = np.zeros(frames + 1 + BITS)
            row[frame] = 1.0
            row[frames] = 1.0 if trial > 0 else 0.0
            for bit in range(BITS):
                row[frames + 1 + bit] = (code >> bit) & 1
            rows.append(row)
    design = np.array(rows)
    readings = np.asarray(v).ravel()

    def solve(c2):
        u = readings if c2 == 0 else (np.sqrt(1 + 4 * c2 * readings) - 1) / (2 * c2)
        found, *_ = np.linalg.lstsq(design, u, rcond=None)
        return found, u - design @ found

    candidates = np.linspace(-0.05, 0.05, 1001)
    errors = [np.sqrt(np.mean(solve(c2)[1] ** 2)) for c2 in candidates]
    c2 = float(candidates[int(np.argmin(errors))])
    if abs(c2) >= candidates[-1]:
        raise ValueError(f"frontend: the curvature fit reached its bound ({c2})")
    found, residual = solve(c2)
    return {"c2": c2, "u0": found[:frames], "kick": float(found[frames]),
            "a": [float(x) for x in found[frames + 1:]],
            "residual": float(np.max(np.abs(residual)))}


def readings(figures, frames, name):
    try:
        v = np.array([[figures[f"top_{f}_{t}"] - figures[f"topr_{f}_{t}"] for t in range(TRIALS)]
                      for f in range(frames)])
        q = np.array([[figures[f"q_{f}_{t}"] for t in range(TRIALS)] for f in range(frames)])
        vin = np.array([figures[f"vin_{f}"] for f in range(frames)])
    except KeyError as missing:
        raise ValueError(f"{name}: no figure {missing.args[0]} printed") from None
    return v, q, vin


def input_for(found, target):
    """The held input at which u at code 0, after the first decision, is `target`:
    the root of p0 + kick + p1 v + p2 v^2 = target nearest the straight line's."""
    c = found["p0"] + found["kick"] - target
    line = -c / found["p1"]
    if found["p2"] == 0:
        return line
    roots = np.roots([found["p2"], found["p1"], c])
    roots = roots[np.isreal(roots)].real
    return float(roots[np.argmin(abs(roots - line))]) if len(roots) else line


# threshold frames: codes around two levels, each tried at two offsets (in half LSB)
THRESHOLD_CODES = [300, 300, 700, 700]
THRESHOLD_HALVES = [0, 2, 1, 3]


def threshold(corner, ngspice, found):
    """Where the comparator's decision turns, in v read before the falling edge.

    Four frames, each with its input set from the fit so that code c sits a
    quarter, three quarters, five quarters or seven quarters of an LSB below
    v = 0, then, after the first decision at c, the trials c - 6 to c + 12 in
    steps of two codes (about -2.8 to +5.5 mV at tt). In each frame the
    decision turns from keep (q = 1) to drop between two trials; the threshold
    is the middle of the narrowest bracket that all frames allow (half an LSB).
    """
    lsb = found["a"][0]
    inputs, plans = [], []
    for code, half in zip(THRESHOLD_CODES, THRESHOLD_HALVES):
        ladder = sum(w for k, w in enumerate(found["a"]) if code >> k & 1)
        u = -(half / 2 + 1 / 4) * lsb - ladder
        inputs.append(input_for(found, u))
        plans.append([code] + [code + step for step in range(-6, 13, 2)])
    figures = ngspice(corner, "threshold",
                      deck(corner, inputs, plans, "model threshold: the comparator's decision on the summing nodes"))
    v, q, _ = readings(figures, len(inputs), "threshold")
    keep = q > corner.vdd / 2
    low, high = [], []
    for frame in range(len(inputs)):
        kept, dropped = v[frame, 1:][keep[frame, 1:]], v[frame, 1:][~keep[frame, 1:]]
        if not len(kept) or not len(dropped) or kept.max() >= dropped.min():
            raise ValueError(f"threshold: frame {frame} does not turn once from keep to drop: q {keep[frame].astype(int)}")
        low.append(kept.max())
        high.append(dropped.min())
    bracket = (max(low), min(high))
    if bracket[0] >= bracket[1]:
        # the frames disagree: the middle of each bracket, averaged
        middle = float(np.mean([(a + b) / 2 for a, b in zip(low, high)]))
        return middle, bracket[0] - bracket[1]
    return (bracket[0] + bracket[1]) / 2, bracket[1] - bracket[0]


def run(corner, ngspice):
    figures = ngspice(corner, "frontend",
                      deck(corner, INPUTS, PLANS, "model front end: sar10 analog blocks, logic signals from the bench"))
    v, _, vin = readings(figures, len(INPUTS), "frontend")
    vcm = figures.get("vcm_level")
    if vcm is None:
        raise ValueError("frontend: no figure vcm_level printed")
    found = fit(v, vin)
    if any(weight <= 0 for weight in found["a"]):
        raise ValueError(f"frontend: a ladder weight is not positive: {found['a']}")
    p2, p1, p0 = np.polyfit(vin, found["u0"], 2)
    if p1 >= 0:
        raise ValueError(f"frontend: the input does not pull top down (p1 = {p1:g})")
    found.update({"p0": float(p0), "p1": float(p1), "p2": float(p2), "vcm": vcm})
    found["threshold"], found["threshold_width"] = threshold(corner, ngspice, found)
    return found
