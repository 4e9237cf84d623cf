sar10 active_power: converting back to back at 100 kS/s
* ------------------------------------------------------------------------------
* active_power.sp  power from every pin over two frames
* ------------------------------------------------------------------------------
* The window holds the second and third frames after the wake, exactly
* 24 clock periods from one sampling instant.

.include pins.sp

.param tpd = 0.5u
.param t1  = 14.1667u
.param t2  = 34.1667u

Vpd  pd   0 pwl(0 0 {tpow} {vdd} {tpd} {vdd} {tpd+1n} 0)
Ven  en   0 pwl(0 0 {tpow} {vdd})
Vvin vins 0 0.43

* only the pins' voltages and currents
.save v(vdd) v(ibias) v(clk) v(vin) v(vref) v(pd) v(en)
.save i(Vvdd) i(Viib) i(Viclk) i(Vivin) i(Vref) i(Vpd) i(Ven)

.tran 10n 35u 0 5n uic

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
