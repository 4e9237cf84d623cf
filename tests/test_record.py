from pathlib import Path

import numpy as np
import pytest

from measure.record import RecordError, load, write

CASES = Path(__file__).parent / "cases"


def record_text(codes, **keys):
    """Text of a 4-bit sine record of 64 codes, cycles 7; a key set to None is left out."""
    header = {"kind": "sine", "bits": 4, "samples": len(codes), "fs_hz": 100000, "cycles": 7}
    header.update(keys)
    lines = ["# sar10 record", *(f"# {k} = {v}" for k, v in header.items() if v is not None)]
    return "\n".join(lines + [str(code) for code in codes]) + "\n"


SINE = [int(7.5 + 7 * np.sin(2 * np.pi * 7 * n / 64)) for n in range(64)]


def test_sine_record_round_trip(tmp_path):
    path = tmp_path / "sine.txt"
    write(path, "sine", 4, 1e5, SINE, cycles=7, amplitude_dbfs=-1)
    found = load(path)
    assert (found.kind, found.bits, found.fs_hz, found.cycles, found.samples) == ("sine", 4, 1e5, 7, 64)
    assert found.codes.tolist() == SINE
    assert found.header["amplitude_dbfs"] == "-1"
    assert found.fin_hz == pytest.approx(7 / 64 * 1e5)


def test_ramp_case_with_comments_and_blank_lines(tmp_path):
    found = load(CASES / "record_ramp4.txt")
    assert (found.kind, found.bits, found.cycles, found.samples) == ("ramp", 4, None, 102)
    assert found.codes[0] == 0 and found.codes[-1] == 15
    path = tmp_path / "spaced.txt"
    text = record_text(SINE).replace("# bits", "# written by the model\n\n# bits")
    path.write_text(text.replace("\n3\n", "\n\n3\n") + "\n\n")
    assert load(path).codes.tolist() == SINE


def test_truncated_case_fails():
    with pytest.raises(RecordError, match=r"60 codes for samples = 102 \(truncated"):
        load(CASES / "record_truncated.txt")


def test_garbled_case_fails_on_its_line():
    with pytest.raises(RecordError, match=r"record_garbled.txt:41: .* not an integer code"):
        load(CASES / "record_garbled.txt")


@pytest.mark.parametrize("text, message", [
    ("", r"line 1 is not '# sar10 record'"),
    (record_text(SINE).replace("# sar10 record", "# sar12 record"), r"line 1 is not"),
    (record_text(SINE, bits=None), r"header lacks bits"),
    (record_text(SINE, samples=None, fs_hz=None), r"header lacks samples, fs_hz"),
    (record_text(SINE, cycles=None), r"sine record lacks cycles"),
    (record_text(SINE, kind="square"), r":2: unknown kind 'square'"),
    (record_text(SINE, bits="ten"), r":3: bits = 'ten' is not an integer"),
    (record_text(SINE, fs_hz="fast"), r"fs_hz = 'fast' is not a number"),
    (record_text(SINE, fs_hz=0), r"fs_hz = 0 is not positive"),
    (record_text(SINE, cycles=8), r"cycles = 8 and samples = 64 share the factor 8: .* not coherent"),
    (record_text(SINE, cycles=33), r"cycles = 33 lies outside 1 .. samples/2"),
    (record_text(SINE, samples=65), r"64 codes for samples = 65 \(truncated"),
    (record_text(SINE, samples=62), r":69: code 63 is beyond samples = 62 \(extra codes\)"),
    (record_text(SINE[:10] + [16] + SINE[11:]), r":17: code 16 lies outside 0 .. 15"),
    (record_text(SINE[:10] + [-1] + SINE[11:]), r":17: code -1 lies outside 0 .. 15"),
    (record_text(SINE).replace("\n3\n", "\n3.0\n", 1), r"'3.0' is not an integer code \(garbled"),
    (record_text(SINE).replace("\n3\n", "\n3 4\n", 1), r"'3 4' is not an integer code"),
    (record_text(SINE).replace("\n3\n", "\n1_3\n", 1), r"'1_3' is not an integer code"),
    (record_text(SINE).replace("\n3\n", "\n# cycles = 9\n3\n", 1), r"a header line among the codes"),
    (record_text(SINE).replace("# bits = 4", "# bits = 4\n# bits = 5"), r"bits is given twice"),
    (record_text(list(range(16)), kind="ramp"), r"cycles belongs to a sine record"),
])
def test_bad_record_fails_naming_the_problem(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        load(path)


def test_missing_and_binary_files_fail(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        load(tmp_path / "absent.txt")
    path = tmp_path / "binary.txt"
    path.write_bytes(b"# sar10 record\n\xff\xfe\x00")
    with pytest.raises(RecordError, match="not text"):
        load(path)


def test_record_error_is_a_value_error():
    assert issubclass(RecordError, ValueError)
