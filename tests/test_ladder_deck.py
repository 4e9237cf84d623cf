import re

import pytest

from model import ladder


class Corner:
    vdd = 1.8

    def deck(self, title, body):
        return body


def sources(text):
    """{source name: [(time, volts)]} of the deck's PWL sources."""
    found = {}
    for name, points in re.findall(r"^(v\w+)\s+\S+\s+0\s+pwl\((.*)\)$", text, re.MULTILINE):
        values = [float(v) for v in points.split()]
        found[name] = list(zip(values[::2], values[1::2]))
    return found


def level(points, when):
    """A PWL source's value at a time between its points."""
    before = [v for t, v in points if t <= when]
    return before[-1]


def test_each_segment_applies_one_code_and_reads_it():
    text = ladder.deck(Corner())
    pwl = sources(text)
    reads = [float(t) for t in re.findall(r"find v\(vdac\) at=(\S+)", text)]
    assert len(reads) == len(ladder.CODES)
    for code, when in zip(ladder.CODES, reads):
        bits = sum(1 << bit for bit in range(ladder.BITS) if level(pwl[f"vb{bit}"], when) > 0.9)
        assert bits == code
        assert level(pwl["vrst"], when) == 0.0
        # reset high with every bit low just before its release
        start = when - ladder.READ - ladder.HOLD - 10e-9
        assert level(pwl["vrst"], start) == pytest.approx(1.8)
        assert all(level(pwl[f"vb{bit}"], start) == 0.0 for bit in range(ladder.BITS))


def test_weights_are_read_against_code_zero():
    figures = {"vdac_0": 0.001, **{f"vdac_{1 << bit}": 0.001 + 0.0008 * 2 ** bit for bit in range(ladder.BITS)}}
    weights = ladder.run(Corner(), lambda corner, name, text: figures)
    assert weights == pytest.approx([0.0008 * 2 ** bit for bit in range(ladder.BITS)])


def test_a_missing_reading_fails():
    with pytest.raises(ValueError):
        ladder.run(Corner(), lambda corner, name, text: {"vdac_0": 0.0})
