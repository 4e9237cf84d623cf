sar10 active_power: converting back to back at 100 kS/s
* ------------------------------------------------------------------------------
* active_power.sp  power from every pin over one frame
* ------------------------------------------------------------------------------
* The window holds the second frame after the wake, exactly 12 clock
* periods from one sampling instant.

* device under test: the control as kit cells at transistor level
.include ../top/sar10.spice
Xdut vdd 0 vin vref ibias clk pd en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc sar10
.include pins.sp

.param tpd = 0.5u
.param t1  = 14.1667u
.param t2  = 24.1667u

Vpd  pd   0 pwl(0 0 {tpow} {vdd} {tpd} {vdd} {tpd+1n} 0)
Ven  en   0 pwl(0 0 {tpow} {vdd})
Vvin vins 0 0.43

* only the pins' voltages and currents
.save v(vdd) v(ibias) v(clk) v(vin) v(vref) v(pd) v(en)
.save i(Vvdd) i(Viib) i(Viclk) i(Vivin) i(Vref) i(Vpd) i(Ven)

.tran 10n 24.5u 0 20n uic

.meas tran p_vdd   avg par('-v(vdd)*i(Vvdd)')   from={t1} to={t2}
.meas tran p_ibias avg par('v(ibias)*i(Viib)')  from={t1} to={t2}
.meas tran p_clk   avg par('v(clk)*i(Viclk)')   from={t1} to={t2}
.meas tran p_vin   avg par('v(vin)*i(Vivin)')   from={t1} to={t2}
.meas tran p_vref  avg par('-v(vref)*i(Vref)')  from={t1} to={t2}
.meas tran p_pd    avg par('-v(pd)*i(Vpd)')     from={t1} to={t2}
.meas tran p_en    avg par('-v(en)*i(Ven)')     from={t1} to={t2}
.meas tran power_uw param='1e6*(p_vdd + p_ibias + p_clk + p_vin + p_vref + p_pd + p_en)'
.meas tran ivdd_ua  avg par('-1e6*i(Vvdd)')     from={t1} to={t2}

.end
