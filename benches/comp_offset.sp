comp_offset: sar10_comp input-referred offset at three input common-mode levels
* ------------------------------------------------------------------------------
* comp_offset.sp  comparator input-referred offset by bisection
* ------------------------------------------------------------------------------
* Offset: the difference v(inp) - v(inn) above which q = 1.
* A run: inputs held at vc +- d/2; a first evaluation (5 to 25 ns) and a
* 417 ns reset as in the converter set the latch and the floating tails sp
* and sn; the second evaluation starts at 442 ns and q is read 60 ns later.
* Bisection over d in +-10 mV, 11 halvings: 9.8 uV bracket.
* Then d = offset +- 50 uV must give q = 1 and 0: search_errors counts misses.
* vc = 0.5 V first, then 0.35 and 0.65 V (vcm and vcm +- 0.15 V).
* At 0.35 and 0.65 V a halving more than 1.25 mV from the 0.5 V offset is not
* simulated but given its side's answer (q = 1 above, 0 below); the bracket is
* then the full bisection's, unless one of its ends came from such an answer:
* then the full bisection is run.
* offset_mv: worst |offset|; offset_cm_mv: largest change from vcm to vcm +- 0.15 V.
* A search that stays at +-10 mV reports 10 mV, over the row's limit.

* device under test, the first kit instance of the deck: ngspice draws the
* mismatch per device in netlist order after the seed, so a deck whose first
* kit instance is the same sar10_comp netlist gives it the same draws at a seed
xdut   inp inn clk cen q vddc 0  sar10_comp

* supplies: comparator alone on vddc, logic cells on vddl
vddc   vddc  0  {vdd}
vddl   vddl  0  {vdd}

* clock: pin through 100 Ohm, 1 ns edges, two evaluations
vclk   clkp  0  pwl(0 {vdd}  5n {vdd}  6n 0  25n 0  26n {vdd}  442n {vdd}  443n 0)
rclk   clkp  clk  100

* inputs: held sources, kit poly resistor, 3.5 pF of kit MIM each (17 units, near top and topr)
vsp    srcp  0  dc 0.5
vsn    srcn  0  dc 0.5
xrp    srcp  inp  0  sky130_fd_pr__res_high_po w=0.35 l=12      $ ~11 kOhm as comp_delay
xrn    srcn  inn  0  sky130_fd_pr__res_high_po w=0.35 l=12
xcp1   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp2   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp3   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp4   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp5   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp6   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp7   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp8   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp9   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp10  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp11  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp12  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp13  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp14  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp15  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp16  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp17  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn1   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn2   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn3   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn4   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn5   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn6   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn7   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn8   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn9   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn10  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn11  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn12  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn13  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn14  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn15  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn16  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn17  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cen from a logic cell, high
xcen   0 0 0 vddl vddl cen  sky130_fd_sc_hd__inv_1

* q loaded by a logic input
xload  q 0 0 vddl vddl qload  sky130_fd_sc_hd__inv_1

* tolerances far below the 10 uV bracket; trtol 1 holds the steps small
* through each decision, whose clock corners are breakpoints; the 5 ns step
* limit spans the rest (at 20 ns the step into the read evaluation moved a
* crossing by 2 uV)
.option reltol=1e-5 vntol=1e-8 trtol=1 klu

.control
save q vddc
set vcs = ( 0.5 0.35 0.65 )
set offs = ( )
set nerr = 0
foreach vc $vcs
* halvings simulated for d in [wlo, whi]: all at 0.5 V, then within 1.25 mV of its offset
  set wlo = -1
  set whi = 1
  if $vc ne 0.5
    let w = $offs[1] - 1.25e-3
    set wlo = "$&w"
    let w = $offs[1] + 1.25e-3
    set whi = "$&w"
  end
  repeat 2
    set lo = -10e-3
    set hi = 10e-3
    set loa = 0
    set hia = 0
    repeat 11
      let mid = ($lo + $hi) / 2
      set dmid = "$&mid"
      if mid gt $whi
        set hi = $dmid
        set hia = 1
      else
        if mid lt $wlo
          set lo = $dmid
          set loa = 1
        else
          let vp = $vc + mid / 2
          let vn = $vc - mid / 2
          alter vsp dc = $&vp
          alter vsn dc = $&vn
          tran 100p 502n 0 5n
          let qend = v(q)[length(v(q)) - 1]
          let vhalf = v(vddc)[length(v(q)) - 1] / 2
          if qend gt vhalf
            set hi = $dmid
            set hia = 0
          else
            set lo = $dmid
            set loa = 0
          end
          destroy all
        end
      end
    end
* an end of the bracket taken, not simulated: the full bisection
    if $loa + $hia eq 0
      break
    end
    set wlo = -1
    set whi = 1
  end
  let off = ($lo + $hi) / 2
  set off = "$&off"
  set offs = ( $offs $off )
* check: q = 1 at offset + 50 uV, q = 0 at offset - 50 uV
  foreach sg 1 -1
    let d = $off + $sg * 50e-6
    let vp = $vc + d / 2
    let vn = $vc - d / 2
    alter vsp dc = $&vp
    alter vsn dc = $&vn
    tran 100p 502n 0 5n
    let qend = v(q)[length(v(q)) - 1]
    let vhalf = v(vddc)[length(v(q)) - 1] / 2
    let qwant = $sg gt 0
    let qgot = qend gt vhalf
    if qgot ne qwant
      let ne = $nerr + 1
      set nerr = "$&ne"
    end
    destroy all
  end
end

* figures, in mV
let offset_vcm050_mv = $offs[1] * 1e3
let offset_vcm035_mv = $offs[2] * 1e3
let offset_vcm065_mv = $offs[3] * 1e3
let offset_mv = max(abs(offset_vcm035_mv), max(abs(offset_vcm050_mv), abs(offset_vcm065_mv)))
let offset_cm_mv = max(abs(offset_vcm035_mv - offset_vcm050_mv), abs(offset_vcm065_mv - offset_vcm050_mv))
let search_errors = $nerr
print offset_vcm035_mv offset_vcm050_mv offset_vcm065_mv
print offset_mv offset_cm_mv search_errors
quit
.endc

.end
