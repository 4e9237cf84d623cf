#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py  doc/datasheet.md from its template and the sign-off runs
# ------------------------------------------------------------------------------
"""Fill doc/datasheet.in.md's @...@ sections from one run of `make test` and the
model records, and write doc/datasheet.md.

    python3 doc/datasheet.py build/signoff "RUN NAME"

RUN NAME says which run the build folder holds (for example "the CI run of
2026-12-25 on commit abc1234"); every generated table names it. Reads
SIGNOFF/NAME/report.json, spec/values.csv and the command benches' logs,
runs/model_runs.md and signoff/pending.
"""
import csv
import re
import subprocess
import sys
from pathlib import Path

from results_table import control_view

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]


def values(signoff):
    found = {}
    with (Path(signoff) / "sar10/spec/values.csv").open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return found


def printed(signoff, bench, corner, log="command.log"):
    """The name = number figures of one command bench's run (or of a deck's post script)."""
    log = Path(signoff) / f"sar10/spec/{bench}/{corner}/{log}"
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise ValueError(f"{log}: no figures")
    return figures


def script(*args):
    return subprocess.run([sys.executable, *args], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()


def electrical(signoff, run):
    table = script("doc/results_table.py", signoff, "sar10", "sar10_dac", "sar10_comp")
    return f"""## 4. Electrical characteristics

The table holds every row of the sign-off configurations at every corner, from {run}:
the limit, the figure at each corner (the range over mismatch samples or swept points where
there are several), which subcircuits the bench took from their extracted layout, and the
status. The rows sndr and sndr_stretch come from the real-number model with that corner's
block-run parameters, model_ladder_dnl from the model with the extracted ladder's weights and
an ideal front end (code density on a ramp of 16 samples a code, so it resolves 1/16 LSB);
model_agreement compares the model with the transistor converter; the logic rows come from the control's own bench and flow; every other row is a transistor-level
simulation, and the Netlist column says how its whole-converter decks ran the control (kit
cells at transistor level, or event-driven with every output port driven by a kit cell).
Printed by doc/results_table.py.

{table}"""


def wake(signoff, found, run):
    figures = ", ".join(f"{c} {found['wake_to_valid_sample'][c][0]:.2f} us" for c in CORNERS)
    codes = ", ".join(f"{c} {printed(signoff, 'wake', c)['first_code_us']:.2f} us" for c in CORNERS)
    # how the run's decks held the control, corner by corner, as the results table prints it
    view = control_view(Path(signoff) / "sar10", "wake")
    if not view:
        raise ValueError(f"{signoff}: the wake runs name no view of the control")
    return (f"From pd falling to the sampling edge of the first conversion within 1 LSB of steady "
            f"state, whole converter at transistor level (control: {view}; {run}): "
            f"{figures}; limit 5 us, stretch 2 us. That conversion's code is presented with eoc at the "
            f"end of its frame, from pd falling (same runs): {codes}.")


def model(signoff, run):
    lines = ["The model's figures at each corner, printed by the model_sndr bench in "
             f"{run} (a 4,096-sample -1 dBFS sine, 2,039 cycles, coherent):", "",
             "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    per = {c: printed(signoff, "model_sndr", c) for c in CORNERS}
    names = [("sndr_db", "SNDR (dB)"), ("enob", "ENOB"), ("sfdr_db", "SFDR (dB)"),
             ("span_v", "input span, code 0 to 1024 (V)"),
             ("comp_offset_mv", "comparator offset, comp_offset method (mV)"),
             ("threshold_mv", "where the decision turns on the summing nodes, v (mV)"),
             ("comp_noise_uv", "comparator noise, .noise estimate (uV rms at its input)"),
             ("comp_noise_lsb", "the same, referred to vin (LSB rms)"),
             ("ktc_noise_uv", "sampled noise, .noise estimate (uV rms at vin)"),
             ("ktc_noise_lsb", "the same (LSB rms)"),
             ("settle_share", "buffer settling: share of the MSB step left at the decision"),
             ("frontend_c2_per_v", "summing-node curvature c2 (1/V)"),
             ("comp_kick_uv", "comparator's first kick (uV)"),
             ("frontend_residual_uv", "front-end fit, largest residual (uV)")]
    for key, label in names:
        lines.append(f"| {label} | " + " | ".join(f"{per[c][key]:.4g}" for c in CORNERS) + " |")
    agree = printed(signoff, "agreement", "tt")
    lines += ["", f"Model against transistors at tt ({run}, agreement bench; the transistor "
              "converter with the ladder and comparator extracted):", "",
              "| vin (V) | transistor code | model code |", "|---|---|---|"]
    number = 0
    while f"vin_{number}" in agree:
        lines.append(f"| {agree[f'vin_{number}']:.4f} | {agree[f'transistor_code_{number}']:.0f} | "
                     f"{agree[f'model_code_{number}']:.0f} |")
        number += 1
    lines += ["", f"Largest difference {agree['max_code_diff_lsb']:.0f} LSB (limit 1 LSB). Speed from the same "
              f"run: the transistor converter {agree['transistor_conversions_per_s']:.3g} conversions a second, "
              f"the model {agree['model_conversions_per_s']:.3g}, a ratio of {agree['speed_ratio']:.3g}."]
    records = (ROOT / "runs/model_runs.md").read_text().split("\n", 2)[2]
    lines += ["", "Full ramps and long spectra from the model, outside CI (runs/model_runs.md, "
              "`make model-runs`). These records were made before the sampler's boost was taken from "
              "the hold node, so their block runs are of the earlier sampler, and they have not been "
              "made again on the current one:", "", records.strip(), "",
              "DNL and INL (code density) and the spectrum of the nominal circuit at tt, from the same "
              "records (doc/plot_model.py):", "", "![model DNL and INL](model_linearity.png)", "",
              "![model spectrum](model_spectrum.png)"]
    return "\n".join(lines)


def power(found, run):
    active = found["active_power"]["tt"][0]
    sleep = found["pd_current"]["ff_hot"][0]
    return (f"Active power at 100 kS/s, converting back to back, from every pin that delivers energy "
            f"(whole converter at transistor level, {run}): {active:.1f} uW at tt (limit 200 uW).\n\n"
            f"Sleep current at ff_hot (1.98 V, 85 C): {sleep:.2f} nA, the analog blocks at transistor level "
            f"from a transient plus the library leakage of the logic cells still powered in sleep "
            f"(limit 200 nA).")


def area(signoff, run):
    # paths relative to the run's own project folder
    table = script("doc/area.py", signoff).replace(f"{Path(signoff).resolve().parent.parent}/", "")
    return (f"Areas from {run}, printed by doc/area.py. The blocks that are not drawn count only "
            f"their devices, so the total is a lower bound.\n\n{table}\n\n"
            "![sar10_dac layout](layout_sar10_dac.png)\n\n![sar10_comp layout](layout_sar10_comp.png)")


def pending():
    rows = []
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append(f"- {key}: {reason.strip()}")
    return "\n".join(rows) if rows else "- (empty)"


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    signoff, run = argv[1], argv[2]
    found = values(signoff)
    text = (ROOT / "doc/datasheet.in.md").read_text()
    fills = {"@ELECTRICAL@": electrical(signoff, run), "@WAKE@": wake(signoff, found, run), "@MODEL@": model(signoff, run),
             "@POWER@": power(found, run), "@AREA@": area(signoff, run), "@PENDING@": pending()}
    for marker, body in fills.items():
        if marker not in text:
            raise ValueError(f"doc/datasheet.in.md: no {marker}")
        text = text.replace(marker, body)
    note = ("<!-- Generated by doc/datasheet.py from doc/datasheet.in.md and " + run + "; edit the template. -->\n")
    (ROOT / "doc/datasheet.md").write_text(note + text)


if __name__ == "__main__":
    main(sys.argv)
