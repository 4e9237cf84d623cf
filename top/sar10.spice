* ------------------------------------------------------------------------------
* sar10.spice  10-bit C-2C SAR converter, leaf blocks wired
* ------------------------------------------------------------------------------
.subckt sar10 vdd vss vin vref ibias clk pd en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc

* The comparator is the first kit device of a converter deck: ngspice draws
* the mismatch device by device in netlist order, so at a given seed it then
* carries the same sample as in the comp_offset bench.
* The comparator sees topr on its positive input, so q = 1 keeps a trial bit.
Xcmp  topr top clk cen q vdd_sw vss sar10_comp

* power and bias
Xpwr  vdd vdd_sw pd sleep rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc vss sar10_pwr
Xbias ibias nb sleep vdd vss sar10_bias
Xref  vref vrp vrp vcm nb sleep vdd_sw vss sar10_refbuf

* sampler and ladder
Xsmp  vin vdac vcm trk hold zero top topr vdd_sw vss sar10_smp
Xdac  b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst vrp vdac vdd_sw vss sar10_dac

* conversion control
Xctl  clk rst_n en q b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 trk hold zero rst cen
+     d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc vdd_sw vss sar10_ctrl

.ends sar10
