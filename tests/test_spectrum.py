import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.record import write
from measure.spectrum import harmonic_bin, measure

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
BITS = 10
SAMPLES = 16384
NYQUIST = SAMPLES // 2 - 1  # near-Nyquist coherent input: 8191 cycles, odd, coprime with 16384
AMPLITUDE = 512 * 10 ** (-1 / 20)  # -1 dBFS, LSB


def converted(cycles=NYQUIST, amplitude=AMPLITUDE, sigma=0.0, tones=(), seed=1):
    """Codes of an ideal 10-bit quantiser (transition k at k LSB) fed a coherent sine plus
    Gaussian noise of rms sigma and tones (bin, amplitude in dBc), each tone a sine of whole cycles."""
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    x = 512 + amplitude * np.sin(cycles * phase + 0.3)
    for where, dbc in tones:
        x += amplitude * 10 ** (dbc / 20) * np.sin(where * phase + 1.1)
    x += np.random.default_rng(seed).normal(0.0, sigma, SAMPLES)
    return np.clip(np.floor(x), 0, 2**BITS - 1).astype(int)


def theory_sndr(sigma, amplitude=AMPLITUDE):
    return 10 * math.log10(amplitude**2 / 2 / (1 / 12 + sigma**2))


@pytest.mark.parametrize("sigma", [0.2, 0.5, 1.0, 3.0])
def test_sndr_of_quantiser_and_known_noise(sigma):
    result = measure(converted(sigma=sigma, seed=7), BITS, NYQUIST)
    assert result.sndr_db == pytest.approx(theory_sndr(sigma), abs=0.3)
    assert result.enob == pytest.approx((theory_sndr(sigma) - 1.76) / 6.02, abs=0.05)
    assert result.nad_lsb_rms == pytest.approx(math.sqrt(1 / 12 + sigma**2), rel=0.04)
    assert result.signal_dbfs == pytest.approx(-1.0, abs=0.02)
    assert result.nad_dbfs == pytest.approx(result.signal_dbfs - result.sndr_db, abs=1e-9)


@pytest.mark.parametrize("cycles", [NYQUIST, 1001, 3])
def test_sndr_of_the_bare_quantiser(cycles):
    # every sample meets a different input phase: the quantisation error is near q^2/12
    result = measure(converted(cycles=cycles), BITS, cycles)
    assert result.sndr_db == pytest.approx(theory_sndr(0.0), abs=0.3)


@pytest.mark.parametrize("dbfs", [-1.0, -6.0, -20.0])
def test_signal_level_in_dbfs(dbfs):
    amplitude = 512 * 10 ** (dbfs / 20)
    result = measure(converted(amplitude=amplitude, sigma=0.5), BITS, NYQUIST)
    assert result.signal_dbfs == pytest.approx(dbfs, abs=0.02)
    assert result.sndr_db == pytest.approx(theory_sndr(0.5, amplitude), abs=0.3)


@pytest.mark.parametrize("cycles", [NYQUIST, 1001])
def test_sfdr_of_a_known_third_harmonic(cycles):
    third = harmonic_bin(3, cycles, SAMPLES)
    result = measure(converted(cycles=cycles, sigma=0.5, tones=[(third, -60.0)]), BITS, cycles)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.5)
    assert result.thd_db == pytest.approx(-60.0, abs=0.5)
    assert (result.spur_bin, result.spur_harmonic) == (third, 3)
    # the harmonic adds its power to the noise: 1/12 + 0.25 + A^2/2 * 1e-6
    nad = 1 / 12 + 0.25 + AMPLITUDE**2 / 2 * 1e-6
    assert result.sndr_db == pytest.approx(10 * math.log10(AMPLITUDE**2 / 2 / nad), abs=0.3)


@pytest.mark.parametrize("cycles", [NYQUIST, 1001])
@pytest.mark.parametrize("second, third", [(-60.0, -66.0), (-66.0, -60.0)])
def test_largest_spur_in_either_order(cycles, second, third):
    bins = harmonic_bin(2, cycles, SAMPLES), harmonic_bin(3, cycles, SAMPLES)
    codes = converted(cycles=cycles, sigma=0.5, tones=[(bins[0], second), (bins[1], third)])
    result = measure(codes, BITS, cycles)
    order = 2 if second > third else 3
    assert result.sfdr_db == pytest.approx(60.0, abs=0.5)
    assert (result.spur_bin, result.spur_harmonic) == (bins[order - 2], order)
    assert result.thd_db == pytest.approx(10 * math.log10(1e-6 + 10**-6.6), abs=0.5)


@pytest.mark.parametrize("tone, third, spur", [
    ((500, -58.0), -64.0, 500), ((500, -64.0), -58.0, "third"),
    ((8000, -58.0), -64.0, 8000), ((8000, -64.0), -58.0, "third"),
])
def test_spur_of_no_harmonic(tone, third, spur):
    cycles = 1001
    third_bin = harmonic_bin(3, cycles, SAMPLES)
    result = measure(converted(cycles=cycles, sigma=0.5, tones=[tone, (third_bin, third)]), BITS, cycles)
    assert result.sfdr_db == pytest.approx(58.0, abs=0.5)
    assert result.spur_bin == (third_bin if spur == "third" else spur)
    assert result.spur_harmonic == (3 if spur == "third" else 0)


@pytest.mark.parametrize("cycles", [NYQUIST, 1001, 3001, 5])
@pytest.mark.parametrize("order", [2, 3, 4, 5])
def test_harmonic_bins_fold_where_the_fft_puts_them(cycles, order):
    tone = np.sin(2 * np.pi * order * cycles * np.arange(SAMPLES) / SAMPLES + 0.2)
    assert harmonic_bin(order, cycles, SAMPLES) == int(np.argmax(np.abs(np.fft.rfft(tone))))


def test_wrong_cycles_and_non_coherent_records_fail():
    codes = converted(sigma=0.5)
    with pytest.raises(ValueError, match="larger than the signal bin"):
        measure(codes, BITS, NYQUIST - 2)
    with pytest.raises(ValueError, match="not coherent"):
        measure(codes, BITS, 4096)
    with pytest.raises(ValueError, match="not coherent"):
        measure(codes, BITS, SAMPLES // 2 + 1)
    with pytest.raises(ValueError, match="even count"):
        measure(codes[:-1], BITS, NYQUIST)
    with pytest.raises(ValueError, match="outside 0 .. 255"):
        measure(codes, 8, NYQUIST)
    with pytest.raises(ValueError, match="integers"):
        measure(codes.astype(float), BITS, NYQUIST)


def run(path):
    done = subprocess.run([sys.executable, "-m", "measure.spectrum", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


def test_command_prints_the_figures(tmp_path):
    path = tmp_path / "sine.txt"
    write(path, "sine", BITS, 1e5, converted(sigma=0.5, seed=3), cycles=NYQUIST, amplitude_dbfs=-1)
    code, figures, _ = run(path)
    assert code == 0
    assert set(figures) == {"sndr_db", "sfdr_db", "thd_db", "enob", "signal_dbfs", "nad_dbfs", "nad_lsb_rms",
                            "spur_bin", "spur_harmonic", "fin_hz"}
    assert figures["sndr_db"] == pytest.approx(theory_sndr(0.5), abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(-1.0, abs=0.02)
    assert figures["fin_hz"] == pytest.approx(NYQUIST / SAMPLES * 1e5, abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("record_truncated.txt", "truncated"),
    ("record_garbled.txt", "garbled"),
    ("record_ramp4.txt", "not a sine"),
])
def test_command_fails_on_a_bad_record(name, message):
    code, figures, error = run(CASES / name)
    assert code != 0 and not figures
    assert message in error
