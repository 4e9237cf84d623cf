sar10 smp_track: sampled charge after a full-scale input step, against a long sampling phase
* ------------------------------------------------------------------------------
* smp_track.sp  sampler settling between frames at full-scale steps
* ------------------------------------------------------------------------------
* Five shortened frames (S, C0, C1, C2). Frames 2 and 3 follow a full-scale
* step of vin and the ladder's return from code 957 or 0; frames 4 and 5
* sample the same inputs with a sampling phase ten clock periods long. top - topr
* is read in C0 after bh is tied to vss, with the ladder at code 0.

.param tclk = 833.333n
.param t0   = 3.3333u
.param vhi  = 0.98
.param tr   = 1n

* supplies, reference and bias
Vvdd  vdd  0 {vdd}
Vref  vref 0 {vref}
Vibs  ibs  0 1.8
Xribs ibs  ibias 0 sky130_fd_pr__res_high_po w=0.35 l=591
Vpd   pd   0 0

* blocks around the sampler
Xbias ibias nb pd vdd 0 sar10_bias
Xref  vref vrp vrp vcm nb pd vdd 0 sar10_refbuf
Xdac  b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst vrp vdac vdd 0 sar10_dac
Xcmp  topr top clk cen q vdd 0 sar10_comp
Xdut  vin vdac vcm trk hold zero top topr vdd 0 sar10_smp

* input through its source impedance
Vvin  vins 0 pwl(0 0 {t0+1.5*tclk} 0 {t0+1.5*tclk+tr} {vhi}
+ {t0+5.5*tclk} {vhi} {t0+5.5*tclk+tr} 0 {t0+9.5*tclk} 0 {t0+9.5*tclk+tr} {vhi}
+ {t0+22.5*tclk} {vhi} {t0+22.5*tclk+tr} 0)
Rvin  vins vin 1k
Cvin  vin  0   1p

* clock; the comparator only loads top and topr
Vclk  clks 0 pulse(0 {vdd} {tclk/2} {tr} {tr} {tclk/2-tr} {tclk})
Rclk  clks clk 100
Vcen  cen  0 0

* frame controls through 1 kOhm, as from logic cells
Vtrk  trks 0 pwl(0 {vdd} {t0+tclk} {vdd} {t0+tclk+tr} 0
+ {t0+4*tclk} 0 {t0+4*tclk+tr} {vdd} {t0+5*tclk} {vdd} {t0+5*tclk+tr} 0
+ {t0+8*tclk} 0 {t0+8*tclk+tr} {vdd} {t0+9*tclk} {vdd} {t0+9*tclk+tr} 0
+ {t0+12*tclk} 0 {t0+12*tclk+tr} {vdd} {t0+22*tclk} {vdd} {t0+22*tclk+tr} 0
+ {t0+25*tclk} 0 {t0+25*tclk+tr} {vdd} {t0+35*tclk} {vdd} {t0+35*tclk+tr} 0)
Rtrk  trks trk 1k
Vhold holds 0 pwl(0 0 {t0+tclk} 0 {t0+tclk+tr} {vdd}
+ {t0+4*tclk} {vdd} {t0+4*tclk+tr} 0 {t0+5*tclk} 0 {t0+5*tclk+tr} {vdd}
+ {t0+8*tclk} {vdd} {t0+8*tclk+tr} 0 {t0+9*tclk} 0 {t0+9*tclk+tr} {vdd}
+ {t0+12*tclk} {vdd} {t0+12*tclk+tr} 0 {t0+22*tclk} 0 {t0+22*tclk+tr} {vdd}
+ {t0+25*tclk} {vdd} {t0+25*tclk+tr} 0 {t0+35*tclk} 0 {t0+35*tclk+tr} {vdd})
Rhold holds hold 1k
Vzero zeros 0 pwl(0 {vdd} {t0+0.5*tclk} {vdd} {t0+0.5*tclk+tr} 0
+ {t0+4*tclk} 0 {t0+4*tclk+tr} {vdd} {t0+4.5*tclk} {vdd} {t0+4.5*tclk+tr} 0
+ {t0+8*tclk} 0 {t0+8*tclk+tr} {vdd} {t0+8.5*tclk} {vdd} {t0+8.5*tclk+tr} 0
+ {t0+12*tclk} 0 {t0+12*tclk+tr} {vdd} {t0+21.5*tclk} {vdd} {t0+21.5*tclk+tr} 0
+ {t0+25*tclk} 0 {t0+25*tclk+tr} {vdd} {t0+34.5*tclk} {vdd} {t0+34.5*tclk+tr} 0)
Rzero zeros zero 1k
Rrst  zeros rst  1k

* ladder at code 957 in C1 and C2 of frames 2 and 4, else 0
Vhi   bhis 0 pwl(0 0 {t0+6*tclk} 0 {t0+6*tclk+tr} {vdd} {t0+8*tclk} {vdd} {t0+8*tclk+tr} 0
+ {t0+23*tclk} 0 {t0+23*tclk+tr} {vdd} {t0+25*tclk} {vdd} {t0+25*tclk+tr} 0)
Vlo   blos 0 0
Rb9   bhis b9 1k
Rb8   bhis b8 1k
Rb7   bhis b7 1k
Rb6   blos b6 1k
Rb5   bhis b5 1k
Rb4   bhis b4 1k
Rb3   bhis b3 1k
Rb2   bhis b2 1k
Rb1   blos b1 1k
Rb0   bhis b0 1k

.option reltol=1e-5
.tran 1n {t0+38*tclk} 0 5n

* sampled difference in C0, with the comparator in reset
.meas tran d_hi_step  find par('v(top)-v(topr)') at={t0+5.5*tclk-10n}
.meas tran d_lo_step  find par('v(top)-v(topr)') at={t0+9.5*tclk-10n}
.meas tran d_hi_long  find par('v(top)-v(topr)') at={t0+22.5*tclk-10n}
.meas tran d_lo_long  find par('v(top)-v(topr)') at={t0+35.5*tclk-10n}
.meas tran attenuation param='(d_lo_long-d_hi_long)/vhi'
.meas tran error_hi_lsb param='abs(d_hi_step-d_hi_long)/attenuation*1024'
.meas tran error_lo_lsb param='abs(d_lo_step-d_lo_long)/attenuation*1024'
.meas tran error_lsb param='max(error_hi_lsb, error_lo_lsb)'

.end
