sar10 pd_current: power-down with the clock running, vin at 0, 0.5 and 1.0 V
* ------------------------------------------------------------------------------
* pd_current.sp  sleep current of every pin from a transient
* ------------------------------------------------------------------------------
* pd is high from power-up, so the switched rail starts discharged. Each window
* is three clock periods long, so the clock pin's charge averages out.

* device under test: the control as kit cells at transistor level
.include ../top/sar10.spice
Xdut vdd 0 vin vref ibias clk pd en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc sar10
.include pins.sp

Vpd  pd   0 pwl(0 0 {tpow} {vdd})
Ven  en   0 pwl(0 0 {tpow} {vdd})
Vvin vins 0 pwl(0 0 4.5u 0 4.501u 0.5 8.6u 0.5 8.601u 1.0)

* only the pins' currents and the switched rail
.save v(xdut.vdd_sw) i(Vvdd) i(Viib) i(Viclk) i(Vivin) i(Vref) i(Vpd) i(Ven)

.tran 10n 12.6u 0 5n uic

* vin at 0 V
.meas tran vsw_0    avg v(xdut.vdd_sw)        from=1.6667u to=4.1667u
.meas tran ivdd_0   avg par('-1e9*i(Vvdd)')   from=1.6667u to=4.1667u
.meas tran ivin_0   avg par('1e9*i(Vivin)')   from=1.6667u to=4.1667u
.meas tran iclk_0   avg par('1e9*i(Viclk)')   from=1.6667u to=4.1667u
.meas tran iibias_0 avg par('1e9*i(Viib)')    from=1.6667u to=4.1667u
.meas tran ivref_0  avg par('-1e9*i(Vref)')   from=1.6667u to=4.1667u
.meas tran ipd_0    avg par('-1e9*i(Vpd)')    from=1.6667u to=4.1667u
.meas tran ien_0    avg par('-1e9*i(Ven)')    from=1.6667u to=4.1667u

* vin at 0.5 V
.meas tran vsw_1    avg v(xdut.vdd_sw)        from=5.8333u to=8.3333u
.meas tran ivdd_1   avg par('-1e9*i(Vvdd)')   from=5.8333u to=8.3333u
.meas tran ivin_1   avg par('1e9*i(Vivin)')   from=5.8333u to=8.3333u
.meas tran iclk_1   avg par('1e9*i(Viclk)')   from=5.8333u to=8.3333u
.meas tran iibias_1 avg par('1e9*i(Viib)')    from=5.8333u to=8.3333u
.meas tran ivref_1  avg par('-1e9*i(Vref)')   from=5.8333u to=8.3333u
.meas tran ipd_1    avg par('-1e9*i(Vpd)')    from=5.8333u to=8.3333u
.meas tran ien_1    avg par('-1e9*i(Ven)')    from=5.8333u to=8.3333u

* vin at 1.0 V
.meas tran vsw_2    avg v(xdut.vdd_sw)        from=10u     to=12.5u
.meas tran ivdd_2   avg par('-1e9*i(Vvdd)')   from=10u     to=12.5u
.meas tran ivin_2   avg par('1e9*i(Vivin)')   from=10u     to=12.5u
.meas tran iclk_2   avg par('1e9*i(Viclk)')   from=10u     to=12.5u
.meas tran iibias_2 avg par('1e9*i(Viib)')    from=10u     to=12.5u
.meas tran ivref_2  avg par('-1e9*i(Vref)')   from=10u     to=12.5u
.meas tran ipd_2    avg par('-1e9*i(Vpd)')    from=10u     to=12.5u
.meas tran ien_2    avg par('-1e9*i(Ven)')    from=10u     to=12.5u

* every pin's current, worst window
.meas tran itot_0 param='abs(ivdd_0)+abs(ivin_0)+abs(iclk_0)+abs(iibias_0)+abs(ivref_0)+abs(ipd_0)+abs(ien_0)'
.meas tran itot_1 param='abs(ivdd_1)+abs(ivin_1)+abs(iclk_1)+abs(iibias_1)+abs(ivref_1)+abs(ipd_1)+abs(ien_1)'
.meas tran itot_2 param='abs(ivdd_2)+abs(ivin_2)+abs(iclk_2)+abs(iibias_2)+abs(ivref_2)+abs(ipd_2)+abs(ien_2)'
.meas tran analog_na param='max(itot_0, max(itot_1, itot_2))'

.end
