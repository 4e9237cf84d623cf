# ------------------------------------------------------------------------------
# ladder.py  the ladder's bit weights from a block run of sar10_dac
# ------------------------------------------------------------------------------
"""Ladder run of the model: each bit's weight at vdac, the ladder alone.

sar10_dac (extracted where drawn) drives the sampler's load on vdac: Cc to the
summing node top, Ch from top to vss and the comparator's input; a bench switch
holds top at vcm while rst is high, as the sampler's zero does. The reference is
the bench's 1.0 V through 2 Ohm, and each bit comes from a bench source through
1 kOhm (a logic cell's output). Eleven segments, one code each: code 0, then
each bit alone. In a segment rst is high with every bit 0, falls, and 417 ns
later the code is applied; vdac is read 400 ns on, just before the bits return
to 0, as the converter's trial is read before its next clock edge.
"""

BITS = 10
RESET = 400e-9          # rst high, every bit 0 (the ladder_step bench's reset)
HOLD = 417e-9           # rst low before the code, as from the falling edge in S to C0
READ = 400e-9           # the code applied, then vdac read
SEGMENT = 20e-9 + RESET + HOLD + HOLD + 20e-9
CODES = [0] + [1 << bit for bit in range(BITS)]


def pwl(levels, vdd, start=0):
    """A PWL source from (time, 0 or 1) changes, 1 ns edges."""
    points = [f"0 {start * vdd:.4g}"]
    level = start
    for when, new in levels:
        if new != level:
            points.append(f"{when:.6e} {level * vdd:.4g} {when + 1e-9:.6e} {new * vdd:.4g}")
            level = new
    return " ".join(points)


def deck(corner, title="model: ladder weights"):
    vdd = corner.vdd
    rst = [(0.0, 1)]
    bits = {bit: [] for bit in range(BITS)}
    reads = []
    for number, code in enumerate(CODES):
        start = number * SEGMENT
        if number:
            rst.append((start + 20e-9, 1))
        released = start + 20e-9 + RESET
        rst.append((released, 0))
        applied = released + HOLD
        for bit in range(BITS):
            if (code >> bit) & 1:
                bits[bit] += [(applied, 1), (applied + HOLD, 0)]
        reads.append(applied + READ)
    lines = [
        "* supplies and reference",
        f"vdd   vdd 0 {vdd}",
        "vref  vsrc 0 {vref}",
        "rref  vsrc vrp 2",
        "* reset and bits from bench sources through 1 kOhm",
        f"vrst  rsts 0 pwl({pwl(rst[1:], vdd, start=1)})",
        "rrst  rsts rst 1k",
    ]
    for bit in range(BITS - 1, -1, -1):
        lines.append(f"vb{bit}  b{bit}s 0 pwl({pwl(bits[bit], vdd)})")
        lines.append(f"rb{bit}  b{bit}s b{bit} 1k")
    lines += [
        "* device under test",
        "xdac  b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst vrp vdac vdd 0 sar10_dac",
        "* sampler load: Cc (12 units) from vdac to top, Ch (9 units) from top to vss, comparator input",
        *[f"xcc{n} top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10" for n in range(12)],
        *[f"xch{n} top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10" for n in range(9)],
        "ccomp top 0 20f",
        "* top held at vcm while rst is high",
        "vcm   vcms 0 0.5",
        "srst  top vcms rst 0 swrst",
        ".model swrst sw vt={vdd/2} vh=0.1 ron=100 roff=1e13",
        "* the ladder_step bench's tolerance and step limit",
        ".option reltol=1e-4 klu",
        ".save v(vdac)",
        f".tran 2n {len(CODES) * SEGMENT:.6e} 0 20n",
    ]
    for code, when in zip(CODES, reads):
        lines.append(f".meas tran vdac_{code} find v(vdac) at={when:.6e}")
    lines.append(".end")
    return corner.deck(title, "\n".join(lines))


def run(corner, ngspice):
    """The ladder's weights at vdac, V per bit, least significant first."""
    figures = ngspice(corner, "ladder", deck(corner))
    try:
        zero = figures["vdac_0"]
        return [figures[f"vdac_{1 << bit}"] - zero for bit in range(BITS)]
    except KeyError as missing:
        raise ValueError(f"ladder: no figure {missing.args[0]} printed") from None
