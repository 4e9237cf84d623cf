# ------------------------------------------------------------------------------
# whole.py  whole-converter decks with the control's view chosen by corner
# ------------------------------------------------------------------------------
"""Command bench of the wake deck, and the deck writer that the agreement bench shares.

    python3 -m benches.whole wake

A whole-converter deck instantiates sar10 (top/sar10.spice, the control as kit
cells at transistor level) or sar10_evt (build/sar10_evt.spice, the control
event-driven, its output ports still driven by kit cells). The wake bench runs
benches/wake.sp with the kit cells at tt, so that one conversion run at tt has
the whole logic at transistor level coming out of its reset, and event-driven at
the other corners; measure.wake reads its record either way.

Run from the project's root by signoff: SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER are set.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import frames, wake, waves
from model.bench import Corner, RunError, ngspice

BENCHES = Path(__file__).resolve().parent

# the two views of the control: the top netlist a deck includes, and its subcircuit
TRANSISTORS = ("../top/sar10.spice", "sar10")
EVENTS = ("../build/sar10_evt.spice", "sar10_evt")
VIEWS = [TRANSISTORS, EVENTS]
TRANSISTOR_CORNERS = ["tt"]

# where the convert deck's held inputs change: in mid-frame, one a frame
CHANGE = 19.168e-6
FRAME = 10e-6
WAKE_END = 15e-6           # the wake's conversion is read by 14 us; then one frame a level


def view_for(corner):
    return TRANSISTORS if corner in TRANSISTOR_CORNERS else EVENTS


def compose(deck, view):
    """A deck's title and body with the given view of the control, its top and pins inlined
    so that the deck writer sees the kit cells they name."""
    title, body = deck.read_text().split("\n", 1)
    tops = "|".join(re.escape(top) for top, _ in VIEWS)
    names = "|".join(name for _, name in VIEWS)
    include = re.findall(rf"^\.include (?:{tops})[ \t]*$", body, re.MULTILINE)
    instance = re.findall(rf"^(Xdut .* )(?:{names})[ \t]*$", body, re.MULTILINE)
    pins = re.findall(r"^\.include pins\.sp[ \t]*$", body, re.MULTILINE)
    if len(include) != 1 or len(instance) != 1 or len(pins) != 1:
        raise RunError(f"{deck}: not one top include, one Xdut line and one pins include")
    top, name = view
    body = re.sub(rf"^\.include (?:{tops})[ \t]*$", lambda _: (deck.parent / top).resolve().read_text(), body,
                  flags=re.MULTILINE)
    body = re.sub(rf"^(Xdut .* )(?:{names})[ \t]*$", lambda match: match.group(1) + name, body, flags=re.MULTILINE)
    body = re.sub(r"^\.include pins\.sp[ \t]*$", lambda _: (deck.parent / "pins.sp").read_text(), body,
                  flags=re.MULTILINE)
    note = "kit cells" if view == TRANSISTORS else "event-driven"
    return f"{title} (control {note})", body


def levels():
    """The convert deck's held inputs in order, vin_low and vin_high from its .param lines
    unless the run sets them (signoff's --at vin_low=..., as SIGNOFF_VIN_LOW)."""
    body = (BENCHES / "convert.sp").read_text()
    source = re.search(r"^Vvin vins 0 pwl\((.*?)\)\s*$", body, re.MULTILINE | re.DOTALL)
    if not source:
        raise RunError("benches/convert.sp: no Vvin source")
    found = []
    for value in re.sub(r"\n\+", " ", source.group(1)).split()[1::2]:
        name = re.fullmatch(r"\{(\w+)\}", value)
        if name:
            default = re.search(rf"^\.param {name.group(1)}\s*=\s*(\S+)", body, re.MULTILINE)
            if not default:
                raise RunError(f"benches/convert.sp: no .param {name.group(1)}")
            value = os.environ.get(f"SIGNOFF_{name.group(1).upper()}", default.group(1))
        level = float(value)
        if not found or level != found[-1]:
            found.append(level)
    return found


def convert_deck(view, held):
    """The convert deck with the given view and held levels: it wakes the converter,
    converts the first level twice, then each later level once."""
    title, body = compose(BENCHES / "convert.sp", view)
    source = re.search(r"^Vvin vins 0 pwl\(.*?\)\s*$", body, re.MULTILINE | re.DOTALL)
    stop = re.search(r"^\.tran 10n 95u ", body, re.MULTILINE)
    if not source or not stop:
        raise RunError("benches/convert.sp: no Vvin source or .tran 10n 95u line to take")
    points = [f"0 {held[0]}"]
    for number, (before, level) in enumerate(zip(held, held[1:])):
        when = CHANGE + number * FRAME
        points.append(f"{when:.4e} {before} {when + 1e-9:.4e} {level}")
    body = body.replace(source.group(0), f"Vvin vins 0 pwl({' '.join(points)})\n", 1)
    body = body.replace(stop.group(0), f".tran 10n {WAKE_END + len(held) * FRAME:.3e} ", 1)
    return f"{title}, {', '.join(f'{v:g}' for v in held)} V", body


def start_convert(corner, view, held):
    """The convert deck of these levels, started in its own folder beside other work."""
    folder = corner.folder / "convert"
    folder.mkdir(exist_ok=True)
    (folder / "convert.sp").write_text(corner.deck(*convert_deck(view, held)))
    log = open(folder / "convert.log", "w")
    return folder, subprocess.Popen(["ngspice", "-b", "convert.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_convert(corner, folder, run, held):
    """Its conversions once it has ended, the wake's own first."""
    run.wait()
    if run.returncode != 0:
        raise RunError(f"{folder.name}: ngspice exit {run.returncode}; see {folder / 'convert.log'}")
    found = frames.conversions(waves.load(folder / "convert.dat", needed=["vin", "zero", "eoc", *frames.BITS]),
                               corner.vdd)
    if len(found) != len(held) + 1:
        raise RunError(f"{folder.name}: {len(found)} conversions, not {len(held) + 1}")
    return found


def run_wake(corner):
    """benches/wake.sp at this corner's view, in the run's folder, then measure.wake."""
    ngspice(corner, "wake", corner.deck(*compose(BENCHES / "wake.sp", view_for(corner.name))))
    wake.main()
    print(f"ctrl_transistors = {int(view_for(corner.name) == TRANSISTORS)}")


def main(argv):
    if len(argv) != 2 or argv[1] != "wake":
        sys.exit(__doc__)
    try:
        run_wake(Corner())
    except (RunError, waves.WaveError) as failed:
        print(f"wake bench failed: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
