import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.linearity import MIN_HITS, measure

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
BITS = 10
TOP = 2**BITS - 1
# a dense overdriving ramp, 1000 samples an LSB, from 3 LSB under code 0's top to 3 LSB over the last transition
RAMP = np.linspace(-3.0, TOP + 3.0, (TOP + 6) * 1000)


def levels(*moves):
    """Transition levels of a 10-bit quantiser, transition k at k LSB, each (code, by) widening code by LSB."""
    found = np.arange(1.0, TOP + 1.0)  # found[i] is the transition from code i to i + 1
    for code, by in moves:
        found[code:] += by
    return found


def quantise(ramp, found):
    return np.searchsorted(found, ramp, side="right")


def expected(found):
    widths = np.diff(found)  # inner codes 1 .. TOP - 1
    dnl = widths / widths.mean() - 1
    return dnl, np.cumsum(dnl)


def test_known_dnl_and_inl_of_a_dense_ramp():
    found = levels((300, +0.5), (700, -0.3))
    result = measure(quantise(RAMP, found), BITS)
    dnl, inl = expected(found)
    assert result.codes.tolist() == list(range(1, TOP))
    assert result.dnl[300 - 1] == pytest.approx(0.5, abs=0.005)
    assert result.dnl[700 - 1] == pytest.approx(-0.3, abs=0.005)
    assert np.max(np.abs(np.delete(result.dnl, [299, 699]))) < 0.005
    assert result.dnl == pytest.approx(dnl, abs=0.003)
    # INL: a rise of 0.5 at code 300, a fall of 0.3 at 700, a slow slope of -0.2/1022 an LSB between, 0 at the end
    assert result.inl == pytest.approx(inl, abs=0.003)
    assert result.inl[300 - 1] - result.inl[299 - 1] == pytest.approx(0.5, abs=0.005)
    assert result.inl[700 - 1] - result.inl[699 - 1] == pytest.approx(-0.3, abs=0.005)
    assert result.inl[-1] == 0.0
    assert (result.dnl_max_lsb, result.dnl_max_code) == (pytest.approx(0.5, abs=0.005), 300)
    assert (result.inl_max_lsb, result.inl_max_code) == (pytest.approx(0.5 - 300 * 0.2 / 1022, abs=0.005), 300)
    assert result.missing_codes == 0
    assert result.hits_per_code == pytest.approx(1000 * (1 + 0.2 / 1022), rel=0.002)


def test_triangle_gives_the_ramp_figures():
    codes = quantise(RAMP, levels((300, +0.5), (700, -0.3)))
    ramp = measure(codes, BITS)
    triangle = measure(np.concatenate([codes, codes[::-1]]), BITS)
    assert triangle.dnl == pytest.approx(ramp.dnl, abs=1e-9)
    assert triangle.inl == pytest.approx(ramp.inl, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.5, -0.6), (-0.6, 0.5), (0.6, -0.5), (-0.5, 0.6)])
def test_worst_dnl_in_either_order_and_sign(first, second):
    result = measure(quantise(RAMP, levels((300, first), (700, second))), BITS)
    worst, code = (first, 300) if abs(first) > abs(second) else (second, 700)
    assert result.dnl_max_lsb == pytest.approx(worst, abs=0.005)
    assert result.dnl_max_code == code


@pytest.mark.parametrize("first, second", [(0.4, -0.7), (-0.7, 0.4), (0.7, -0.4), (-0.4, 0.7)])
def test_worst_inl_in_either_order_and_sign(first, second):
    # two plateaus of INL: first over codes 200 .. 399, second over 600 .. 799
    found = levels((200, first), (400, -first), (600, second), (800, -second))
    result = measure(quantise(RAMP, found), BITS)
    worst, codes = (first, range(200, 400)) if abs(first) > abs(second) else (second, range(600, 800))
    assert result.inl_max_lsb == pytest.approx(worst, abs=0.005)
    assert result.inl_max_code in codes


def test_missing_code_is_dnl_minus_one():
    result = measure(quantise(RAMP, levels((500, -1.0), (510, +0.8))), BITS)
    assert result.missing_codes == 1
    assert result.dnl[500 - 1] == -1.0
    assert (result.dnl_max_lsb, result.dnl_max_code) == (-1.0, 500)


def test_hits_per_code_limit_is_exact():
    inner = np.repeat(np.arange(1, TOP), MIN_HITS)
    enough = np.concatenate([[0], inner, [TOP]])
    assert measure(enough, BITS).hits_per_code == MIN_HITS
    with pytest.raises(ValueError, match="too short"):
        measure(np.delete(enough, 1), BITS)


@pytest.mark.parametrize("start, stop, absent", [(1.2, TOP + 3.0, "code 0"), (-3.0, TOP - 0.2, f"code {TOP}")])
def test_ramp_short_of_an_end_fails(start, stop, absent):
    codes = quantise(np.linspace(start, stop, 1_100_000), levels())
    with pytest.raises(ValueError, match=f"never reaches {absent}:"):
        measure(codes, BITS)


@pytest.mark.parametrize("codes", [
    np.array([0, 1, 2, 3.0]),
    np.array([[0, 1], [2, 3]]),
    np.array([0, 1, 2, 16]),
    np.array([-1, 1, 2, 15]),
])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        measure(codes, 4)


def run(module, path):
    done = subprocess.run([sys.executable, "-m", module, str(path)], cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


def test_command_prints_the_figures_of_the_case():
    # record_ramp4: 6 hits a code, but code 5 has 9 (+0.5), code 9 has 2 (-2/3), code 12 has 7 (+1/6)
    code, figures, _ = run("measure.linearity", CASES / "record_ramp4.txt")
    assert code == 0
    assert figures["dnl_max_lsb"] == pytest.approx(-2 / 3, abs=1e-4)
    assert figures["dnl_max_code"] == 9
    assert figures["dnl_high_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert figures["inl_max_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert figures["inl_max_code"] == 5
    assert figures["inl_low_lsb"] == pytest.approx(-1 / 6, abs=1e-4)
    assert figures["missing_codes"] == 0
    assert figures["hits_per_code"] == 6


@pytest.mark.parametrize("name, message", [
    ("record_truncated.txt", "truncated"),
    ("record_garbled.txt", "garbled"),
    ("absent.txt", "missing"),
])
def test_command_fails_on_a_bad_record(name, message):
    code, figures, error = run("measure.linearity", CASES / name)
    assert code != 0 and not figures
    assert message in error


def test_command_refuses_a_sine(tmp_path):
    from measure.record import write
    path = tmp_path / "sine.txt"
    write(path, "sine", 4, 1e5, [8, 15, 8, 0] * 16, cycles=15)
    code, _, error = run("measure.linearity", path)
    assert code != 0 and "not a ramp" in error
