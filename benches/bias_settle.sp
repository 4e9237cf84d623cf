bias_settle: sar10_bias wake from power-down into the reference buffer
* ------------------------------------------------------------------------------
* bias_settle.sp  nb and mirrored current settling after pd falls
* ------------------------------------------------------------------------------
* pd falls at twake with vdd and the ibias source up; the buffer's mirrors load
* nb. A bench replica of the diode (drain held at 0.9 V) reads the mirrored
* current. Settling times are from the 50 % point of pd to the last exit from
* a 1 % band around the value 3 us later.

.param twake = 2u
.options reltol=1e-5 vntol=1e-7 method=gear   $ gear: no trapezoidal ringing in the replica current

* supplies and reference
vdd     vdd    0  {vdd}
vref    vref   0  {vref}
vsrc    src    0  1.8                   $ ibias source supply

* power-down: always-on logic output through 1 kOhm, 1 ns edge
vpd     pds    0  pwl(0 {vdd}  {twake} {vdd}  {twake+1n} 0)
rpd     pds    pd   1k

* ibias source and pin
xri     src    ib    0  sky130_fd_pr__res_high_po w=0.35 l=591     $ ~590 kOhm: 2 uA into the diode at tt
xcpin   ib     0     sky130_fd_pr__cap_mim_m3_1 w=22 l=22          $ 1 pF: pad and route

* device under test and its load
xbias   ib     nb    pd    vdd   0  sar10_bias
xbuf    vref   vrp   vrp   vcm   nb   pd  vdd  0  sar10_refbuf

* mirrored current
vmir    dmir   0  0.9
xmir    dmir   nb    0  0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 0.5n {twake + 3u} 0 2n

.control
run
let half = v(vdd)[0] / 2
meas tran tpd when v(pd)=$&half fall=1
let tsleep = tpd - 10n
let tend   = tpd + 2.99u
meas tran isleep     find i(vsrc) at=$&tsleep
meas tran nb_final   find v(nb)   at=$&tend
meas tran imir_final find i(vmir) at=$&tend

* last exit from the 1 % band
let nb_err   = abs(v(nb) / nb_final - 1)
let imir_err = abs(i(vmir) / imir_final - 1)
meas tran t_nb   when nb_err=0.01   cross=last
meas tran t_imir when imir_err=0.01 cross=last

let ibias_sleep_na = abs(isleep) * 1e9
let imir_ua        = abs(imir_final) * 1e6
let nb_settle_ns   = (t_nb - tpd) * 1e9
let settle_ns      = (t_imir - tpd) * 1e9
print ibias_sleep_na imir_ua nb_settle_ns settle_ns
quit
.endc

.end
