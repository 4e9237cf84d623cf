* ------------------------------------------------------------------------------
* sar10_bias.spice  bench-current mirror diode with sleep cut-off
* ------------------------------------------------------------------------------
* Junction areas: ad = as = 0.29 um * w, pd = ps = 2 * (w + 0.29 um).

.subckt sar10_bias ibias nb pd vdd vss

* power-down inverter on the always-on supply
xinvp   pdb  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; L 0.5 um: sleep leakage at ff_hot
xinvn   pdb  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; no static path

* input switch and mirror diode
xsw     ibias pdb nb   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; 0.25 V overdrive at ss_cold: drop < 10 mV at 2 uA
xdio    nb   nb   vss  vss  sky130_fd_pr__nfet_01v8 w=4   l=1   ad=1.16  as=1.16  pd=8.58 ps=8.58   ; mirror unit: 0.5 uA/um, L of every mirror

* sleep clamp
xclamp  nb   pd   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; L 0.5 um: off-leakage << 2 uA at ff_hot

.ends sar10_bias
