# ------------------------------------------------------------------------------
# record.py  read and write a converter code record (sine, ramp or levels)
# ------------------------------------------------------------------------------
"""A code record is text: a header of `# key = value` lines under the first line
`# sar10 record`, then one integer code a line, exactly `samples` of them.

Keys: kind (sine, ramp, or levels: one conversion of each of a list of held
inputs), bits, samples, fs_hz; a sine also gives cycles, the
whole input cycles in the record, coprime with samples (coherent sampling), and
may give amplitude_dbfs. Other keys are kept in the header dict. A header line
with no `=` is a comment. Blank lines are skipped anywhere.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FIRST_LINE = "# sar10 record"
KINDS = ("sine", "ramp", "levels")
REQUIRED = ("kind", "bits", "samples", "fs_hz")
MAX_BITS = 24
CODE = re.compile(r"[+-]?[0-9]+")


class RecordError(ValueError):
    """A code record that is missing, truncated, garbled or not what its header claims."""


@dataclass
class Record:
    kind: str
    bits: int
    fs_hz: float
    cycles: int | None
    codes: np.ndarray
    header: dict = field(default_factory=dict)

    @property
    def samples(self):
        return len(self.codes)

    @property
    def fin_hz(self):
        """Input frequency of a coherent sine, cycles / samples * fs."""
        if self.cycles is None:
            raise RecordError(f"a {self.kind} record has no input frequency")
        return self.cycles / self.samples * self.fs_hz


def _integer(name, value, where):
    if not CODE.fullmatch(value):
        raise RecordError(f"{where}: {name} = '{value}' is not an integer")
    return int(value)


def _number(name, value, where):
    try:
        number = float(value)
    except ValueError:
        raise RecordError(f"{where}: {name} = '{value}' is not a number") from None
    if not math.isfinite(number):
        raise RecordError(f"{where}: {name} = '{value}' is not finite")
    return number


def parse(text, name="record"):
    """Record from the text of a code record; name labels the errors."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != FIRST_LINE:
        raise RecordError(f"{name}: line 1 is not '{FIRST_LINE}'")
    header, where = {}, {}
    codes, last = [], 1
    for number, line in enumerate(lines[1:], start=2):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            if codes:
                raise RecordError(f"{name}:{number}: a header line among the codes")
            if "=" in line:
                key, value = (part.strip() for part in line[1:].split("=", 1))
                if key in header:
                    raise RecordError(f"{name}:{number}: {key} is given twice")
                header[key], where[key] = value, f"{name}:{number}"
            continue
        if not CODE.fullmatch(line):
            raise RecordError(f"{name}:{number}: {line[:40]!r} is not an integer code (garbled record)")
        codes.append((int(line), number))
        last = number

    absent = [key for key in REQUIRED if key not in header]
    if absent:
        raise RecordError(f"{name}: the header lacks {', '.join(absent)}")
    kind = header["kind"]
    if kind not in KINDS:
        raise RecordError(f"{where['kind']}: unknown kind '{kind}' (sine, ramp or levels)")
    bits = _integer("bits", header["bits"], where["bits"])
    if not 1 <= bits <= MAX_BITS:
        raise RecordError(f"{where['bits']}: bits = {bits} lies outside 1 .. {MAX_BITS}")
    samples = _integer("samples", header["samples"], where["samples"])
    if samples < 1:
        raise RecordError(f"{where['samples']}: samples = {samples} is not positive")
    fs_hz = _number("fs_hz", header["fs_hz"], where["fs_hz"])
    if fs_hz <= 0:
        raise RecordError(f"{where['fs_hz']}: fs_hz = {fs_hz:g} is not positive")

    cycles = None
    if kind == "sine":
        if "cycles" not in header:
            raise RecordError(f"{name}: the header of a sine record lacks cycles")
        cycles = _integer("cycles", header["cycles"], where["cycles"])
        if not 0 < cycles < samples / 2:
            raise RecordError(f"{where['cycles']}: cycles = {cycles} lies outside 1 .. samples/2 "
                              f"(samples = {samples})")
        common = math.gcd(cycles, samples)
        if common != 1:
            raise RecordError(f"{where['cycles']}: cycles = {cycles} and samples = {samples} share "
                              f"the factor {common}: the record is not coherent")
        if "amplitude_dbfs" in header:
            _number("amplitude_dbfs", header["amplitude_dbfs"], where["amplitude_dbfs"])
    elif "cycles" in header:
        raise RecordError(f"{where['cycles']}: cycles belongs to a sine record, not a {kind} record")

    if len(codes) < samples:
        raise RecordError(f"{name}: {len(codes)} codes for samples = {samples} "
                          f"(truncated record, last code on line {last})")
    if len(codes) > samples:
        raise RecordError(f"{name}:{codes[samples][1]}: code {samples + 1} is beyond "
                          f"samples = {samples} (extra codes)")
    top = 2**bits - 1
    for code, number in codes:
        if not 0 <= code <= top:
            raise RecordError(f"{name}:{number}: code {code} lies outside 0 .. {top}")
    return Record(kind, bits, fs_hz, cycles, np.array([code for code, _ in codes], dtype=np.int64), header)


def load(path):
    """Record from a code record file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise RecordError(f"{path} is not text (garbled record)") from None
    return parse(text, str(path))


def load_kind(path, kind):
    """load(path), refused unless the record is of this kind."""
    found = load(path)
    if found.kind != kind:
        raise RecordError(f"{path} is a {found.kind} record, not a {kind}")
    return found


def write(path, kind, bits, fs_hz, codes, cycles=None, **extra):
    """Write codes as a code record; extra keys (amplitude_dbfs, ...) go into the header."""
    header = {"kind": kind, "bits": bits, "samples": len(codes), "fs_hz": f"{fs_hz:g}"}
    if cycles is not None:
        header["cycles"] = cycles
    header.update(extra)
    lines = [FIRST_LINE, *(f"# {key} = {value}" for key, value in header.items())]
    lines += [str(int(code)) for code in codes]
    Path(path).write_text("\n".join(lines) + "\n")
