# ------------------------------------------------------------------------------
# bench.py  the model's block runs, then the model: model_sndr and agreement
# ------------------------------------------------------------------------------
"""Command benches of the real-number model (signoff: command, with the cells).

    python3 -m model.bench sndr        block runs, then a -1 dBFS near-Nyquist sine
    python3 -m model.bench ladder      the ladder's weights from its own run, then a ramp
                                       through the model with an ideal front end
    python3 -m model.bench agreement   block runs and the transistor converter at one
                                       corner (its control event-driven), then the convert
                                       bench's eight held inputs through both

Run from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_VDD and SIGNOFF_CORNER set, as signoff does. Every deck includes the
header (models, corner, temperature) and the netlist (the cells, extracted where
drawn). The block runs, each at this corner:

- front end (model/frontend.py): the analog blocks with the logic's signals
  from bench sources; three frames with held inputs, and in each the trial
  codes 0, then each bit alone. v(top) - v(topr) where the comparator starts
  to decide gives the ladder's weights at the comparator (the extracted
  ladder's parasitics and the drivers' charge included) and the input's
  transfer p0 + p1 vin + p2 vin^2;
- comparator offset: benches/comp_offset.sp, its offset at vcm 0.5 V; and
  where the decision turns in situ, on the summing nodes (model/frontend.py's
  threshold frames): the difference is the offset that the comparator's
  kickback on the unequal top and topr adds (vos_node);
- comparator noise: .noise of the comparator while it integrates, weighted by
  its integration window (model/noise.py); an estimate;
- sampler noise: .noise of the sampler while it tracks, integrated; an estimate;
- buffer settling: benches/refbuf_settle.sp.

The parameters go to params.txt, which model/sar10.sv reads.
"""
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from model import frontend, noise

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
BITS = 10
SEED = 1


class RunError(RuntimeError):
    pass


class Corner:
    """The signoff run's corner: folder, header, netlist, supply."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise RunError(f"{missing.args[0]} is not set: run through signoff") from None

    def deck(self, title, body):
        """A deck's text: title, the corner's header and netlist, the kit's logic
        cells that the body names and the netlist lacks, then the body."""
        netlist = self.netlist.read_text()
        used = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", body)))
        missing = [cell for cell in used if not re.search(rf"^\.subckt {cell}\s", netlist, re.MULTILINE)]
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{kit_cells(missing)}{body}\n"


def kit_cells(names):
    """The kit's SPICE of some sky130_fd_sc_hd cells, as the kit ships them."""
    if not names:
        return ""
    kit = KIT_CELLS.read_text()
    found = []
    for name in names:
        cell = re.search(rf"^\.subckt {name}\s.*?^\.ends", kit, re.MULTILINE | re.DOTALL)
        if not cell:
            raise RunError(f"{KIT_CELLS}: no {name}")
        found.append(cell.group(0))
    return "\n".join(found) + "\n"


def ngspice(corner, name, text):
    """Run one deck in the corner's folder; its printed figures, by name."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"^\s*(error|fatal)\s*:", line, re.IGNORECASE) or "failed!" in line]
    if done.returncode != 0 or errors:
        raise RunError(f"{name}: ngspice exit {done.returncode}: {'; '.join(errors[:3]) or 'see ' + str(log)}")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def need(figures, name, run):
    if name not in figures:
        raise RunError(f"{run}: no figure {name} printed")
    return figures[name]


def deck_body(path):
    """A bench deck without its title line."""
    return Path(path).read_text().split("\n", 1)[1]


def block_runs(corner):
    """Every block run of the model at this corner: its parameters and its terms."""
    started = time.time()
    front = frontend.run(corner, ngspice)
    offset = ngspice(corner, "comp_offset",
                     corner.deck("model: comparator offset", deck_body(ROOT / "benches/comp_offset.sp")))
    vos = need(offset, "offset_vcm050_mv", "comp_offset") * 1e-3
    settle_run = ngspice(corner, "refbuf_settle",
                         corner.deck("model: reference buffer settling", deck_body(ROOT / "benches/refbuf_settle.sp")))
    # error_lsb is vrp's error in LSB of 1.0 V at the decision after the MSB
    # step; the MSB step of the ladder is half of vrp
    settle = need(settle_run, "error_lsb", "refbuf_settle") / 2 ** BITS / 0.5
    comp_noise = noise.comparator(corner, ngspice)
    ktc = noise.sampler(corner, ngspice, front["vcm"], front["p1"])
    params = {
        "p0": front["p0"], "p1": front["p1"], "p2": front["p2"],
        **{f"a{k}": front["a"][k] for k in range(BITS)},
        "c2": front["c2"], "kick": front["kick"],
        "settle": settle, "vos": vos, "vos_node": -front["threshold"] - vos,
        "comp_noise_v": comp_noise["rms_v"],
        "ktc_v": ktc["rms_v"], "seed": SEED,
    }
    path = write_params(corner, params)
    terms = {
        "block_runs_s": time.time() - started,
        "frontend_residual_uv": front["residual"] * 1e6,
        "frontend_c2_per_v": front["c2"],
        "comp_kick_uv": front["kick"] * 1e6,
        "comp_offset_mv": vos * 1e3,
        "threshold_mv": front["threshold"] * 1e3,
        "threshold_bracket_uv": front["threshold_width"] * 1e6,
        "comp_noise_uv": comp_noise["rms_v"] * 1e6,
        "comp_integration_ns": comp_noise["window_s"] * 1e9,
        "ktc_noise_uv": ktc["rms_v"] * 1e6,
        "settle_share": settle,
    }
    return params, path, terms


def write_params(corner, params):
    """The model's parameter file in the corner's folder, in the order sar10.sv reads."""
    path = corner.folder / "params.txt"
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in params.items()))
    return path


def transfer(params):
    """Inputs at the comparator's threshold with the ladder at code 0 and at code 1024
    (taken after the frame's first decision)."""
    weights = np.array([params[f"a{k}"] for k in range(BITS)])
    full = weights.sum() + weights[0]          # the ladder's code 1024, one LSB above 1023

    # the decision threshold in u: v = u + c2 u^2 = -vos
    c2, vos = params["c2"], params["vos"] + params["vos_node"]
    threshold = -vos if c2 == 0 else (np.sqrt(1 - 4 * c2 * vos) - 1) / (2 * c2)

    def balance(ladder):
        """The input for which p0 + p1 v + p2 v^2 + ladder + kick sits at the threshold."""
        return frontend.input_for(params, threshold - ladder)

    return balance(0.0), balance(full), full


def simulate_model(corner, params_path, record, samples, extra):
    """Compile and run the model's record bench in the corner's folder."""
    image = corner.folder / "sar10_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model/sar10.sv"),
                    str(ROOT / "model/sar10_run.sv"), str(ROOT / "rtl/sar10_ctrl.sv")],
                   check=True, capture_output=True, text=True)
    before = child_seconds()
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params_path}", f"+record={record}",
                           f"+samples={samples}", *extra], cwd=corner.folder, capture_output=True, text=True)
    seconds = child_seconds() - before
    (corner.folder / f"{Path(record).stem}.model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "ERROR" in done.stdout:
        raise RunError(f"model: vvp exit {done.returncode}: {done.stdout.strip().splitlines()[-1:]}")
    return seconds


def sndr(corner):
    from measure import record as records, spectrum

    params, path, terms = block_runs(corner)
    zero, top, _ = transfer(params)
    span = top - zero                          # input span of codes 0 to 1024
    samples, cycles = 4096, 2039               # coherent: cycles odd, near fs/2
    amplitude = 10 ** (-1 / 20) * span / 2     # -1 dBFS
    centre = (zero + top) / 2
    record = corner.folder / "sine.txt"
    seconds = simulate_model(corner, path, record, samples,
                             [f"+cycles={cycles}", f"+amplitude={amplitude:.9f}", f"+centre={centre:.9f}"])
    found = spectrum.measure(records.load(record).codes, BITS, cycles)
    lsb = span / 2 ** BITS
    for name, value in terms.items():
        print(f"{name} = {value:.6g}")
    print(f"span_v = {span:.6f}")
    print(f"comp_noise_lsb = {terms['comp_noise_uv'] * 1e-6 / abs(params['p1']) / lsb:.4f}")
    print(f"ktc_noise_lsb = {terms['ktc_noise_uv'] * 1e-6 / lsb:.4f}")
    print(f"model_seconds = {seconds:.3f}")
    for name in ("sfdr_db", "signal_dbfs"):
        print(f"{name} = {getattr(found, name):.4f}")
    print(f"enob = {found.enob:.4f}")
    print(f"sndr_db = {found.sndr_db:.4f}")


RAMP_HITS = 16


def ladder_linearity(corner):
    """The ladder's weights from its block run, then the model, its front end ideal
    and its noise off, converts a ramp: the static DNL and INL are the ladder's."""
    from measure import linearity, record as records
    from model import ladder

    weights = ladder.run(corner, ngspice)
    full = sum(weights) + weights[0]            # code 1024 at 1.0 V
    params = {"p0": 0.0, "p1": -full, "p2": 0.0, **{f"a{k}": weights[k] for k in range(BITS)},
              "c2": 0.0, "kick": 0.0, "settle": 0.0, "vos": 0.0, "vos_node": 0.0,
              "comp_noise_v": 0.0, "ktc_v": 0.0, "seed": SEED}
    path = write_params(corner, params)
    levels = np.linspace(-0.02, 1.02, int(round(1.04 * 2 ** BITS)) * RAMP_HITS)
    level_file = corner.folder / "ramp_levels.txt"
    level_file.write_text("".join(f"{v:.9f}\n" for v in levels))
    record = corner.folder / "ramp_record.txt"
    simulate_model(corner, path, record, len(levels), [f"+levels={level_file}", "+ramp"])
    found = linearity.measure(records.load(record).codes, BITS)
    for bit, weight in enumerate(weights):
        print(f"weight_{bit}_mv = {weight * 1e3:.6f}")
    print(f"hits_per_code = {found.hits_per_code:.2f}")
    print(f"missing_codes = {found.missing_codes}")
    print(f"inl_lsb = {abs(found.inl_max_lsb):.4f}")
    print(f"dnl_lsb = {abs(found.dnl_max_lsb):.4f}")


def child_seconds():
    """CPU seconds of the children reaped so far (user and system)."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def agreement(corner):
    from benches import whole
    from measure import record as records

    # the transistor converter, its control event-driven, runs beside the block runs
    held = whole.levels()
    folder, run = whole.start_convert(corner, whole.EVENTS, held)
    params, path, terms = block_runs(corner)
    # only the transistor run is reaped from here on: its CPU time
    before = child_seconds()
    found = whole.finish_convert(corner, folder, run, held)
    seconds = child_seconds() - before
    used = found[1:]
    levels = corner.folder / "levels.txt"
    levels.write_text("".join(f"{c.vin:.9f}\n" for c in used))
    record = corner.folder / "levels_record.txt"
    model_seconds = simulate_model(corner, path, record, len(used), [f"+levels={levels}"])
    codes = records.load(record).codes
    worst = 0
    for number, (conversion, code) in enumerate(zip(used, codes)):
        print(f"vin_{number} = {conversion.vin:.6f}")
        print(f"transistor_code_{number} = {conversion.code}")
        print(f"model_code_{number} = {int(code)}")
        worst = max(worst, abs(int(code) - conversion.code))
    for name, value in terms.items():
        print(f"{name} = {value:.6g}")
    # speed, one thread each: conversions (the wake's included) a CPU second
    # of the ngspice run, and of the model's run
    if seconds <= 0 or model_seconds <= 0:
        raise RunError(f"no CPU time taken by the runs (ngspice {seconds} s, model {model_seconds} s)")
    transistor_rate = len(found) / seconds
    model_rate = (len(used) + 1) / model_seconds
    print(f"transistor_conversions_per_s = {transistor_rate:.6g}")
    print(f"model_conversions_per_s = {model_rate:.6g}")
    print(f"speed_ratio = {model_rate / transistor_rate:.6g}")
    print(f"max_code_diff_lsb = {worst}")


def main(argv):
    benches = {"sndr": sndr, "agreement": agreement, "ladder": ladder_linearity}
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(__doc__)
    try:
        benches[argv[1]](Corner())
    except (RunError, ValueError, subprocess.CalledProcessError) as failed:
        print(f"model bench failed: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
