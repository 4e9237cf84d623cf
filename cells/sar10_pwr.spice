* ------------------------------------------------------------------------------
* sar10_pwr.spice  power-down header, pd buffer, clamps, reset
* ------------------------------------------------------------------------------
.subckt sar10_pwr vdd vdd_sw pd sleep rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc vss

* always-on pd buffer
* Every PMOS on vdd has L = 0.5 um to keep its off-leakage low at ff_hot.
XMpd1p pdb   pd    vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58    ; 0.5 um: sleep leakage
XMpd1n pdb   pd    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMpd2p sleep pdb   vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58    ; drives the header gate in ~5 ns
XMpd2n sleep pdb   vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* header
* 20 fingers of 10/0.5 um: about 30 Ohm on at ss_cold, 0.14 nA off at ff_hot.
XMh0  vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh1  vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh2  vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh3  vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh4  vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh5  vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh6  vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh7  vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh8  vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh9  vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh10 vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh11 vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh12 vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh13 vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh14 vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh15 vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh16 vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh17 vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh18 vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMh19 vdd_sw sleep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* switched-rail decoupling
* NMOS gate capacitance, about 5 pF each (L = 20 um is the longest model bin);
* it holds the clock-edge droop of the logic and the drivers to a few mV.
XMc0 vss vdd_sw vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMc1 vss vdd_sw vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMc2 vss vdd_sw vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMc3 vss vdd_sw vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* logic reset
* A weak long PMOS charges the delay node once the rail is up, so rst_n
* rises about 0.2 us after vdd_sw and stays low while the rail ramps.
XMr1p up    sleep  vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=8   ad=0.122 as=0.122 pd=1.42 ps=1.42   ; weak: sets the delay
XMr1n up    sleep  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrc  vss   up     vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=4   ad=1.16  as=1.16  pd=8.58 ps=8.58   ; ~140 fF delay capacitance
XMr2p upb   up     vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr2n upb   up     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr3p rst_n upb    vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMr3n rst_n upb    vss    vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output clamps
* Hold the code and eoc low while the logic behind the header has no supply.
XMk9  d9  sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk8  d8  sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk7  d7  sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk6  d6  sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk5  d5  sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk4  d4  sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk3  d3  sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk2  d2  sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk1  d1  sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk0  d0  sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMke  eoc sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends sar10_pwr
