# ------------------------------------------------------------------------------
# sar10_dac.tcl  C-2C ladder, split shield, drivers and resets
# ------------------------------------------------------------------------------
# Magic script: run in build/gds with the sky130A rc file; writes sar10_dac.gds.
# Devices come from the kit's generators (sky130:: procs); wires are drawn here.
#
# Array: 20 x 10 cells of 27 x 26 um, ring of dummies. Column groups, left to
# right: stage 0 .. stage 9. A group holds the units whose top plate is node k:
# shunt k, bridge k (and the termination in stage 0). Bridge k has its bottom
# plates on node k+1; they form one metal-3 sheet, joined to group k+1 through
# the bottom-plate contacts on the group's right edge.
# Shield: metal 2 under every bridge cell; under node k's plates the share
# z_k / z_9 is on vdac and the rest on vss (whole cells for n5..n8, a patch
# for n1..n4); vss and vdac reach the pieces in metal 1 beneath them.
# Resets of n1..n8 under their own sheet; those of n0 and vdac above the
# array. Drivers in a strip below, plates up through the bottom ring row.

drc off
snap internal
# cells are made fresh here, never read from an old .mag
foreach f [glob -nocomplain sar10_dac*.mag] {file delete $f}

set PX 27.0                             ;# cell pitch, x
set PY 26.0                             ;# cell pitch, y
set NC 20
set NR 10

# unit geometry from the generator, unflipped, about the cell centre
set M3X 12.43                           ;# bottom plate half width
set M3Y 11.70                           ;# bottom plate half height
set TX0 -12.035                         ;# top plate metal 4
set TX1 10.575
set TY  11.305
set BX0 11.93                           ;# bottom plate contact column, metal 4
set BX1 12.41
set GAPX 13.69                          ;# metal-4 routes in the column gap, from a cell centre
set RISX 13.87                          ;# metal-3 risers: 1.34 um from both neighbours' MIM

# ---- drawing helpers ---------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one contact cut area with its two metals around it
proc cut {type x y {nx 0.0} {ny 0.0}} {
    switch $type {
        via1 {set c 0.13;  set lo m1; set hi m2; set e 0.03}
        via2 {set c 0.14;  set lo m2; set hi m3; set e 0.05}
        via3 {set c 0.16;  set lo m3; set hi m4; set e 0.05}
        mcon {set c 0.085; set lo li; set hi m1; set e 0.06}
    }
    set x1 [expr {$x - $c - $nx}]; set x2 [expr {$x + $c + $nx}]
    set y1 [expr {$y - $c - $ny}]; set y2 [expr {$y + $c + $ny}]
    rect $lo [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    rect $hi [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    rect $type $x1 $y1 $x2 $y2
}

# cut array over a region (all four sides kept inside it)
proc cuts {type x1 y1 x2 y2} {
    cut $type [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
        [expr {($x2 - $x1) / 2.0 - 0.2}] [expr {($y2 - $y1) / 2.0 - 0.2}]
}

# cut areas alone (Magic's contact layers carry their border)
proc v1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc v2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc v3 {x y} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

proc label_port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ---- device cells from the kit's generators ----------------------------------

load sar10_dac_unit
box 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 23 l 23}]

set MOSCELLS [dict create]
proc moscell {dev w nf l} {
    global MOSCELLS
    set name [string map {. p} "sar10_dac_${dev}_w${w}_n${nf}_l${l}"]
    if {![dict exists $MOSCELLS $name]} {
        load $name
        box 0 0 0 0
        set p [dict merge [sky130::sky130_fd_pr__${dev}_01v8_defaults] \
                   [list w $w l $l nf $nf guard 0]]
        sky130::sky130_fd_pr__${dev}_01v8_draw $p
        dict set MOSCELLS $name 1
    }
    return $name
}
# make every device cell before the top cell is edited
foreach a {2 3 4 6 8} {
    foreach w [list 0.5 1 2 [expr {$a}] [expr {0.5 * $a}] [expr {4 * $a}] [expr {12 * $a}]] {
        set nf [expr {int(ceil($w / 4.0))}]
        set wf [expr {$w / $nf}]
        if {$wf == int($wf)} {set wf [expr {int($wf)}]}
        moscell nfet $wf $nf 0.15
        moscell pfet $wf $nf 0.15
    }
}
moscell nfet 1 1 0.5

load sar10_dac
box 0 0 0 0

# ---- placement table ---------------------------------------------------------
# rows 1..8 of columns 1..18; ring of dummies d around. s: shunt, b: bridge,
# t: termination, f: fill (dummy inside). A trailing < flips the unit (its
# bottom-plate contact then faces left).

set COLS {
    1  {s0< s0< b0 b0 b0 b0 t t}
    2  {s1< s1< b1 b1 b1 b1 f f}
    3  {s2< s2< b2 b2 b2 b2 f f}
    4  {s3< s3< b3 b3 b3 b3 f f}
    5  {s4< s4< b4 b4 b4 b4 f f}
    6  {f< s5 b5 b5 b5 b5 b5 b5}
    7  {f< s5< b5 b5 b5 b5 b5 b5}
    8  {f< s6 b6 b6 b6 b6 b6 b6}
    9  {s6< s6< b6 b6 b6 b6 b6 b6}
    10 {f< s7 b7 b7 b7 b7 b7 b7}
    11 {f< s7< b7 b7 b7 b7 b7 b7}
    12 {f< s7 b7 b7 b7 b7 b7 b7}
    13 {f< s7< b7 b7 b7 b7 b7 b7}
    14 {f< s8 b8 b8 b8 b8 b8 b8}
    15 {f< s8< b8 b8 b8 b8 b8 b8}
    16 {s8 s8 b8 b8 b8 b8 b8 b8}
    17 {s8< s8< b8 b8 b8 b8 b8 b8}
    18 {s9 s9 s9 s9 s9 s9 s9 s9}
}
# group of each stage: its columns
set GROUP {0 {1} 1 {2} 2 {3} 3 {4} 4 {5} 5 {6 7} 6 {8 9} 7 {10 11 12 13} 8 {14 15 16 17} 9 {18}}

# the bottom ring row and the right ring column are flipped, like the fills of
# row 1: plate risers then pass with 1.34 um to every MIM
for {set c 0} {$c < $NC} {incr c} {
    for {set r 0} {$r < $NR} {incr r} {
        set KIND($c,$r) d
        set FLIP($c,$r) [expr {$r == 0 || $c == $NC - 1}]
    }
}
foreach {c list} $COLS {
    set r 1
    foreach k $list {
        set FLIP($c,$r) [string match *< $k]
        set KIND($c,$r) [string trimright $k <]
        incr r
    }
}

proc node {k} { if {$k == 9} {return vdac} ; return n$k }
# top-plate and bottom-plate nets of a cell
proc tnet {c r} {
    set k $::KIND($c,$r)
    switch -glob $k { s* - b* {return [node [string range $k 1 end]]} t {return n0} default {return vss} }
}
proc bnet {c r} {
    set k $::KIND($c,$r)
    switch -glob $k {
        s* {return p[string range $k 1 end]}
        b* {return [node [expr {[string range $k 1 end] + 1}]]}
        default {return vss}
    }
}
proc active {c r} { return [expr {[lsearch {d f} $::KIND($c,$r)] < 0}] }
proc cx {c} { return [expr {$c * $::PX}] }
proc cy {r} { return [expr {$r * $::PY}] }

# shield share on vdac: whole cells for n5..n8 (z_k / z_9 of each bridge)
set VDAC_CELLS {
    5,5
    6,5 7,5 6,6 7,6
    8,4 9,4 8,5 9,5 8,6 9,6
    11,3 11,4 11,5 11,6 11,7 11,8 12,3 12,4 12,5 12,6 12,7 12,8 10,5 10,6 13,5 13,6
}
# n1..n4: a vdac patch in one cell of four, area z_k / z_9 of the sheet
set SHEET_AREA [expr {2 * $M3X * (4 * 2 * $M3Y + 3 * ($PY - 2 * $M3Y))}]
set SHARE {1 1.0/64 2 1.0/32 3 1.0/16 4 1.0/8}
# trim: metal-3 to metal-2 capacitance moved from vss to vdac on each node (fF),
# so that the extracted ladder's bit weights are binary (runs/shield_trim.py on
# the extracted netlist); it cancels wiring that does not track: sheet edges to
# the fence and ring, top-plate fringe. n6 would take -2.2 fF: left untrimmed
set TRIM {1 0.2 2 0.2 3 0.8 4 -0.2 5 3.6 6 0 7 9.6 8 33.5}
set M3M2 0.08619                        ;# fF/um2, metal 3 over metal 2
# cells that hold each node's patch (a vss cell of that node)
set PATCH_AT {1 {1,5} 2 {2,5} 3 {3,5} 4 {4,5} 5 {5,4} 6 {} 7 {8,7} 8 {10,4 13,4}}
set PATCH {}
foreach {k cells} $PATCH_AT {
    if {[llength $cells] == 0} continue
    set area [expr {[dict get $TRIM $k] / $M3M2}]
    if {[dict exists $SHARE $k]} {set area [expr {$area + [expr [dict get $SHARE $k]] * $SHEET_AREA}]}
    foreach cr $cells {lappend PATCH $cr [expr {$area / [llength $cells]}]}
}

proc shnet {c r} {
    set k $::KIND($c,$r)
    if {![string match b* $k]} {return ""}
    if {$k == "b8"} {return vdac}
    if {[lsearch $::VDAC_CELLS $c,$r] >= 0} {return vdac}
    return vss
}

# gaps that a riser or a reset route runs through: no metal-3 fill there
set BLOCKED [dict create]
proc block {c r} { dict set ::BLOCKED $c,$r 1 }

# resets of n0 and vdac: routes from the top row of the group, up through the
# ring (n0 and vdac do not move the step); n1..n8 reset under their own sheet
set RESET_COL {0 1 9 18}
set RESET_TOP {0 8 9 8}
foreach {k c} $RESET_COL {
    for {set r [expr {[dict get $RESET_TOP $k] + 1}]} {$r < $NR} {incr r} {block $c $r}
}
# plate risers: column gap and the row of the shunt sheet they enter
set PLATE_GAP {0 {1 1} 1 {2 1} 2 {3 1} 3 {4 1} 4 {5 1} 5 {6 2} 6 {8 1} 7 {10 2} 8 {16 1} 9 {18 1}}
foreach {k g} $PLATE_GAP {
    lassign $g c rs
    for {set r 0} {$r < $rs} {incr r} {block $c $r}
}

# ---- units -------------------------------------------------------------------

for {set c 0} {$c < $NC} {incr c} {
    for {set r 0} {$r < $NR} {incr r} {
        set x [cx $c]; set y [cy $r]
        if {$FLIP($c,$r)} {
            getcell sar10_dac_unit h child 0 0 parent ${x}um ${y}um
        } else {
            getcell sar10_dac_unit child 0 0 parent ${x}um ${y}um
        }
        if {![active $c $r]} {
            # dummy: top plate tied to its bottom plate (vss)
            set sg [expr {$FLIP($c,$r) ? -1 : 1}]
            rect m4 [expr {$x + $sg * ($TX1 - 0.2)}] [expr {$y - 2}] [expr {$x + $sg * ($BX1 - 0.1)}] [expr {$y + 2}]
        }
    }
}

# bottom-plate sheets: metal 3 between neighbours on the same net
for {set c 0} {$c < $NC} {incr c} {
    for {set r 0} {$r < $NR} {incr r} {
        set x [cx $c]; set y [cy $r]
        set b [bnet $c $r]
        if {$c + 1 < $NC && [bnet [expr {$c + 1}] $r] == $b && ![dict exists $BLOCKED $c,$r]} {
            rect m3 [expr {$x + $M3X - 0.01}] [expr {$y - $M3Y}] [expr {$x + $PX - $M3X + 0.01}] [expr {$y + $M3Y}]
        }
        if {$r + 1 < $NR && [bnet $c [expr {$r + 1}]] == $b} {
            rect m3 [expr {$x - $M3X}] [expr {$y + $M3Y - 0.01}] [expr {$x + $M3X}] [expr {$y + $PY - $M3Y + 0.01}]
        }
        if {$b != "vss" && $c + 1 < $NC && $r + 1 < $NR
            && [bnet [expr {$c + 1}] $r] == $b && [bnet $c [expr {$r + 1}]] == $b
            && [bnet [expr {$c + 1}] [expr {$r + 1}]] == $b} {
            rect m3 [expr {$x + $M3X - 0.01}] [expr {$y + $M3Y - 0.01}] \
                [expr {$x + $PX - $M3X + 0.01}] [expr {$y + $PY - $M3Y + 0.01}]
        }
    }
}

# fence: grounded metal 3 between the shunt rows (driver plates) and the bridge
# sheets above them, joined to the ring on the left
rect m3 [expr {[cx 0] + $M3X - 0.01}] [expr {[cy 2] + 12.85}] [expr {[cx 17] + $M3X + 1.0}] [expr {[cy 2] + 13.15}]

# top plates: metal 4 straps between vertical neighbours of one node
for {set c 1} {$c < $NC - 1} {incr c} {
    for {set r 1} {$r < $NR - 2} {incr r} {
        set r2 [expr {$r + 1}]
        if {[active $c $r] && [active $c $r2] && [tnet $c $r] == [tnet $c $r2]} {
            set x [cx $c]; set y [cy $r]
            rect m4 [expr {$x - 0.5}] [expr {$y + $TY - 0.3}] [expr {$x + 0.5}] [expr {$y + $PY - $TY + 0.3}]
        }
    }
}
# groups of several columns: one metal-4 line across, between rows 5 and 6
foreach {k cols} $GROUP {
    if {[llength $cols] > 1} {
        set y [cy 5]
        rect m4 [expr {[cx [lindex $cols 0]] - 0.5}] [expr {$y + 12.7}] \
            [expr {[cx [lindex $cols end]] + 0.5}] [expr {$y + 13.3}]
    }
}
# bottom-plate contacts of bridge k to the top plates of node k+1 on the right
for {set c 1} {$c < $NC - 2} {incr c} {
    for {set r 1} {$r < $NR - 1} {incr r} {
        set c2 [expr {$c + 1}]
        if {[string match b* $KIND($c,$r)] && !$FLIP($c,$r) && !$FLIP($c2,$r)
            && [active $c2 $r] && [tnet $c2 $r] == [bnet $c $r]} {
            set x [cx $c]; set y [cy $r]
            rect m4 [expr {$x + $BX0}] [expr {$y - 2}] [expr {$x + $PX + $TX0 + 0.5}] [expr {$y + 2}]
        }
    }
}

# ---- split shield ------------------------------------------------------------

set SH [expr {$PX / 2.0 - 0.15}]
set SV [expr {$PY / 2.0 - 0.15}]
for {set c 1} {$c < $NC - 1} {incr c} {
    for {set r 1} {$r < $NR - 1} {incr r} {
        set s [shnet $c $r]
        if {$s == ""} continue
        set x [cx $c]; set y [cy $r]
        rect m2 [expr {$x - $SH}] [expr {$y - $SV}] [expr {$x + $SH}] [expr {$y + $SV}]
        if {[shnet [expr {$c + 1}] $r] == $s} {
            rect m2 [expr {$x + $SH - 0.01}] [expr {$y - $SV}] [expr {$x + $PX - $SH + 0.01}] [expr {$y + $SV}]
        }
        if {[shnet $c [expr {$r + 1}]] == $s} {
            rect m2 [expr {$x - $SH}] [expr {$y + $SV - 0.01}] [expr {$x + $SH}] [expr {$y + $PY - $SV + 0.01}]
        }
        if {[shnet [expr {$c + 1}] $r] == $s && [shnet $c [expr {$r + 1}]] == $s
            && [shnet [expr {$c + 1}] [expr {$r + 1}]] == $s} {
            rect m2 [expr {$x + $SH - 0.01}] [expr {$y + $SV - 0.01}] \
                [expr {$x + $PX - $SH + 0.01}] [expr {$y + $PY - $SV + 0.01}]
        }
    }
}
# vdac patches, cut out of a vss piece (at most 18 um wide: the vss piece keeps
# its feed on the left)
foreach {cr area} $PATCH {
    lassign [split $cr ,] c r
    set x [cx $c]; set y [cy $r]
    set hw [expr {min(9.0, sqrt($area) / 2.0)}]
    set hh [expr {$area / (4.0 * $hw)}]
    box [expr {$x - $hw - 0.3}]um [expr {$y - $hh - 0.3}]um [expr {$x + $hw + 0.3}]um [expr {$y + $hh + 0.3}]um
    erase m2
    rect m2 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    cuts via1 [expr {$x - 1}] [expr {$y - 0.35}] [expr {$x + 1}] [expr {$y + 0.35}]
}

# metal-1 feeds under the shield: a vss line under each bridge row, a vdac line
# only from the first vdac piece of the row to the vdac sheet's pieces
set VDAC_FROM {3 11 4 8 5 1 6 6 7 11 8 11}
foreach {cr area} $PATCH {
    lassign [split $cr ,] c r
    if {$c < [dict get $VDAC_FROM $r]} {dict set VDAC_FROM $r $c}
}
for {set r 3} {$r <= 8} {incr r} {
    set y [cy $r]
    rect m1 [expr {[cx 0] - 12.6}] [expr {$y - 8.4}] [expr {[cx 13] + 13.3}] [expr {$y - 7.6}]
    rect m1 [expr {[cx [dict get $VDAC_FROM $r]] - 1.5}] [expr {$y - 0.4}] [expr {[cx 17] + 1.5}] [expr {$y + 0.4}]
    # vss line up to the ring's bottom plates, beside the MIM (no via2 under it)
    set x [expr {[cx 0] + 11.3}]
    rect m2 [expr {$x - 0.4}] [expr {$y - 8.6}] [expr {$x + 0.4}] [expr {$y - 7.4}]
    cut via1 $x [expr {$y - 8}] 0 0.1
    cut via2 $x [expr {$y - 8}] 0 0.1
    for {set c 1} {$c < $NC - 1} {incr c} {
        set s [shnet $c $r]
        set x [cx $c]
        if {$s == "vss"} {
            cuts via1 [expr {$x - 12.6}] [expr {$y - 8.35}] [expr {$x - 10.6}] [expr {$y - 7.65}]
        } elseif {$s == "vdac"} {
            cuts via1 [expr {$x - 1}] [expr {$y - 0.35}] [expr {$x + 1}] [expr {$y + 0.35}]
        }
        if {$KIND($c,$r) == "b8"} {
            # shield and sheet are both vdac here (in the row gap: no via2 under a MIM)
            if {$r < 8} {cuts via2 [expr {$x - 4}] [expr {$y + 12.2}] [expr {$x + 4}] [expr {$y + 13.8}]}
        }
    }
}

# ---- node resets along the top -----------------------------------------------

set YRR [expr {[cy 9] + $M3Y + 4.5}]   ;# reset row centre
set YRT [expr {$YRR + 3.0}]            ;# rst line
set YRTAP [expr {$YRR - 2.2}]          ;# substrate tap strip
set XL [expr {[cx 0] - 30}]

# a MOS cell placed at (x, y): returns stripe positions and pad data
proc mosgeo {dev w nf l} {
    set s {}
    if {$nf == 1} {
        set o [expr {$l / 2.0 + 0.145}]
        set s [list [expr {-$o}] $o]
    } else {
        for {set j 0} {$j <= $nf} {incr j} {lappend s [expr {($j - $nf / 2.0) * 0.48}]}
    }
    set g {}
    if {$nf == 1} {
        set g {0.0}
    } else {
        for {set i 0} {$i < $nf} {incr i} {lappend g [expr {($i - ($nf - 1) / 2.0) * 0.48}]}
    }
    set pad [expr {$dev == "pfet" ? 0.205 : 0.16}]
    return [list $s $g $pad]
}

# place one transistor and draw its pins: straps A (even stripes, to the left)
# and B (odd stripes, to the right) in metal 2, gate bar in metal 1; returns
# the x of the A, B and G drops and the pins' y
proc mos {dev w nf l x y gside} {
    set cell [moscell $dev $w $nf $l]
    getcell $cell child 0 0 parent ${x}um ${y}um
    lassign [mosgeo $dev $w $nf $l] s g pad
    set hw [expr {$w / 2.0}]
    # gate bars over the pads on each end, joined on the left for several fingers
    set ytop0 [expr {$y + $hw + $pad}]
    set ybot0 [expr {$y - $hw - $pad}]
    if {$nf == 1} {
        set xg [expr {$x + [lindex $g 0]}]
        rect m1 [expr {$xg - 0.145}] $ytop0 [expr {$xg + 0.145}] [expr {$ytop0 + 0.32}]
        rect m1 [expr {$xg - 0.145}] [expr {$ybot0 - 0.32}] [expr {$xg + 0.145}] $ybot0
    } else {
        set odd {}; set even {}
        for {set i 0} {$i < $nf} {incr i} {
            if {$i % 2} {lappend odd [lindex $g $i]} else {lappend even [lindex $g $i]}
        }
        set xl [expr {$x + [lindex $s 0] - 0.115 - 0.25 - 0.23}]
        rect m1 $xl $ytop0 [expr {$x + [lindex $odd end] + 0.145}] [expr {$ytop0 + 0.23}]
        rect m1 $xl [expr {$ybot0 - 0.23}] [expr {$x + [lindex $even end] + 0.145}] $ybot0
        rect m1 $xl [expr {$ybot0 - 0.23}] [expr {$xl + 0.23}] [expr {$ytop0 + 0.23}]
        set xg [expr {$xl + 0.115}]
    }
    # gate pin: via1 and via2 stacked on the bar, on the channel side
    if {$gside == "top"} {
        set yg [expr {$ytop0 + 0.16}]
        rect m1 [expr {$xg - 0.16}] $ytop0 [expr {$xg + 0.16}] [expr {$ytop0 + 0.32}]
    } else {
        set yg [expr {$ybot0 - 0.16}]
        rect m1 [expr {$xg - 0.16}] [expr {$ybot0 - 0.32}] [expr {$xg + 0.16}] $ybot0
    }
    rect m1 [expr {$xg - 0.16}] [expr {$yg - 0.16}] [expr {$xg + 0.16}] [expr {$yg + 0.16}]
    v1 $xg $yg
    rect m2 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
    v2 $xg $yg
    rect m3 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
    # source and drain straps
    set n [llength $s]
    if {$nf == 1} {set ya $y; set yb $y} else {set ya [expr {$y + 0.3}]; set yb [expr {$y - 0.3}]}
    set xa [expr {$x + [lindex $s 0] - ($nf == 1 ? 0.9 : 1.3)}]
    set xb [expr {$x + [lindex $s end] + 0.9}]
    for {set j 0} {$j < $n} {incr j} {
        set xs [expr {$x + [lindex $s $j]}]
        set yv [expr {$j % 2 ? $yb : $ya}]
        rect m1 [expr {$xs - 0.13}] [expr {$yv - 0.16}] [expr {$xs + 0.13}] [expr {$yv + 0.16}]
        v1 $xs $yv
        rect m2 [expr {$xs - 0.13}] [expr {$yv - 0.16}] [expr {$xs + 0.13}] [expr {$yv + 0.16}]
    }
    set xsa [expr {$x + [lindex $s [expr {$nf == 1 ? 0 : ($n % 2 ? $n - 1 : $n - 2)}]]}]
    set xsb [expr {$x + [lindex $s [expr {$nf == 1 ? 1 : ($n % 2 ? $n - 2 : $n - 1)}]]}]
    rect m2 $xa [expr {$ya - 0.13}] [expr {$nf == 1 ? $x + [lindex $s 0] : $xsa}] [expr {$ya + 0.13}]
    rect m2 [expr {$nf == 1 ? $x + [lindex $s 1] : $x + [lindex $s 1]}] [expr {$yb - 0.13}] $xb [expr {$yb + 0.13}]
    foreach {xp yp} [list $xa $ya $xb $yb] {
        rect m2 [expr {$xp - 0.2}] [expr {$yp - 0.17}] [expr {$xp + 0.2}] [expr {$yp + 0.17}]
        v2 $xp $yp
        rect m3 [expr {$xp - 0.2}] [expr {$yp - 0.2}] [expr {$xp + 0.2}] [expr {$yp + 0.2}]
    }
    return [list $xa $ya $xb $yb $xg $yg]
}

# metal-3 drop from a pin to a metal-4 track
proc drop {x ypin yt} {
    rect m3 [expr {$x - 0.2}] [expr {min($ypin, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($ypin, $yt) + 0.2}]
    v3 $x $yt
}

# substrate or well tap strip with metal 1 on top; returns nothing
proc tapstrip {kind x1 x2 y} {
    if {$kind == "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    rect $d $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $c [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
}
# via stack from a metal-1 strip to metal 3
proc up13 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    v1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    v2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

tapstrip p [expr {[cx 0] - 10}] [expr {[cx 19] + 10}] $YRTAP
# tap strip into every ring cell of the top row (vss)
for {set c 0} {$c < $NC} {incr c} {
    set x [expr {[cx $c] - 5}]
    up13 $x $YRTAP
    rect m3 [expr {$x - 0.5}] [expr {[cy 9] + $M3Y - 0.1}] [expr {$x + 0.5}] $YRTAP
}
rect m4 $XL [expr {$YRT - 0.3}] [expr {[cx 19]}] [expr {$YRT + 0.3}]
label_port rst m4 $XL [expr {$YRT - 0.3}] [expr {$XL + 1}] [expr {$YRT + 0.3}]

foreach {k c} $RESET_COL {
    set rt [dict get $RESET_TOP $k]
    set x [cx $c]; set y [cy $rt]
    set xr [expr {$x + $GAPX}]
    # node route: from the top plate up the column gap, metal 4
    rect m4 [expr {$x - 0.5}] [expr {$y + $TY - 0.3}] [expr {$x + 0.5}] [expr {$y + 13.3}]
    rect m4 [expr {$x - 0.5}] [expr {$y + 12.7}] [expr {$xr + 0.2}] [expr {$y + 13.3}]
    rect m4 [expr {$xr - 0.2}] [expr {$y + 12.7}] [expr {$xr + 0.2}] [expr {$YRR - 0.8}]
    # reset switch: drain onto the route, source to the tap strip, gate to rst
    set xd [expr {$xr - 0.395 - 0.9}]
    lassign [mos nfet 1 1 0.5 $xd $YRR top] xa ya xb yb xg yg
    rect m3 [expr {$xb - 0.2}] [expr {$YRR - 1.4}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
    v3 $xr [expr {$YRR - 1.15}]
    rect m3 [expr {$xa - 0.2}] $YRTAP [expr {$xa + 0.2}] [expr {$ya + 0.2}]
    up13 $xa $YRTAP
    drop $xg $yg $YRT
    if {$k == 9} {
        label_port vdac m4 [expr {$xr - 0.2}] [expr {$YRR - 3}] [expr {$xr + 0.2}] [expr {$YRR - 2}]
    }
}

# resets of n1..n8 under the bridge sheet that is the node: the switch sits
# under the vss shield of the sheet's bottom-row cell; its drain rises through a
# hole in the shield into the sheet beside the MIM, its source and tap go up
# into the vss shield, its gate hangs on a metal-1 rst line under the shield
set RESET_UNDER {1 1 2 2 3 3 4 4 5 5 6 6 7 8 8 10}
set XRST [expr {[cx 0] - 20}]
set y [cy 3]
rect m1 [expr {$XRST - 0.3}] [expr {$y + 6.6}] [expr {[cx 10] + 6}] [expr {$y + 7.2}]
rect m4 [expr {$XRST - 0.3}] [expr {$y + 6.6}] [expr {$XRST + 0.3}] [expr {$YRT + 0.3}]
foreach v {v1 v2 v3} {$v $XRST [expr {$y + 6.9}]}
rect m2 [expr {$XRST - 0.3}] [expr {$y + 6.6}] [expr {$XRST + 0.3}] [expr {$y + 7.2}]
rect m3 [expr {$XRST - 0.3}] [expr {$y + 6.6}] [expr {$XRST + 0.3}] [expr {$y + 7.2}]
foreach {k c} $RESET_UNDER {
    set x [cx $c]
    set xd [expr {$x + 3.0}]
    set yd [expr {$y + 9.0}]
    getcell [moscell nfet 1 1 0.5] child 0 0 parent ${xd}um ${yd}um
    set s0 [expr {$xd - 0.395}]
    set s1 [expr {$xd + 0.395}]
    # gate: bottom pad down to the rst line; top pad grown to its minimum area
    rect m1 [expr {$xd - 0.145}] [expr {$y + 7.0}] [expr {$xd + 0.145}] [expr {$yd - 0.66}]
    rect m1 [expr {$xd - 0.145}] [expr {$yd + 0.66}] [expr {$xd + 0.145}] [expr {$yd + 0.98}]
    # source: up into the vss shield
    rect m1 [expr {$s0 - 0.13}] [expr {$yd - 0.16}] [expr {$s0 + 0.13}] [expr {$yd + 0.16}]
    v1 $s0 $yd
    # drain: across, up to the row gap, through the shield into the sheet
    set xk [expr {$xd + 1.2}]
    set yk [expr {$y + 12.4}]
    rect m1 [expr {$s1 - 0.115}] [expr {$yd - 0.15}] [expr {$xk + 0.15}] [expr {$yd + 0.15}]
    rect m1 [expr {$xk - 0.15}] [expr {$yd - 0.15}] [expr {$xk + 0.15}] [expr {$yk + 0.16}]
    rect m1 [expr {$xk - 0.16}] [expr {$yk - 0.16}] [expr {$xk + 0.16}] [expr {$yk + 0.16}]
    box [expr {$xk - 0.55}]um [expr {$yk - 0.55}]um [expr {$xk + 0.55}]um [expr {$yk + 0.55}]um
    erase m2
    rect m2 [expr {$xk - 0.25}] [expr {$yk - 0.25}] [expr {$xk + 0.25}] [expr {$yk + 0.25}]
    v1 $xk $yk
    v2 $xk $yk
    rect m3 [expr {$xk - 0.2}] [expr {$yk - 0.2}] [expr {$xk + 0.2}] [expr {$yk + 0.2}]
    # substrate tap beside it, up into the vss shield
    tapstrip p [expr {$xd - 3.0}] [expr {$xd + 0.5}] [expr {$y + 10.9}]
    v1 [expr {$xd - 2.5}] [expr {$y + 10.9}]
}

# ---- drivers along the bottom ------------------------------------------------

set YPC0 -14.0                          ;# plate channel, first track
set YP   -31.5                          ;# pfet row centre
set YC0  -36.5                          ;# driver channel, first track
set YN   -66.0                          ;# nfet row centre
set YPTAP [expr {$YP + 3.6}]
set YNTAP [expr {$YN - 3.6}]
set YBOT  [expr {$YN - 5.0}]
# two blocks of tracks: the pfet row drops onto the upper one, the nfet row
# onto the lower one; a net's two tracks are joined at the driver's end
set TRACKP {vss 0 vdd 1 vrp 2 plate 3 b 4 bb 5 u 6 d 7 ub 8 un 9 db 10 dn 11 num 12 ndm 13}
set TRACKN {vss 0 vrp 1 plate 2 b 3 bb 4 u 5 d 6 ub 7 un 8 db 9 dn 10}
proc ytrack {net {row p}} {
    if {$row == "p"} {return [expr {$::YC0 - [dict get $::TRACKP $net]}]}
    return [expr {$::YC0 - 14.5 - [dict get $::TRACKN $net]}]
}
set LOCAL {plate b bb u d ub un db dn}

# widths per unit of shunt, as in cells/gen_sar10_dac.py
proc wsplit {w} {
    set nf [expr {int(ceil($w / 4.0))}]
    set wf [expr {$w / $nf}]
    if {$wf == int($wf)} {set wf [expr {int($wf)}]}
    return [list $wf $nf]
}
proc fmt {w} { if {$w == int($w)} {return [expr {int($w)}]} ; return $w }

set SHUNT {2 2 2 2 2 2 3 4 6 8}
set xcur [expr {[cx 0] - 13.0}]
set GLOBAL_X1 $xcur
for {set k 0} {$k < 10} {incr k} {
    set a [lindex $SHUNT $k]
    set sx0 $xcur
    # nfet row: name width A B G
    set nrow [list \
        bi   0.5 vss bb b \
        nua  0.5 vss u  bb \
        nub  0.5 vss u  dn \
        nda  0.5 vss d  b \
        ndb  0.5 vss d  un \
        iu   [fmt [expr {0.5 * $a}]] vss ub u \
        ju   [fmt [expr {0.5 * $a}]] vss un ub \
        id   [fmt [expr {0.5 * $a}]] vss db d \
        jd   [fmt [expr {0.5 * $a}]] vss dn db \
        dn   [fmt $a] vss plate dn \
        un   [fmt [expr {4 * $a}]] vrp plate un ]
    set prow [list \
        bi   1 vdd bb b \
        nua  2 vdd num bb \
        nub  2 num u dn \
        nda  2 vdd ndm b \
        ndb  2 ndm d un \
        iu   [fmt $a] vdd ub u \
        ju   [fmt $a] vdd un ub \
        id   [fmt $a] vdd db d \
        jd   [fmt $a] vdd dn db ]
    set vrow [list \
        up   [fmt [expr {12 * $a}]] vrp plate ub \
        dp   [fmt [expr {0.5 * $a}]] vss plate db ]
    # left end: bit input, substrate tap feed
    set xb_in [expr {$sx0 + 1.0}]
    set xnt [expr {$sx0 + 2.0}]
    set x [expr {$sx0 + 4.0}]
    foreach {nm w A B G} $nrow {
        lassign [wsplit $w] wf nf
        set half [expr {$nf == 1 ? 0.5 : $nf * 0.24 + 0.6}]
        set x [expr {$x + $half + 1.2}]
        lassign [mos nfet $wf $nf 0.15 $x $YN top] xa ya xbb yb xg yg
        drop $xa $ya [ytrack $A n]
        drop $xbb $yb [ytrack $B n]
        drop $xg $yg [ytrack $G n]
        set x [expr {$x + $half + 1.2}]
    }
    set nend $x
    # pfet rows: logic well on vdd, switch well on vrp
    set x [expr {$sx0 + 4.0}]
    set w0 $x
    foreach {nm w A B G} $prow {
        lassign [wsplit $w] wf nf
        set half [expr {$nf == 1 ? 0.5 : $nf * 0.24 + 0.6}]
        set x [expr {$x + $half + 1.2}]
        lassign [mos pfet $wf $nf 0.15 $x $YP bottom] xa ya xbb yb xg yg
        drop $xa $ya [ytrack $A]
        drop $xbb $yb [ytrack $B]
        drop $xg $yg [ytrack $G]
        set x [expr {$x + $half + 1.2}]
    }
    set w1 $x
    rect nwell [expr {$w0 - 1.0}] [expr {$YP - 3.2}] [expr {$w1 + 0.2}] [expr {$YPTAP + 0.6}]
    tapstrip n [expr {$w0 - 0.6}] [expr {$w1 - 0.2}] $YPTAP
    up13 [expr {$w0 - 0.3}] $YPTAP
    rect m3 [expr {$w0 - 0.5}] [expr {[ytrack vdd] - 0.2}] [expr {$w0 - 0.1}] $YPTAP
    v3 [expr {$w0 - 0.3}] [ytrack vdd]
    set x [expr {$w1 + 2.5}]
    set v0 $x
    foreach {nm w A B G} $vrow {
        lassign [wsplit $w] wf nf
        set half [expr {$nf == 1 ? 0.5 : $nf * 0.24 + 0.6}]
        set x [expr {$x + $half + 1.2}]
        lassign [mos pfet $wf $nf 0.15 $x $YP bottom] xa ya xbb yb xg yg
        drop $xa $ya [ytrack $A]
        drop $xbb $yb [ytrack $B]
        drop $xg $yg [ytrack $G]
        set x [expr {$x + $half + 1.2}]
    }
    set v1 $x
    rect nwell [expr {$v0 - 1.0}] [expr {$YP - 3.2}] [expr {$v1 + 0.2}] [expr {$YPTAP + 0.6}]
    tapstrip n [expr {$v0 - 0.6}] [expr {$v1 - 0.2}] $YPTAP
    up13 [expr {$v0 - 0.3}] $YPTAP
    rect m3 [expr {$v0 - 0.5}] [expr {[ytrack vrp] - 0.2}] [expr {$v0 - 0.1}] $YPTAP
    v3 [expr {$v0 - 0.3}] [ytrack vrp]
    set sx1 [expr {max($nend, $v1) + 2.0 + 0.8 * [llength $LOCAL]}]
    # substrate tap under the nfet row, fed up to vss
    tapstrip p [expr {$sx0 + 1.6}] [expr {$nend - 0.2}] $YNTAP
    up13 $xnt $YNTAP
    drop $xnt $YNTAP [ytrack vss n]
    # bit input from the bottom edge
    rect m3 [expr {$xb_in - 0.2}] $YBOT [expr {$xb_in + 0.2}] [expr {[ytrack b n] + 0.2}]
    v3 $xb_in [ytrack b n]
    label_port b$k m3 [expr {$xb_in - 0.2}] $YBOT [expr {$xb_in + 0.2}] [expr {$YBOT + 0.5}]
    # local tracks of this driver
    foreach net {plate b bb u d ub un db dn num ndm} {
        set yt [ytrack $net]
        rect m4 [expr {$sx0 + 0.5}] [expr {$yt - 0.25}] [expr {$sx1 - 0.5}] [expr {$yt + 0.25}]
    }
    set j 0
    foreach net $LOCAL {
        set yt [ytrack $net n]
        rect m4 [expr {$sx0 + 0.5}] [expr {$yt - 0.25}] [expr {$sx1 - 0.5}] [expr {$yt + 0.25}]
        set xl [expr {$sx1 - 2.0 - 0.8 * $j}]
        rect m3 [expr {$xl - 0.2}] [expr {$yt - 0.2}] [expr {$xl + 0.2}] [expr {[ytrack $net] + 0.2}]
        v3 $xl $yt
        v3 $xl [ytrack $net]
        incr j
    }
    # plate: up to its plate-channel track, across, and up into the shunt sheet
    # riser clear of the array risers that start lower in the plate channel
    set xpr [expr {$sx1 - 1.2}]
    foreach cand [list [expr {$sx1 - 1.2}] [expr {$sx1 - 0.2}] [expr {$sx1 + 0.8}] [expr {$sx1 + 1.8}]] {
        set ok 1
        foreach {kk gg} $PLATE_GAP {
            if {$kk > $k && abs([cx [lindex $gg 0]] + $RISX - $cand) < 1.0} {set ok 0}
        }
        if {$ok} {set xpr $cand; break}
    }
    set ypc [expr {$YPC0 - $k}]
    rect m3 [expr {$xpr - 0.2}] [expr {[ytrack plate] - 0.2}] [expr {$xpr + 0.2}] [expr {$ypc + 0.2}]
    v3 $xpr [ytrack plate]
    v3 $xpr $ypc
    lassign [dict get $PLATE_GAP $k] gc gr
    set xg [expr {[cx $gc] + $RISX}]
    rect m4 [expr {min($xpr, $xg) - 0.2}] [expr {$ypc - 0.25}] [expr {max($xpr, $xg) + 0.2}] [expr {$ypc + 0.25}]
    v3 $xg $ypc
    set ys [cy $gr]
    rect m3 [expr {$xg - 0.2}] [expr {$ypc - 0.2}] [expr {$xg + 0.2}] [expr {$ys + 2}]
    # into the sheet on whichever side holds this shunt
    if {[bnet $gc $gr] == "p$k"} {
        rect m3 [expr {[cx $gc] + $M3X - 0.1}] [expr {$ys - 2}] [expr {$xg + 0.2}] [expr {$ys + 2}]
    } else {
        rect m3 [expr {$xg - 0.2}] [expr {$ys - 2}] [expr {[cx $gc] + $PX - $M3X + 0.1}] [expr {$ys + 2}]
    }
    set xcur $sx1
}
set GLOBAL_X2 $xcur
puts "driver strip from $GLOBAL_X1 to $GLOBAL_X2 um"

# global tracks and their ports
foreach net {vss vdd vrp} {
    set yt [ytrack $net]
    rect m4 $XL [expr {$yt - 0.25}] $GLOBAL_X2 [expr {$yt + 0.25}]
    label_port $net m4 $XL [expr {$yt - 0.25}] [expr {$XL + 1}] [expr {$yt + 0.25}]
}
set j 0
foreach net {vss vrp} {
    set yt [ytrack $net n]
    set xl [expr {$XL + 4 + $j}]
    rect m4 [expr {$xl - 0.3}] [expr {$yt - 0.25}] $GLOBAL_X2 [expr {$yt + 0.25}]
    rect m3 [expr {$xl - 0.2}] [expr {$yt - 0.2}] [expr {$xl + 0.2}] [expr {[ytrack $net] + 0.2}]
    v3 $xl $yt
    v3 $xl [ytrack $net]
    incr j
}
# a vss line in metal 1 under the bottom ring row, into each of its cells
# (flipped: via2 beside the MIM, under the bottom-plate contact)
set y [expr {[cy 0] - 8}]
rect m1 [expr {[cx 0] - 16.2}] [expr {$y - 0.4}] [expr {[cx 19] + 10}] [expr {$y + 0.4}]
for {set c 0} {$c < $NC} {incr c} {
    set x [expr {[cx $c] - 11.6}]
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.6}] [expr {$x + 0.4}] [expr {$y + 0.6}]
    cut via1 $x $y 0 0.1
    cut via2 $x $y 0 0.1
}
up13 [expr {[cx 0] - 16}] $y
# vss up to the ring's bottom plates on the left
set x [expr {[cx 0] - 16}]
rect m3 [expr {$x - 0.5}] [expr {[ytrack vss] - 0.3}] [expr {$x + 0.5}] [expr {[cy 0] + 3}]
rect m3 [expr {$x - 0.5}] [expr {[cy 0] - 3}] [expr {[cx 0] - $M3X + 0.1}] [expr {[cy 0] + 3}]
cut via3 $x [ytrack vss]

# ---- write -------------------------------------------------------------------

select top cell
puts "bbox [box values]"
gds write sar10_dac.gds
quit -noprompt
