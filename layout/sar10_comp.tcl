# ------------------------------------------------------------------------------
# sar10_comp.tcl  comparator layout from the kit's device generators
# ------------------------------------------------------------------------------
# Rows, top to bottom: integration capacitors; PMOS input pair (own well on vdd);
# NMOS input pair; xca/xcb; xmra/xmrb; NMOS singles; PMOS singles.
# Pairs: ABBA fingers, shorted end dummies; a-side nets left, b-side right.
# Wires: m1 stubs, m2 rails and tracks, m3 trunks, m4 to the capacitor plates.
# Units: um. Writes sar10_comp.gds in the current folder.

drc off
load sar10_comp -silent
snap internal

# ---- primitives --------------------------------------------------------------

proc g {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }

proc R {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
        [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

proc V1 {x y} {
    box [g [expr {$x - 0.13}]] [g [expr {$y - 0.13}]] [g [expr {$x + 0.13}]] [g [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc V2 {x y} {
    box [g [expr {$x - 0.14}]] [g [expr {$y - 0.14}]] [g [expr {$x + 0.14}]] [g [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc V3 {x y} {
    box [g [expr {$x - 0.16}]] [g [expr {$y - 0.16}]] [g [expr {$x + 0.16}]] [g [expr {$y + 0.16}]]
    sky130::via3_draw
}

# m1 to m3 at one point
proc V12 {x y} { V1 $x $y; V2 $x $y }

# one generator cell for each device shape, placed by its origin (device centre)
set cells {}
proc devcell {type w l nf topc botc} {
    global cells
    set name [string map {. p} "c_${type}_w${w}_l${l}_nf${nf}_${topc}${botc}"]
    if {[lsearch $cells $name] < 0} {
        lappend cells $name
        load $name -silent
        box 0 0 0 0
        sky130::sky130_fd_pr__${type}_01v8_draw [dict merge \
            [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $w l $l nf $nf guard 0 topc $topc botc $botc]]
        load sar10_comp -silent
    }
    return $name
}

proc put {cell x y} {
    box [g $x] [g $y] [g $x] [g $y]
    getcell $cell child 0 0
}

# gate contact pad above the diffusion edge, from the generator's drawing
proc padhi {type} { return [expr {$type eq "nfet" ? 0.39 : 0.435}] }
proc headhi {type} { return [expr {$type eq "nfet" ? 0.44 : 0.485}] }

# substrate or well tap strip with its m1 rail, x1..x2 at height y
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        box [g $x1] [g [expr {$y - 0.085}]] [g $x2] [g [expr {$y + 0.085}]]
        sky130::subconn_draw
    } else {
        R nsd [expr {$x1 - 0.12}] [expr {$y - 0.2}] [expr {$x2 + 0.12}] [expr {$y + 0.2}]
        R nsc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        R li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    }
    box [g $x1] [g [expr {$y - 0.085}]] [g $x2] [g [expr {$y + 0.085}]]
    sky130::mcon_draw
    R m1 [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x2 + 0.1}] [expr {$y + 0.25}]
}

# ---- matched pair row ----------------------------------------------------------
# Units of two fingers around their drain; pattern of A and B units, one
# shorted dummy finger at each end. Gates joined per unit by a poly bar on
# the gate side; m2 rails: source at y0, drains at y0 +- dy, gates outside.
# l = 0.15 um only (alternate gate contacts). Returns the rail heights.
proc pair {type wf l pattern s ga gb da db x0 y0 side} {
    set u [llength $pattern]
    set nf [expr {2 * $u + 2}]
    set p 0.48
    set hw [expr {$wf / 2.0}]
    set sg [expr {$side eq "top" ? 1 : -1}]
    put [devcell $type $wf $l $nf 1 1] $x0 $y0
    set xs0 [expr {$x0 - $nf * $p / 2.0}]
    set dy [expr {$wf >= 4 ? $wf / 4.0 : 0.52}]
    set ys $y0
    set yda [expr {$y0 + $dy}]
    set ydb [expr {$y0 - $dy}]
    set r1 [expr {$y0 + $sg * ($hw + [padhi $type] + 0.55)}]
    set r2 [expr {$r1 + $sg * 0.52}]
    set xl [expr {$xs0 - 0.3}]
    set xr [expr {$xs0 + $nf * $p + 0.3}]
    # gates: poly bar over both fingers of a unit, stub from the contact pad
    for {set k 0} {$k < $u} {incr k} {
        set fa [expr {2 * $k + 1}]
        set xa [expr {$xs0 + ($fa + 0.5) * $p}]
        set xb [expr {$xa + $p}]
        if {$sg > 0} {
            set xh $xa
            R poly [expr {$xa - 0.165}] [expr {$y0 + $hw + 0.1}] \
                   [expr {$xb + 0.075}] [expr {$y0 + $hw + [headhi $type]}]
        } else {
            set xh $xb
            R poly [expr {$xa - 0.075}] [expr {$y0 - $hw - 0.1}] \
                   [expr {$xb + 0.165}] [expr {$y0 - $hw - [headhi $type]}]
        }
        set yr [expr {[lindex $pattern $k] eq "A" ? $r1 : $r2}]
        R m1 [expr {$xh - 0.115}] [expr {$y0 + $sg * ($hw + [padhi $type] - 0.05)}] \
             [expr {$xh + 0.115}] $yr
        V1 $xh $yr
        # drain strip of the unit
        set xd [expr {$xs0 + ($fa + 1) * $p}]
        V1 $xd [expr {[lindex $pattern $k] eq "A" ? $yda : $ydb}]
    }
    # sources: odd strips
    for {set k 1} {$k < $nf} {incr k 2} {
        V1 [expr {$xs0 + $k * $p}] $ys
    }
    # dummies: end strip, dummy gate pad and first source strip in one m1 piece
    R m1 [expr {$xs0 - 0.115}] [expr {$y0 - $hw - [padhi $type]}] \
         [expr {$xs0 + $p + 0.115}] [expr {$y0 - $hw + 0.1}]
    set xe [expr {$xs0 + $nf * $p}]
    R m1 [expr {$xe - $p - 0.115}] [expr {$y0 + $hw - 0.1}] \
         [expr {$xe + 0.115}] [expr {$y0 + $hw + [padhi $type]}]
    # rails
    foreach yr [list $ys $yda $ydb $r1 $r2] {
        R m2 $xl [expr {$yr - 0.18}] $xr [expr {$yr + 0.18}]
    }
    # unused gate pads on the other side: m1 grown to the minimum area
    for {set f 1} {$f < $nf - 1} {incr f} {
        if {($f % 2 == 1) == ($sg < 0)} {
            set xf [expr {$xs0 + ($f + 0.5) * $p}]
            set yo [expr {$f % 2 == 1 ? 1 : -1}]
            R m1 [expr {$xf - 0.145}] [expr {$y0 + $yo * ($hw + [padhi $type] - 0.05)}] \
                 [expr {$xf + 0.145}] [expr {$y0 + $yo * ($hw + [padhi $type] + 0.1)}]
        }
    }
    return [dict create s $ys da $yda db $ydb ga $r1 gb $r2 xl $xl xr $xr]
}

# ---- row of single devices -----------------------------------------------------
# Each device: name type w l x netL netR netG; one finger, gate contact on top.
# Diffusions start at yb. Strips on the supply run down to its tap rail; the
# others end on their m2 track below; gates rise to their m2 track above.
# Returns the track heights: dict net -> y (below: "b:net", above: "t:net").
proc singles {devs yb supply below above ytop0} {
    set ys {}
    set i 0
    foreach grp $below {
        foreach n [split $grp |] { dict set ys b:$n [expr {$yb - 0.55 - 0.52 * $i}] }
        incr i
    }
    set yrail [expr {$yb - 0.55 - 0.52 * ($i - 1) - 0.7}]
    set i 0
    foreach n $above {
        dict set ys t:$n [expr {$ytop0 + 0.52 * $i}]
        incr i
    }
    dict set ys rail $yrail
    set span {}
    foreach d $devs {
        lassign $d name type w l x nl nr ng
        # one finger, top contact only: strips at +-h, drawing shifted down
        set h [expr {$l > 0.2 ? 0.295 : 0.22}]
        set sh [expr {$type eq "nfet" ? 0.155 : 0.18}]
        put [devcell $type $w $l 1 1 0] $x [expr {$yb + $w / 2.0 + $sh}]
        foreach {xs n} [list [expr {$x - $h}] $nl [expr {$x + $h}] $nr] {
            if {$n eq $supply} {
                R m1 [expr {$xs - 0.115}] [expr {$yb + 0.1}] [expr {$xs + 0.115}] $yrail
            } else {
                set yt [dict get $ys b:$n]
                R m1 [expr {$xs - 0.115}] [expr {$yb + 0.1}] [expr {$xs + 0.115}] $yt
                V1 $xs $yt
                dict lappend span b:$n $xs
            }
        }
        set yt [dict get $ys t:$ng]
        R m1 [expr {$x - 0.115}] [expr {$yb + $w + [padhi $type] - 0.05}] [expr {$x + 0.115}] $yt
        V1 $x $yt
        dict lappend span t:$ng $x
    }
    dict set ys span $span
    return $ys
}

# m2 track of a net over its terminals and trunks
proc track {y xs} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    R m2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
}

proc capcell {} {
    global cells
    set name c_mim_w10_l10
    if {[lsearch $cells $name] < 0} {
        lappend cells $name
        load $name -silent
        box 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
            [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 10 l 10}]
        load sar10_comp -silent
    }
    return $name
}

# ---- floorplan -----------------------------------------------------------------

# trunks (m3, x): a-side left, b-side right
array set tx {
    dpa -18  inp -10  dna -6  outp -3  sbn -2  sp -1  sn 0
    dpb  18  inn  10  dnb  6  outn  3  rbn  2
    cen -12  clk -13  cenb -14  q -15
    e    12  eb   13  qb   14
}
set xv 25.2
# the input pair's well trunk to vdd (m3), clear of the other trunks
set xw 8.0
array set tp {}

# m2 rail at y joined to the net's trunk
proc tie {net y x} {
    global tx tp
    set xt $tx($net)
    R m2 $x [expr {$y - 0.18}] $xt [expr {$y + 0.18}]
    V2 $xt $y
    lappend tp($net) $y
}

# m1 rail at y joined to both vss trunks
proc tievss {y} {
    global xv tp
    R m1 [expr {-$xv - 0.2}] [expr {$y - 0.25}] [expr {$xv + 0.2}] [expr {$y + 0.25}]
    V12 [expr {-$xv}] $y
    V12 $xv $y
    lappend tp(vss) $y
}

# vss m2 rail of a pair row
proc tievss2 {y} {
    global xv tp
    R m2 [expr {-$xv - 0.2}] [expr {$y - 0.18}] [expr {$xv + 0.2}] [expr {$y + 0.18}]
    V2 [expr {-$xv}] $y
    V2 $xv $y
    lappend tp(vss) $y
}

# integration capacitors: capm centred at x; top plate on m4 down to the
# net's trunk, bottom plates one m3 piece on vss
set yc 14.0
foreach {net x} {dpa -18 dna -6 dnb 6 dpb 18} {
    put [capcell] [expr {$x + 0.73}] $yc
    R m4 [expr {$x - 0.3}] [expr {$yc - 4.0}] [expr {$x + 0.3}] [expr {$yc - 7.22}]
    V3 $x [expr {$yc - 6.9}]
    lappend tp($net) [expr {$yc - 6.9}]
}
R m3 [expr {-$xv - 0.2}] [expr {$yc - 5.2}] [expr {$xv + 0.2}] [expr {$yc + 5.2}]
lappend tp(vss) $yc

# PMOS input pair, 32 units of 10 um, well on vdd (a trunk from the PMOS singles' rail)
set abba8 {A B B A A B B A A B B A A B B A A B B A A B B A A B B A A B B A}
set r [pair pfet 10 0.15 $abba8 sp inp inn dpa dpb 0 0 bottom]
tie sp    [dict get $r s]  0
tie dpa   [dict get $r da] [dict get $r xl]
tie dpb   [dict get $r db] [dict get $r xr]
tie inp   [dict get $r ga] [dict get $r xl]
tie inn   [dict get $r gb] [dict get $r xr]
R nwell -16.7 -5.6 16.7 7.1
tap n -15.5 15.5 6.5
V12 $xw 6.5

# NMOS input pair, 16 units of 4 um
set abba4 {A B B A A B B A A B B A A B B A}
set r [pair nfet 4 0.15 $abba4 sn inp inn dna dnb 0 -11 top]
tie sn    [dict get $r s]  0
tie dna   [dict get $r da] [dict get $r xl]
tie dnb   [dict get $r db] [dict get $r xr]
tie inp   [dict get $r ga] [dict get $r xl]
tie inn   [dict get $r gb] [dict get $r xr]

tap p -24.9 24.9 -14.1
tievss -14.1

# PMOS path into dna, dnb: xca (A, gate dpb) and xcb (B, gate dpa)
set r [pair nfet 4 0.15 {A B B A A B B A} vss dpb dpa dna dnb 0 -17 bottom]
tievss2 [dict get $r s]
tie dna   [dict get $r da] [dict get $r xl]
tie dnb   [dict get $r db] [dict get $r xr]
tie dpb   [dict get $r ga] [dict get $r xr]
tie dpa   [dict get $r gb] [dict get $r xl]

# latch hold-down: xmra (A) and xmrb (B)
set r [pair nfet 2 0.15 {A B B A} vss dna dnb outp outn 0 -22.5 bottom]
tievss2 [dict get $r s]
tie outp  [dict get $r da] [dict get $r xl]
tie outn  [dict get $r db] [dict get $r xr]
tie dna   [dict get $r ga] [dict get $r xl]
tie dnb   [dict get $r gb] [dict get $r xr]

tap p -24.9 24.9 -25.6
tievss -25.6

# tracks of a singles row, joined to the trunks
proc tracks {ys} {
    global tx tp
    dict for {key xs} [dict get $ys span] {
        set net [lindex [split $key :] 1]
        set y [dict get $ys $key]
        if {[info exists tx($net)]} {
            lappend xs $tx($net)
            V2 $tx($net) $y
            lappend tp($net) $y
        }
        track $y $xs
    }
}

# NMOS singles: mirror pairs about x = 0
set ndevs {
    {xcinvn nfet 0.5 0.15 -8.4 vss  cenb cen}
    {xenn1  nfet 1   0.15 -7.2 vss  e    clk}
    {xsqn2  nfet 1   0.15 -6.0 vss  sq1  qb}
    {xsqn1  nfet 1   0.15 -4.8 sq1  q    sbn}
    {xrpa   nfet 0.5 0.15 -3.6 vss  dpa  eb}
    {xbpn   nfet 0.5 0.15 -2.4 vss  sbn  outp}
    {xlna   nfet 1   0.15 -1.2 vss  outp outn}
    {xtn    nfet 2   0.15  0.0 sn   vss  e}
    {xlnb   nfet 1   0.15  1.2 outn vss  outp}
    {xbnn   nfet 0.5 0.15  2.4 rbn  vss  outn}
    {xrpb   nfet 0.5 0.15  3.6 dpb  vss  eb}
    {xsbn1  nfet 1   0.15  4.8 qb   sb1  rbn}
    {xsbn2  nfet 1   0.15  6.0 sb1  vss  q}
    {xenn2  nfet 1   0.15  7.2 e    vss  cenb}
    {xebn   nfet 1   0.15  8.4 eb   vss  e}
}
set yb -34.5
set ys [singles $ndevs $yb vss \
    {cenb e eb sn dpa|dpb sbn|rbn outp|outn sq1|sb1 q|qb} \
    {cen clk cenb e eb outp outn sbn qb rbn q} [expr {$yb + 2.94}]]
tracks $ys
set yr [dict get $ys rail]
tap p -24.9 24.9 $yr
tievss $yr

# PMOS singles: latch pair xlpa, xlpb at the centre
set pdevs {
    {xcinvp pfet 1 0.15 -9.0 vdd  cenb cen}
    {xenp1  pfet 2 0.15 -7.8 vdd  en1  clk}
    {xenp2  pfet 2 0.15 -6.6 en1  e    cenb}
    {xsqp2  pfet 1 0.15 -5.4 vdd  q    qb}
    {xsqp1  pfet 2 0.15 -4.2 q    vdd  sbn}
    {xrna   pfet 1 0.15 -3.0 vdd  dna  e}
    {xbpp   pfet 1 0.15 -1.8 vdd  sbn  outp}
    {xlpa   pfet 4 0.3  -0.6 outp sl   outn}
    {xlpb   pfet 4 0.3   0.6 sl   outn outp}
    {xbnp   pfet 1 0.15  1.8 rbn  vdd  outn}
    {xrnb   pfet 1 0.15  3.0 dnb  vdd  e}
    {xsbp1  pfet 2 0.15  4.2 vdd  qb   rbn}
    {xsbp2  pfet 1 0.15  5.4 qb   vdd  q}
    {xebp   pfet 2 0.15  6.6 eb   vdd  e}
    {xtp    pfet 4 0.15  7.8 sp   vdd  eb}
    {xtl    pfet 4 0.15  9.0 sl   vdd  eb}
}
set yb -50.5
set ys [singles $pdevs $yb vdd \
    {cenb en1 e eb sp sl dna|dnb outp|outn sbn|rbn q|qb} \
    {cen clk cenb qb sbn e outp outn rbn q eb} -45.7]
tracks $ys
set yr [dict get $ys rail]
tap n -9.9 9.9 $yr
R nwell -10.7 [expr {$yr - 0.6}] 10.7 [expr {$yb + 4.5}]
V12 $xw $yr
R m3 [expr {$xw - 0.2}] [expr {$yr - 0.2}] [expr {$xw + 0.2}] 6.7

# xrsp: sp to vss at rest, nfet 0.5/0.15 right of the PMOS singles' well; left
# strip to the row's sp track, right strip by m2 to the vss trunk, gate to eb's
# track above the row
set xk 12.6
put [devcell nfet 0.5 0.15 1 1 0] $xk [expr {$yb + 0.25 + 0.155}]
set ysp [dict get $ys b:sp]
set xks [expr {$xk - 0.22}]
R m1 [expr {$xks - 0.115}] [expr {$yb + 0.1}] [expr {$xks + 0.115}] $ysp
V1 $xks $ysp
R m2 [tcl::mathfunc::max {*}[dict get $ys span b:sp]] [expr {$ysp - 0.19}] [expr {$xks + 0.2}] [expr {$ysp + 0.19}]
set xkv [expr {$xk + 0.22}]
set ykv [dict get $ys b:cenb]
R m1 [expr {$xkv - 0.115}] [expr {$yb + 0.1}] [expr {$xkv + 0.115}] $ykv
V1 $xkv $ykv
R m2 [expr {$xkv - 0.2}] [expr {$ykv - 0.19}] [expr {$xv + 0.2}] [expr {$ykv + 0.19}]
V2 $xv $ykv
lappend tp(vss) $ykv
set yke [dict get $ys t:eb]
R m1 [expr {$xk - 0.115}] [expr {$yb + 0.5 + [padhi nfet] - 0.05}] [expr {$xk + 0.115}] $yke
V1 $xk $yke

# trunks
foreach net [array names tp] {
    set y1 [tcl::mathfunc::min {*}$tp($net)]
    set y2 [tcl::mathfunc::max {*}$tp($net)]
    if {$net eq "vss"} {
        foreach x [list [expr {-$xv}] $xv] {
            R m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] $y2
        }
    } else {
        set x $tx($net)
        R m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    }
}

# ports
proc lab {name layer x y} {
    box [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
}
lab inp  m3 $tx(inp)  -7.0
lab inn  m3 $tx(inn)  -7.0
# between two ties, clear of the vias
proc mid {net} {
    global tp
    set ys [lsort -real $tp($net)]
    return [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
}
lab clk  m3 $tx(clk)  [mid clk]
lab cen  m3 $tx(cen)  [mid cen]
lab q    m3 $tx(q)    [mid q]
lab vss  m3 [expr {-$xv}] 0
lab vdd  m1 9.95 [dict get $ys rail]

select top cell
gds write sar10_comp.gds
quit -noprompt
