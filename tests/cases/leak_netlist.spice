* A converter top with one kit cell on the always-on supply, one behind a
* header inside a block, and one block that passes the always-on supply down.
.subckt top vdd vss a y
Xon   a vss vss vdd vdd y1 sky130_fd_sc_hd__inv_1
Xblk  a y2 vdd_sw vss blk
Xpass a y3 vdd vss blk
XMh   vdd_sw vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends top
.subckt blk a y vdd vss
Xf1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
Xf2 a vss vss vdd vdd y sky130_fd_sc_hd__dfxtp_1
.ends blk
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK VGND VNB VPB VPWR Q
.ends
