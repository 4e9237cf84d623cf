# Terminal-pair stress of the analog blocks, ff_hot

Written by runs/run_stress.py ff_hot on 2026-12-26; do not edit. Commit 8aef1ee, with uncommitted changes to benches/active_power.sp, benches/comp_delay.sp, benches/comp_offset.sp, benches/convert.sp, benches/ladder_step.sp, benches/logic_bench.sv, benches/pd_current.sp, benches/pins.sp, benches/wake.sp, cells/sar10_smp.spice, doc/datasheet.in.md, doc/datasheet.py, doc/failures.md, measure/convert.py, measure/wake.py, model/bench.py, model/frontend.py, rtl/sar10_ctrl.sv, runs/run_convert_sample.py, signoff/sar10.toml.

Whole converter at transistor level, control event-driven (build/sar10_evt.spice, its
output ports driven by kit cells), ladder (sar10_dac) and comparator (sar10_comp) from their
extracted layouts (capacitance only), the other blocks schematic: benches/smp_stress.sp,
pd released at 0.5 us with en high, vin 0 V for the wake's frame and 1.0 V for the next, 25 us,
vdd 1.98 V. The sampler's figure is the smp_stress row's run through signoff; the other blocks
come from the same deck run by ngspice with their nodes saved instead. Each figure is the
largest |v| over the raw time points of gate-source, gate-drain, gate-bulk and drain-source of
any kit MOS device of the block (measure/stress.py), against the highest supply, 1.98 V.

| Block | Instance | Worst (V) | Device | Pair | Nodes | At (us) | Devices over 1.98 V |
|---|---|---|---|---|---|---|---|
| sar10_smp | xdut.xsmp | 1.9790 | xmb4h | gate-drain | v(xdut.xsmp.holdg) - v(xdut.xsmp.bb) | 0.5311 | 0 of 22 |
| sar10_dac | xdut.xdac | 2.2836 | x157 | gate-drain | v(xdut.xdac.dn5) - v(xdut.xdac.plate5) | 23.7534 | 323 of 352 |
| sar10_comp | xdut.xcmp | 2.0993 | x134 | drain-source | v(xdut.xcmp.sb1) - v(xdut.xcmp.qb) | 12.9212 | 39 of 160 |
| sar10_pwr | xdut.xpwr | 2.0713 | xmke | gate-drain | v(xdut.sleep) - v(eoc) | 14.5843 | 37 of 46 |
| sar10_refbuf | xdut.xref | 1.9958 | xpinn | gate-source | v(xdut.sleep) - v(0) | 0.5010 | 4 of 27 |
| sar10_bias | xdut.xbias | 2.0056 | xinvp | gate-source | v(xdut.sleep) - v(vdd) | 23.7525 | 4 of 5 |

sar10_smp, the five devices with the largest pair:

```
device xmi1p: vgs 1.9790 V, vgd 1.9790 V, vgb 1.9790 V, vds 1.9775 V
device xmi1n: vgs 1.9787 V, vgd 1.9790 V, vgb 1.9787 V, vds 1.9790 V
device xmi2n: vgs 1.9790 V, vgd 1.9789 V, vgb 1.9790 V, vds 1.9768 V
device xmb4: vgs 1.9790 V, vgd 1.9790 V, vgb 1.9790 V, vds 1.0005 V
device xmb4h: vgs 1.9790 V, vgd 1.9790 V, vgb 1.9790 V, vds 1.0005 V
```

sar10_dac, the five devices with the largest pair:

```
device x157: vgs 2.0508 V, vgd 2.2836 V, vgb 2.0508 V, vds 1.0323 V
device x26: vgs 1.5200 V, vgd 2.2800 V, vgb 1.5200 V, vds 1.3973 V
device x43: vgs 2.2800 V, vgd 1.5200 V, vgb 1.5200 V, vds 1.3973 V
device x241: vgs 2.2800 V, vgd 1.5200 V, vgb 1.5200 V, vds 1.3973 V
device x297: vgs 1.5200 V, vgd 2.2800 V, vgb 1.5200 V, vds 1.3973 V
```

sar10_comp, the five devices with the largest pair:

```
device x134: vgs 2.0307 V, vgd 2.0330 V, vgb 2.0369 V, vds 2.0993 V
device x58: vgs 2.0076 V, vgd 2.0099 V, vgb 2.0354 V, vds 2.0850 V
device x144: vgs 1.9859 V, vgd 2.0313 V, vgb 2.0007 V, vds 2.0473 V
device x40: vgs 2.0465 V, vgd 2.0353 V, vgb 2.0465 V, vds 2.0328 V
device x127: vgs 2.0111 V, vgd 2.0108 V, vgb 2.0108 V, vds 2.0369 V
```

sar10_pwr, the five devices with the largest pair:

```
device xmke: vgs 1.9958 V, vgd 2.0713 V, vgb 1.9958 V, vds 2.0711 V
device xmk2: vgs 1.9958 V, vgd 2.0440 V, vgb 1.9958 V, vds 2.0400 V
device xmk1: vgs 1.9958 V, vgd 2.0440 V, vgb 1.9958 V, vds 2.0400 V
device xmpd2p: vgs 1.9985 V, vgd 2.0049 V, vgb 1.9985 V, vds 2.0056 V
device xmh0: vgs 2.0056 V, vgd 1.9790 V, vgb 2.0056 V, vds 1.9584 V
```

sar10_refbuf, the five devices with the largest pair:

```
device xpinp: vgs 1.9790 V, vgd 1.9958 V, vgb 1.9790 V, vds 0.3357 V
device xpinn: vgs 1.9958 V, vgd 1.9958 V, vgb 1.9958 V, vds 1.9790 V
device xpout: vgs 1.9958 V, vgd 1.9958 V, vgb 1.9958 V, vds 1.1112 V
device xpvcm: vgs 1.9958 V, vgd 1.9958 V, vgb 1.9958 V, vds 0.6012 V
device xrp: vgs 0.9544 V, vgd 1.8887 V, vgb 0.9544 V, vds 1.9550 V
```

sar10_bias, the five devices with the largest pair:

```
device xinvp: vgs 2.0056 V, vgd 2.0055 V, vgb 2.0056 V, vds 1.9938 V
device xinvn: vgs 1.9958 V, vgd 2.0055 V, vgb 1.9958 V, vds 1.9816 V
device xclamp: vgs 1.9958 V, vgd 1.9957 V, vgb 1.9958 V, vds 0.5794 V
device xsw: vgs 1.8806 V, vgd 1.8769 V, vgb 1.9816 V, vds 1.8671 V
device xdio: vgs 0.5794 V, vgd 0.0000 V, vgb 0.5794 V, vds 0.5794 V
```
