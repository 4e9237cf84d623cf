* ------------------------------------------------------------------------------
* stress_cells.spice  a small block for tests/test_stress.py: an inverter, a cap,
* one MOS a level down, and a switched rail above
* ------------------------------------------------------------------------------
.subckt blk in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w = 2 l = 0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; spaced parameters
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xlow mid in vss low
.ends blk

.subckt low a g vss
XM3 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends low

.subckt chip vdd vss in out
Xsw vdd vdd_sw vss chip_sw
Xb in out vdd_sw vss blk
.ends chip

.subckt chip_sw vdd vdd_sw vss
R1 vdd vdd_sw 10
.ends chip_sw
