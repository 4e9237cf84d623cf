# ------------------------------------------------------------------------------
# noise.py  the comparator's and the sampler's noise from .noise (estimates)
# ------------------------------------------------------------------------------
"""Noise of the clocked blocks, estimated from .noise at an operating point.

ngspice has no periodic noise analysis and its devices are silent in
transient, so both figures are estimates.

Comparator: the preamp integrates its input pairs' currents on dna, dnb (NMOS
pair) and dpa, dpb (PMOS pair) until the latch fires. At the operating point of
the start of an evaluation (clk low, cen high, inputs at vcm), bench sources
hold those four nodes where an evaluation starts (dn at 0.8 vdd, dp at
0.2 vdd), and their currents, summed with the signs in which both pairs act on
the latch, are the preamp's output; .noise refers it to the input. An
integration over a window T passes the input noise density S(f) with weight
sinc^2(f T), so the sampled noise is sigma^2 = integral of S(f) sinc^2(f T) df,
1 kHz to 20 GHz. T is the time from clk falling to dna at vdd/2 with both
inputs at vcm, from a transient of a second, free comparator in the same deck.

Sampler: while it tracks (trk high, zero high), the noise across the hold
capacitor, v(bh) - v(top), and at the comparator, v(topr) - v(top), integrated
over all frequencies, is what the switches leave frozen when they open. The
first is referred to the input as it is; the second through the front end's
gain p1. The two are added as if independent.
"""
import numpy as np

WINDOW_LOW = 1e3
WINDOW_HIGH = 20e9


def comparator(corner, ngspice):
    vdd = corner.vdd
    vcm = 0.5
    body = f"""\
* held comparator: the integrating nodes held, their currents the output
xdut inp inn 0 vddc q vddc 0 sar10_comp
* free comparator: its integration time
xfree inpf innf clkf vddc qf vddc 0 sar10_comp
vddc vddc 0 {vdd}
vin  inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
vinf inpf 0 {vcm}
vinnf innf 0 {vcm}
vclkf clkf 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vna xdut.dna na 0
vnb xdut.dnb nb 0
vpa xdut.dpa pa 0
vpb xdut.dpb pb 0
vmna na 0 {0.8 * vdd}
vmnb nb 0 {0.8 * vdd}
vmpa pa 0 {0.2 * vdd}
vmpb pb 0 {0.2 * vdd}
* both pairs' differential currents into one noiseless 1 Ohm
fna 0 out vna 1
fnb out 0 vnb 1
fpa 0 out vpa 1
fpb out 0 vpb 1
rout out 0 1 noisy=0
.control
tran 20p 60n
meas tran t_dna when v(xfree.dna)={vdd / 2} fall=1
let window_ns = (t_dna - 20.5e-9) * 1e9
print window_ns
noise v(out) vin dec 20 {WINDOW_LOW:g} {WINDOW_HIGH:g}
setplot noise1
set wr_singlescale
wrdata comp_noise.dat inoise_spectrum
.endc
.end"""
    figures = ngspice(corner, "comp_noise", corner.deck("model: comparator input-referred noise while it integrates", body))
    window = figures.get("window_ns")
    if window is None or not window > 0:
        raise ValueError(f"comp_noise: no positive integration window ({window})")
    window *= 1e-9
    freq, density = np.loadtxt(corner.folder / "comp_noise.dat", unpack=True)
    if len(freq) < 100 or not np.all(np.isfinite(density)):
        raise ValueError("comp_noise: the noise spectrum is short or not finite")
    rms = float(np.sqrt(np.trapezoid(density ** 2 * np.sinc(freq * window) ** 2, freq)))
    return {"rms_v": rms, "window_s": window}


def sampler(corner, ngspice, vcm, p1):
    vdd = corner.vdd
    body = f"""\
* tracking: trk and zero high, hold low
xdut vin vdac vcm trk 0 vdd top topr vdd 0 sar10_smp
vdd  vdd 0 {vdd}
vtrk trk 0 {vdd}
vin  vin 0 dc 0.5 ac 1
vdac vdac 0 0
vcm  vcm 0 {vcm}
.control
noise v(xdut.bh,top) vin dec 20 1 100G
setplot noise2
let across_hold = onoise_total
print across_hold
setplot
noise v(topr,top) vin dec 20 1 100G
setplot noise4
let at_comparator = onoise_total
print at_comparator
.endc
.end"""
    figures = ngspice(corner, "smp_noise", corner.deck("model: sampler noise while it tracks", body))
    try:
        hold, comparator_side = figures["across_hold"], figures["at_comparator"]
    except KeyError as missing:
        raise ValueError(f"smp_noise: no figure {missing.args[0]} printed") from None
    return {"rms_v": float(np.hypot(hold, comparator_side / abs(p1)))}
