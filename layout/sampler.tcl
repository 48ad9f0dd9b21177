# Cutos sampler with its clock buffer, drawn in Magic for IHP SG13G2.
# Every transistor comes from the kit's own generator (sg13g2::sg13_lv_nmos and _pmos); the wires
# are rectangles placed here. The netlist it must match is blocks/sampler.spice.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/sampler.tcl          (SAMPLER_GDS names the GDS it writes; make layout runs it)
#
# Floorplan, bottom to top, mirrored about x = 0 where the circuit is:
#   trim bus | vdd rail | clock buffer with the trim switches either side: pmos row, nmos row
#   | vss rail | tail | input pair | latch nmos | latch and reset pmos | vdd rail
#   | SR latch pmos | SR latch nmos | vss rail
# with the dp trim varactors in a row left of the core and the dn ones right of it.
# Layers: metal1 inside devices and for the rails, metal2 mostly horizontal (bars, lines, the trim
# bus), metal3 mostly vertical, metal4 for the few crossings that would otherwise run alongside.

set out [expr {[info exists env(SAMPLER_GDS)] ? $env(SAMPLER_GDS) : "sampler.gds"}]
units microns
drc off
# start from nothing: a sampler.mag left in the working folder would be read instead
if {[file exists sampler.mag]} { error "sampler.mag exists in [pwd]; run from an empty folder" }
load sampler -force

# DRAWING PRIMITIVES
# Coordinates in microns, snapped to the 5 nm grid.
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}
proc hw {layer x0 x1 y {w 0.2}} { rect $layer $x0 [expr {$y - $w/2}] $x1 [expr {$y + $w/2}] }
proc vw {layer x y0 y1 {w 0.2}} { rect $layer [expr {$x - $w/2}] $y0 [expr {$x + $w/2}] $y1 }
proc portlabel {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make
}
# A via with a landing on each metal. dir h or v is the way the 0.05 um end-cover runs on that metal.
proc pad {layer x y dir wide {long 0.3}} {
    set h [expr {$long / 2.0}]
    if {$dir eq "h"} { rect $layer [expr {$x-$h}] [expr {$y-$wide/2.0}] [expr {$x+$h}] [expr {$y+$wide/2.0}] } \
    else { rect $layer [expr {$x-$wide/2.0}] [expr {$y-$h}] [expr {$x+$wide/2.0}] [expr {$y+$h}] }
}
proc v1 {x y {d1 v} {d2 h} {m1 0.26}} { pad metal1 $x $y $d1 $m1 [expr {$d1 eq "v" ? 0.35 : 0.3}]; pad metal2 $x $y $d2 0.2; rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
proc v2 {x y {d2 h} {d3 v}} { pad metal2 $x $y $d2 0.2; pad metal3 $x $y $d3 0.2; rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
# Stacked vias: the metal between two cuts gets a square landing of its minimum area.
proc sq {layer x y} { rect $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
proc v12 {x y {d1 v} {d3 v} {m1 0.26}} { v1 $x $y $d1 h $m1; v2 $x $y h $d3; sq metal2 $x $y }
# the same with a narrow upright landing on metal2, for tight columns
proc v12c {x y {d1 v} {m1 0.26}} { v1 $x $y $d1 v $m1; v2 $x $y v v; vw metal2 $x [expr {$y - 0.36}] [expr {$y + 0.36}] }
proc v12n {x y {m1 0.21}} { v1 $x $y h v $m1; v2 $x $y v v; vw metal2 $x [expr {$y - 0.62}] [expr {$y + 0.1}] }
proc v123 {x y {m1 0.21}} { v12 $x $y h v $m1; v3 $x $y v h; sq metal3 $x $y }
proc v3 {x y {d3 v} {d4 h}} { pad metal3 $x $y $d3 0.2; pad metal4 $x $y $d4 0.2; rect via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }

# DEVICES
# fet places one generated device centred on x, with its source and drain contacts centred on
# height y, and records, in parent coordinates,
# its source and drain strips (X: strip 0 is a drain, odd strips are sources), the span of those
# contacts (CY0, CY1) and the span of its gate contacts (GY0, GY1, GX0, GX1). flip mirrors it
# left to right about its origin, so strip 0 ends up on the right.
proc fet {name type w l nf x y {gate top} {flip 0} {conn 1}} {
    global X CY0 CY1 GY0 GY1 GX0 GX1
    set topc [expr {$gate eq "top"}]
    set botc [expr {$gate eq "bot"}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m 1 guard 0 \
        topc $topc botc $botc full_metal 1 viasrc 0 viadrn 0 viagate 0 conn_gates $conn doports 0]
    load $cell
    select top cell
    box values {*}[box values]
    set dc [expr {[string match *pmos $type] ? "pdiffc" : "ndiffc"}]
    select clear; select area $dc; set cb [select bbox]
    select clear; select area pc; set pb [select bbox]
    select clear
    load sampler
    set y [g [expr {$y - ([lindex $cb 1] + [lindex $cb 3]) / 2.0}]]
    getcell $cell child 0 0 parent $x $y
    identify $name
    if {$flip} { select cell $name; sideways; select clear }
    set pitch [expr {([lindex $cb 2] - [lindex $cb 0] - 0.16) / $nf}]
    set X($name) {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x + [lindex $cb 0] + 0.08 + $i * $pitch}]
        if {$flip} { set xi [expr {2*$x - $xi}] }
        lappend X($name) [g $xi]
    }
    set CY0($name) [g [expr {$y + [lindex $cb 1]}]]
    set CY1($name) [g [expr {$y + [lindex $cb 3]}]]
    set GY0($name) [g [expr {$y + [lindex $pb 1]}]]
    set GY1($name) [g [expr {$y + [lindex $pb 3]}]]
    set GX0($name) [g [expr {$x - max(abs([lindex $pb 0]), abs([lindex $pb 2]))}]]
    set GX1($name) [g [expr {$x + max(abs([lindex $pb 0]), abs([lindex $pb 2]))}]]
}
proc sx {name i} { global X; return [lindex $X($name) $i] }
# Height of a gate contact's centre over (or under) the centre of the device's source and drain
# contacts: w/2 + 0.22 um, or 0.37 um where a narrow device's contacts widen its diffusion.
proc gateoff {w} { return [expr {$w < 0.3 ? 0.37 : $w / 2.0 + 0.22}] }
proc gy {name} { global GY0 GY1; return [expr {($GY0($name) + $GY1($name)) / 2.0}] }
proc cyc {name} { global CY0 CY1; return [expr {($CY0($name) + $CY1($name)) / 2.0}] }
# Strips with a given parity: "d" the drains (even), "s" the sources (odd).
proc strips {name which} {
    global X
    set r {}
    for {set i [expr {$which eq "d" ? 0 : 1}]} {$i < [llength $X($name)]} {incr i 2} { lappend r [lindex $X($name) $i] }
    return $r
}
# A metal2 bar through the contact span at height y, with a via on each listed strip.
proc bar {name xs y} {
    foreach x $xs { v1 $x $y v h }
    hw metal2 [expr {[lindex [lsort -real $xs] 0] - 0.15}] [expr {[lindex [lsort -real $xs] end] + 0.15}] $y
}
# Strips run in metal1 from their contacts to height y (a rail or a bar).
proc tie {name xs y} {
    global CY0 CY1
    foreach x $xs {
        if {$y < $CY0($name)} { vw metal1 $x $y $CY0($name) 0.26 } else { vw metal1 $x $CY1($name) $y 0.26 }
    }
}
# A substrate tap rail (vss, p+) or well tap rail (vdd, n+ in the well) with its metal1.
proc prail {x0 x1 y} {
    rect metal1 $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    rect psd [expr {$x0+0.1}] [expr {$y-0.15}] [expr {$x1-0.1}] [expr {$y+0.15}]
    rect psc [expr {$x0+0.17}] [expr {$y-0.08}] [expr {$x1-0.17}] [expr {$y+0.08}]
}
proc nrail {x0 x1 y} {
    rect metal1 $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    rect nsd [expr {$x0+0.1}] [expr {$y-0.15}] [expr {$x1-0.1}] [expr {$y+0.15}]
    rect nsc [expr {$x0+0.17}] [expr {$y-0.08}] [expr {$x1-0.17}] [expr {$y+0.08}]
}

# RAILS
# Heights of the four supply rails (centres). vdd rails carry well taps, vss rails substrate taps.
set W 20.0 ;# half width of the rails
set yR0 -0.75
set yR1 4.5
set ybus [expr {$yR0 - 1.05}] ;# trim0, the top line of the trim bus
set yR2 13.3
set yR3 19.15
nrail -$W $W $yR0
rect nwell [expr {-$W - 0.3}] [expr {$yR0 - 0.5}] [expr {$W + 0.3}] 2.1
prail -$W $W $yR1
nrail -$W $W $yR2
rect nwell [expr {-$W - 0.3}] 11.1 [expr {$W + 0.3}] 15.85
prail -$W $W $yR3

# STRONGARM CORE
# Tail: twenty fingers, sources straight into the vss rail, drains on a metal2 bar.
set ytb 5.525 ;# the tail's centre and its drain bar
fet xmtail sg13_lv_nmos 1.05 0.13 20 0 $ytb top
tie xmtail [strips xmtail s] $yR1
bar xmtail [strips xmtail d] $ytb

# Input pair: eight fingers a side in units of two that share a tail strip, in the order
# A B B A A B B A (A = xmin1, inp), one dummy finger at each end, off, between tail and vss.
# Strips 0..18: vss on the two ends, tail on the odd ones, dp on 2 8 10 16, dn on 4 6 12 14.
fet xmin sg13_lv_nmos 1.25 0.13 18 0 7.45 top 0 0
set yc $CY0(xmin)
set ytop [expr {$yc + 0.87}]
set ybot [expr {$yc + 0.05}]
set ytail [expr {$yc + 0.46}]
set tailx {}
for {set i 1} {$i < 18} {incr i 2} { lappend tailx [sx xmin $i] }
bar xmin $tailx $ytail
# dp and dn bars cross over at the centre, so that each runs half its length on top, next to the
# input lines, and half at the bottom, next to the tail's clock: dp on top at the left, dn on top
# at the right. dp crosses on metal3, dn on metal4 over it.
foreach x [list [sx xmin 2] [sx xmin 8]] { v1 $x $ytop v h }
hw metal2 [expr {[sx xmin 2] - 0.15}] 0.05 $ytop
foreach x [list [sx xmin 10] [sx xmin 16]] { v1 $x $ybot v h }
hw metal2 -0.25 [expr {[sx xmin 16] + 0.15}] $ybot
v2 -0.1 $ytop h v
v2 -0.1 $ybot h v
vw metal3 -0.1 $ybot $ytop
foreach x [list [sx xmin 4] [sx xmin 6]] { v1 $x $ybot v h }
hw metal2 [expr {[sx xmin 4] - 0.15}] -1.1 $ybot
foreach x [list [sx xmin 12] [sx xmin 14]] { v1 $x $ytop v h }
hw metal2 0.45 [expr {[sx xmin 14] + 0.15}] $ytop
v2 -1.25 $ybot h v
v3 -1.25 $ytail v h
sq metal3 -1.25 $ytail
vw metal3 -1.25 $ybot $ytail
hw metal4 -1.4 1.4 $ytail
v3 1.25 $ytail v h
sq metal3 1.25 $ytail
vw metal3 1.25 $ytail $ytop
v2 1.25 $ytop h v
# everything outside the pair meets dp (left) and dn (right) on the top bars
set ydp $ytop
set ydn $ytop
# gate contacts: join each unit's two, then a metal1 riser to its input line. The inner inn units
# join the outer ones over the gates and have no riser, so that the latch nmos can reach down
# over them.
set yinp 8.7
set yinn 9.15
hw metal2 [expr {[sx xmin 2] - 0.15}] [expr {[sx xmin 16] + 0.15}] $yinp
hw metal2 [expr {[sx xmin 4] - 0.15}] [expr {[sx xmin 14] + 0.15}] $yinn
foreach {f net} {1 inp 3 inn 5 inn 7 inp 9 inp 11 inn 13 inn 15 inp} {
    set x [sx xmin [expr {$f + 1}]]
    rect metal1 [expr {$x - 0.335}] $GY0(xmin) [expr {$x + 0.335}] $GY1(xmin)
    if {$f == 5 || $f == 11} { continue }
    set yl [expr {$net eq "inp" ? $yinp : $yinn}]
    vw metal1 $x $GY0(xmin) [expr {$yl + 0.15}] 0.26
    v1 $x $yl v h
}
foreach {a b} {4 6 12 14} { rect metal1 [sx xmin $a] $GY0(xmin) [sx xmin $b] $GY1(xmin) }
# dummies: gate tied to the end strip, which drops on metal3 to the vss rail over the tail's gate
foreach {f s} {0 0 17 18} {
    set xs [sx xmin $s]
    v12c $xs $ybot
    vw metal3 $xs $yR1 $ybot
    v12 $xs $yR1 h v
    set xg [expr {([sx xmin $f] + [sx xmin [expr {$f + 1}]]) / 2.0}]
    vw metal1 $xs [expr {$CY1(xmin) - 0.1}] $GY1(xmin) 0.26
    rect metal1 [expr {min($xs, $xg) - 0.13}] $GY0(xmin) [expr {max($xs, $xg) + 0.13}] $GY1(xmin)
}
# tail bar to the pair's tail bar
foreach x {-2.3 2.3} {
    v2 $x $ytb h v
    v2 $x $ytail h v
    vw metal3 $x $ytb $ytail
}

# Latch nmos (xmln1 left, xmln2 right) and pmos (xmlp1, xmlp2) stacked as two inverters. Each has
# two fingers with its output (lp or ln) on the middle strip, so one metal3 riser joins the nmos
# and pmos outputs; the nmos outer strips are dp (or dn), the pmos outer strips vdd.
# The two inverters sit 2.2 um apart, so that the cross-coupling wires are short.
set xl 1.1
fet xmln1 sg13_lv_nmos 1.5 0.13 2 -$xl 9.75 top
fet xmln2 sg13_lv_nmos 1.5 0.13 2 $xl 9.75 top
fet xmlp1 sg13_lv_pmos 1 0.13 2 -$xl 12.3 bot
fet xmlp2 sg13_lv_pmos 1 0.13 2 $xl 12.3 bot
tie xmlp1 [strips xmlp1 d] $yR2
tie xmlp2 [strips xmlp2 d] $yR2
foreach {n p s} {xmln1 xmlp1 -1 xmln2 xmlp2 1} {
    set x [expr {$s * $xl}]
    # gates: nmos and pmos gate bars joined through the gap, beside the output riser
    vw metal1 [expr {$x + $s * 0.25}] $GY0($n) $GY1($p) 0.16
    # output: middle strips joined by a metal3 riser
    v12 $x 10.2 v v
    vw metal3 $x 10.2 12.38
    v12 $x 12.38 v v
    # sources to dp (or dn): outer strips on a metal2 bar, down to the pair's bar on metal3
    bar $n [strips $n d] 9.68
    set xo [sx $n [expr {$s < 0 ? 2 : 0}]]
    v2 $xo 9.68 h v
    vw metal3 $xo [expr {$s < 0 ? $ydp : $ydn}] 9.68
    v2 $xo [expr {$s < 0 ? $ydp : $ydn}] h v
}
# Cross-coupling through the gap, on two levels so that lp and ln do not run side by side:
# lp on metal2 at 10.95 to a landing on the right gates' metal1, ln on metal4 at 11.36 down to
# the left gates. Each landing sits between the axis and the riser of the other output.
rect metal1 0.45 $GY0(xmln2) [expr {$xl + 0.33}] 11.055
hw metal2 [expr {-$xl - 0.15}] 0.75 10.95
v2 -$xl 10.95 h v
v1 0.6 10.95 h h 0.21
rect metal1 [expr {-$xl - 0.33}] 11.245 -0.4 $GY1(xmlp1)
v1 -0.55 11.36 h h 0.21
v2 -0.55 11.36 h v
hw metal2 -0.91 -0.19 11.36
sq metal3 -0.55 11.36
v3 -0.55 11.36 v h
v3 $xl 11.36 v h
hw metal4 -0.7 [expr {$xl + 0.15}] 11.36
# Reset devices: xmrl beside the latch pmos (drain lp or ln), xmrd outside it (drain dp or dn).
# Their gates sit 0.2 um under the latch pmos's, so that xmrl's 1.2 um clears the vdd rail's taps.
set yrg 11.38
fet xmrl1 sg13_lv_pmos 1.2 0.13 1 -2.865 [expr {$yrg + [gateoff 1.2]}] bot 1
fet xmrl2 sg13_lv_pmos 1.2 0.13 1 2.865 [expr {$yrg + [gateoff 1.2]}] bot 0
fet xmrd1 sg13_lv_pmos 0.8 0.13 3 -4.485 [expr {$yrg + [gateoff 0.8]}] bot 0
fet xmrd2 sg13_lv_pmos 0.8 0.13 3 4.485 [expr {$yrg + [gateoff 0.8]}] bot 1
foreach n {xmrl1 xmrl2 xmrd1 xmrd2} { tie $n [strips $n s] $yR2 }
# xmrl drains to the latch outputs
foreach n {xmrl1 xmrl2} p {xmlp1 xmlp2} s {-1 1} {
    set xd [sx $n 0]
    v1 $xd 12.38 v h
    hw metal2 [expr {min($xd, $s*$xl) - 0.15}] [expr {max($xd, $s*$xl) + 0.15}] 12.38
}
# xmrd drains to dp and dn: a bar, then a metal3 riser down to the pair's bar
foreach n {xmrd1 xmrd2} ybar [list $ydp $ydn] s {-1 1} {
    bar $n [strips $n d] 12.2
    set x [sx $n 2]
    v2 $x 12.2 h v
    vw metal3 $x $ybar 12.2
    v2 $x $ybar h v
    hw metal2 [expr {$s * 4.4}] [expr {$s * 2.4}] $ybar
}
# ck to the reset gates and the tail gate from two trunks at x = +-5.75
set xck 5.75
foreach s {-1 1} n {xmrd1 xmrd2} m {xmrl1 xmrl2} {
    set xt [expr {$s * $xck}]
    set xa [expr {$s > 0 ? $GX0($m) : $GX1($m)}]
    rect metal1 [expr {min($xt, $xa) - 0.15}] $GY0($n) [expr {max($xt, $xa)}] $GY1($n)
    v12 $xt [gy $n] h v
    set xe [expr {$s * 4.1}]
    rect metal1 [expr {min($s*3.5, $xe)}] $GY0(xmtail) [expr {max($s*3.5, $xe)}] $GY1(xmtail)
    v1 $xe [gy xmtail] h h 0.21
    hw metal2 [expr {min($xt, $xe) - 0.15}] [expr {max($xt, $xe) + 0.15}] [gy xmtail]
    v2 $xt [gy xmtail] h v
    vw metal3 $xt 4.0 [gy $n]
}

# SR LATCH
# pmos row, gates up: xmsp1p xmqu xmkqp | xmkbp xmbu xmsn1p; nmos row, gates down:
# xmsp1n xmbd xmkqn | xmkbn xmqd xmsn1n. lpb and lnb stay on their own side; q crosses from the
# left pmos to the right nmos on metal2 at yq, qb from the right pmos to the left nmos at yqb.
set ypg 15.55
set yng 17.25
set yq [expr {$ypg + 0.41}]
set yqb [expr {$yng - 0.48}]
proc srfet {name type w x flip} {
    global ypg yng
    if {$type eq "sg13_lv_pmos"} {
        fet $name $type $w 0.13 1 $x [expr {$ypg - [gateoff $w]}] top $flip
    } else {
        fet $name $type $w 0.13 1 $x [expr {$yng + [gateoff $w]}] bot $flip
    }
}
# Every device's drain (strip 0) faces the axis.
srfet xmsp1p sg13_lv_pmos 0.75 -3.35 1
srfet xmqu   sg13_lv_pmos 1.5 -2.0  1
srfet xmkqp  sg13_lv_pmos 0.15 -0.65 1
srfet xmkbp  sg13_lv_pmos 0.15 0.65 0
srfet xmbu   sg13_lv_pmos 1.5 2.0  0
srfet xmsn1p sg13_lv_pmos 0.75 3.35 0
srfet xmsp1n sg13_lv_nmos 0.45 -3.35 1
srfet xmbd   sg13_lv_nmos 1.2 -2.0  1
srfet xmkqn  sg13_lv_nmos 0.15 -0.65 1
srfet xmkbn  sg13_lv_nmos 0.15 0.65 0
srfet xmqd   sg13_lv_nmos 1.2 2.0  0
srfet xmsn1n sg13_lv_nmos 0.45 3.35 0
foreach n {xmsp1p xmqu xmkqp xmkbp xmbu xmsn1p} { tie $n [list [sx $n 1]] $yR2 }
foreach n {xmsp1n xmbd xmkqn xmkbn xmqd xmsn1n} { tie $n [list [sx $n 1]] $yR3 }
# gates: the lpb and lnb inverters' gates joined through the gap; lp and ln land beside them
foreach s {-1 1} a {xmsp1p xmsn1p} b {xmsp1n xmsn1n} c {xmqu xmbu} r {xmrl1 xmrl2} {
    set xg [expr {$s * 3.35}]
    vw metal1 $xg $GY0($a) $GY1($b) 0.16
    rect metal1 [expr {min($xg, $s*2.0) - 0.08}] $GY0($a) [expr {max($xg, $s*2.0) + 0.08}] $GY1($a)
    set xr [sx $r 0]
    vw metal2 $xr 12.38 [expr {$ypg + 0.05}]
    v1 $xr [expr {$ypg + 0.05}] h v 0.21
}
# keeper gates, joined through the gap
foreach n {xmkqp xmkbp} m {xmkqn xmkbn} x {-0.65 0.65} { vw metal1 $x $GY0($n) $GY1($m) 0.16 }
# output lines
hw metal2 -1.895 1.895 $yq
hw metal2 -1.895 1.895 $yqb
v1 0.65 $yq h h 0.21
v1 -0.65 $yqb h h 0.21
# lpb and lnb: pmos to nmos drain, then across to the far driver's gate
foreach s {-1 1} a {xmsp1p xmsn1p} b {xmsp1n xmsn1n} d {xmbd xmqd} {
    set x [sx $a 0]
    v1 $x [cyc $a] v v
    v1 $x [expr {$yng + 0.44}] v v
    vw metal2 $x [cyc $a] [expr {$yng + 0.44}]
    hw metal2 [expr {min($x, $s*2.0) - 0.1}] [expr {max($x, $s*2.0) + 0.1}] [gy $d]
    v1 [expr {$s*2.0}] [gy $d] h h 0.21
}
# drains on the near line by metal2, on the far line by metal3 over the near one
# (the nmos drivers' drains go by metal3, clear of the lpb and lnb wires)
set ykp [expr {$ypg - 0.44}]
set ykn [expr {$yng + 0.44}]
foreach {n y0 line} [list xmqu [cyc xmqu] $yq  xmkqp $ykp $yq  xmkbn $ykn $yqb  xmbd 0 $yqb \
                          xmbu [cyc xmbu] $yqb xmkbp $ykp $yqb xmkqn $ykn $yq  xmqd 0 $yq] {
    set x [sx $n 0]
    set near [expr {($y0 < ($ypg + $yng) / 2.0) == ($line == $yq) && $y0 != 0}]
    if {$y0 == 0} { set y0 [cyc $n] }
    if {$near} {
        v1 $x $y0 v v
        vw metal2 $x $y0 $line
    } elseif {$n eq "xmbu"} {
        # xmqd's riser holds this column, so xmbu's rises 0.445 um nearer the axis
        v1 $x $y0 v v
        hw metal2 1.15 [expr {$x + 0.15}] $y0
        v2 1.3 $y0 h v
        vw metal3 1.3 $y0 $line
        v2 1.3 $line h v
    } else {
        v12 $x $y0 v v
        vw metal3 $x $y0 $line
        v2 $x $line h v
    }
}

# CLOCK BUFFER
# Inverters as pmos over nmos columns with their gates joined through the gap: xmc1 (clk to
# clkb), xmc2 (clkb to ck), the transmission gate xmtg (clk to clkd), xmc3 (clkd to ckb).
# Their fingers are 1.5 um, taller than the trim switches beside them. Their gate lines (ycgp,
# ycgn) sit 0.5 um under the switches', with the vdd rail and the trim bus lowered to suit. The
# trimb5 inverter keeps the switches' lines (ypc, ync, ygap).
set ypc 1.25
set ync 3.5
set ygap 2.37
set ycgp 1.47
set ycgn 2.28
set ycgap 1.87
set ycp [expr {$ycgp - [gateoff 1.5]}]
set ycn [expr {$ycgn + [gateoff 1.5]}]
fet xmc1p sg13_lv_pmos 1.5 0.13 6 -7.72 $ycp top
fet xmc1n sg13_lv_nmos 1.5 0.13 3 -7.72 $ycn bot
fet xmc2p sg13_lv_pmos 1.5 0.13 12 -2.23 $ycp top
fet xmc2n sg13_lv_nmos 1.5 0.13 6 -2.23 $ycn bot
fet xmtgp sg13_lv_pmos 1.5 0.13 3 2.5 $ycp top
fet xmtgn sg13_lv_nmos 1.125 0.13 2 2.5 [expr {$ycgn + [gateoff 1.125]}] bot
fet xmc3p sg13_lv_pmos 1.5 0.13 10 6.7 $ycp top
fet xmc3n sg13_lv_nmos 1.5 0.13 5 6.7 $ycn bot
foreach n {xmc1p xmc2p xmc3p} { tie $n [strips $n s] $yR0 }
foreach n {xmc1n xmc2n xmc3n} { tie $n [strips $n s] $yR1 }
# inverter gates joined through the gap, drains on metal2 bars joined by a metal2 riser
foreach {p n xg xd} {xmc1p xmc1n -8.2 -7.465 xmc2p xmc2n -3.0 -1.21 xmc3p xmc3n 6.7 7.465} {
    vw metal1 $xg $GY0($p) $GY1($n) 0.16
    bar $p [strips $p d] $ycp
    bar $n [strips $n d] $ycn
    vw metal2 $xd $ycp $ycn
}
# clkb to the second inverter's gate
hw metal2 -7.565 -2.85 $ycgap
v1 -3.0 $ycgap h h 0.21
# ck: up from the nmos bar to a metal4 line, over to the two trunks
v2 -1.2 $ycn h v
v3 -1.2 4.0 v h
vw metal3 -1.2 $ycn 4.0
hw metal4 [expr {-$xck - 0.15}] [expr {$xck + 0.15}] 4.0
foreach s {-1 1} { v3 [expr {$s * $xck}] 4.0 v h; vw metal3 [expr {$s * $xck}] 4.0 5.0 }
# transmission gate: clk on the outer strips (the pmos's drain bar at ytgd, the nmos's two drains
# each on a riser), clkd on the pmos's source bar at ytgs and the nmos's middle strip
set ytgd [expr {$ycp - 0.25}]
set ytgs [expr {$ycp + 0.25}]
bar xmtgp [strips xmtgp d] $ytgd
hw metal2 2.6 3.16 $ytgd
bar xmtgp [strips xmtgp s] $ytgs
foreach x [list [sx xmtgn 0] [sx xmtgn 2]] {
    v12c $x [cyc xmtgn]
    v2 $x $ytgd h v
    vw metal3 $x $ytgd [cyc xmtgn]
}
v12c [sx xmtgn 1] [cyc xmtgn]
v2 [sx xmtgn 1] $ytgs h v
vw metal3 [sx xmtgn 1] $ytgs [cyc xmtgn]
# clkd to the third inverter's gate on metal4
v3 [sx xmtgn 1] $ycgap v h
hw metal4 2.35 6.85 $ycgap
v123 6.7 $ycgap
# clk from the first inverter's gate to the transmission gate, on metal3 under the vdd rail
set yclk [expr {$yR0 - 0.5}]
v12 -8.2 $ycgap h v 0.21
vw metal3 -8.2 $yclk $ycgap
hw metal3 -8.3 [expr {[sx xmtgn 0] + 0.1}] $yclk
vw metal3 [sx xmtgn 0] $yclk $ytgd
# transmission gate's own gates: the pmos to vss, the nmos to vdd
rect metal1 3.2 $GY0(xmtgp) 3.75 $GY1(xmtgp)
v12 3.6 [gy xmtgp] h v 0.21
vw metal3 3.6 [gy xmtgp] $yR1
v12 3.6 $yR1 h v
rect metal1 1.15 $GY0(xmtgn) 2.2 $GY1(xmtgn)
v12 1.3 [gy xmtgn] h v 0.21
vw metal3 1.3 $yR0 [gy xmtgn]
v12 1.3 $yR0 h v

# OFFSET TRIM
# Each side's varactors (l = 0.2 um, one finger each) stand in one row, mirrored about its centre:
#   b4a b3a b2a b1a b0 b1b b2b b3b b4b   (outer to inner)
# so every bit's two halves share a centroid with b0. Their gates meet on one metal1 bar at the
# top, which joins the core's dp (or dn) bar through a metal3 spine; a vss metal3 shield stands
# between the spine and the ck trunk. Each device's two strips meet on a metal1 bar below it, which
# drops on metal3 to its bit's metal2 track; each track drops to its switch in the clock rows.
set ygv 9.8
set ybv 6.51
set ytrack [dict create 4 4.77 3 5.18 2 5.59 1 6.0]
# name bit width centre (outer to inner, distances from the axis)
set bank {
    a4 4 2.62 17.33  a3 3 1.34 16.11  a2 2 0.7 14.89  a1 1 0.34 13.64  z0 0 0.31 12.36
    b1 1 0.34 11.08  b2 2 0.7 9.83   b3 3 1.34 8.61   b4 4 2.62 7.39
}
# switch column centres (b0's is set under b0's drop below) and the switch nmos width a finger,
# bits 0 to 4 (bit 4 has two fingers)
set swx [dict create 4 10.3 3 13.05 2 14.35 1 15.65]
set wsw {0.15 0.15 0.3 0.6 0.6}
foreach s {-1 1} side {p n} {
    set xl0 {}
    set drops [dict create]
    foreach {h b w xa} $bank {
        set name xmv$side$h
        fet $name sg13_lv_nmos $w 0.2 1 [expr {$s * $xa}] [expr {$ygv - [gateoff $w]}] top [expr {$s > 0}]
        set xs [lsort -real $X($name)]
        tie $name $xs $ybv
        rect metal1 [expr {[lindex $xs 0] - 0.13}] [expr {$ybv - 0.08}] [expr {[lindex $xs end] + 0.13}] [expr {$ybv + 0.08}]
        lappend xl0 $GX0($name) $GX1($name)
        # drop on the strip away from the axis for the outer half, towards it for the inner
        set xd [expr {$h eq "a4" || $h eq "a3" ? [lindex $xs [expr {$s < 0 ? 0 : 1}]] : [lindex $xs [expr {$s < 0 ? 1 : 0}]]}]
        dict lappend drops $b $xd
        v12 $xd $ybv h v 0.21
        if {$b == 0} {
            vw metal3 $xd 3.26 $ybv
        } else {
            set yt [dict get $ytrack $b]
            vw metal3 $xd $yt $ybv
            v2 $xd $yt h v
        }
    }
    # gate bar of the row, out to the spine
    set xl0 [lsort -real $xl0]
    rect metal1 [expr {min([lindex $xl0 0], $s*6.57) - ($s < 0 ? 0.15 : 0)}] [expr {$ygv - 0.08}] \
        [expr {max([lindex $xl0 end], $s*6.57) + ($s > 0 ? 0.15 : 0)}] [expr {$ygv + 0.08}]
    v12n [expr {$s * 6.57}] $ygv
    vw metal3 [expr {$s * 6.57}] [expr {$s < 0 ? $ydp : $ydn}] $ygv
    set ycore [expr {$s < 0 ? $ydp : $ydn}]
    hw metal2 [expr {min($s*6.57, $s*4.4) - 0.15}] [expr {max($s*6.57, $s*4.4) + 0.15}] $ycore
    v2 [expr {$s * 6.57}] $ycore h v
    # shield, vss from the rail below
    v12 [expr {$s * 6.16}] $yR1 h v
    vw metal3 [expr {$s * 6.16}] $yR1 9.4

    # Switches: for each bit a pmos (to vdd) over an nmos (to the side's sign rail, trim5 for dp
    # and trimb5 for dn) in the clock rows, gates joined through the gap and taken down to the trim
    # bus below the vdd rail; the drains meet on metal2 and rise on metal3 to the bit's track.
    set xss {}
    # b0's switch stands right under b0's drop
    dict set swx 0 [expr {abs([dict get $drops 0]) - 0.285}]
    foreach k {4 0 3 2 1} {
        set xc [expr {$s * [dict get $swx $k]}]
        set w [lindex $wsw $k]
        set nf [expr {$k == 4 ? 2 : 1}]
        fet xmd$side$k sg13_lv_nmos $w 0.13 $nf $xc [expr {2.78 + [gateoff $w]}] bot [expr {$s > 0}]
        fet xmu$side$k sg13_lv_pmos 0.15 0.13 1 $xc [expr {1.97 - [gateoff 0.15]}] top [expr {$s > 0}]
        tie xmu$side$k [list [sx xmu$side$k 1]] $yR0
        set xdn [sx xmd$side$k 0]
        set xdp [sx xmu$side$k 0]
        v1 $xdp 1.5 v v
        v12 $xdn 3.26 v v
        rect metal2 [expr {min($xdn, $xdp) - 0.13}] 1.5 [expr {max($xdn, $xdp) + 0.13}] 3.26
        if {$nf == 2} {
            set xd2 [sx xmd$side$k 2]
            v1 $xd2 3.26 v h
            hw metal2 [expr {min($xdn, $xd2)}] [expr {max($xdn, $xd2)}] 3.26
        }
        if {$k != 0} {
            set yt [dict get $ytrack $k]
            vw metal3 $xdn 3.26 $yt
            v2 $xdn $yt h v
            set xt [concat [dict get $drops $k] $xdn]
            hw metal2 [expr {[tcl::mathfunc::min {*}$xt] - 0.15}] [expr {[tcl::mathfunc::max {*}$xt] + 0.15}] $yt
        } else {
            set xb0 [dict get $drops 0]
            if {abs($xb0 - $xdn) > 0.01} { error "b0's drop at $xb0 misses its switch drain at $xdn" }
        }
        # gate: joined through the gap, a stub to the source side, down to the bus
        vw metal1 $xc $GY0(xmu$side$k) $GY1(xmd$side$k) 0.16
        set xr [expr {$xc - $s * 0.45}]
        rect metal1 [expr {min($xc, $xr) - 0.1}] [expr {$ygap - 0.105}] [expr {max($xc, $xr) + 0.1}] [expr {$ygap + 0.105}]
        v12c $xr $ygap h 0.21
        set yk [expr {$ybus - 0.41 * $k}]
        vw metal3 $xr $yk $ygap
        v2 $xr $yk h v
        # source to the side's sign rail line
        foreach xs [strips xmd$side$k s] {
            vw metal1 $xs $CY1(xmd$side$k) 4.08 0.26
            v1 $xs 3.95 h h
            lappend xss $xs
        }
    }
    set xss [lsort -real $xss]
    hw metal2 [expr {[lindex $xss 0] - 0.15}] [expr {[lindex $xss end] + 0.15}] 3.95
}
# trim bus below the vdd rail: trim0 at the top, trim5 at the bottom
for {set k 0} {$k < 6} {incr k} { hw metal2 -19.0 19.0 [expr {$ybus - 0.41 * $k}] }
# trim5: the dp side's sign line down to the bus at the left end
set xt5 [expr {-[dict get $swx 1] - 0.75}]
hw metal2 $xt5 [expr {-[dict get $swx 1] + 0.5}] 3.95
v2 $xt5 3.95 h v
vw metal3 $xt5 [expr {$ybus - 2.05}] 3.95
v2 $xt5 [expr {$ybus - 2.05}] h v

# trimb5 inverter (xmsn, xmsp) in the clock rows at the right end, beside the dn side's switches
set xi 18.0
fet xmsp sg13_lv_pmos 1 0.13 2 $xi $ypc top
fet xmsn sg13_lv_nmos 1 0.13 5 $xi $ync bot
tie xmsp [strips xmsp s] $yR0
tie xmsn [strips xmsn s] $yR1
bar xmsp [strips xmsp d] $ypc
bar xmsn [strips xmsn d] $ync
vw metal2 [expr {$xi - 0.3}] $ypc 4.05
vw metal1 $xi $GY0(xmsp) $GY1(xmsn) 0.26
# input from the bus
rect metal1 16.3 [expr {$ygap - 0.105}] $xi [expr {$ygap + 0.105}]
v12c 16.4 $ygap h 0.21
vw metal3 16.4 [expr {$ybus - 2.05}] $ygap
v2 16.4 [expr {$ybus - 2.05}] h v
# output to the dn side's sign line
hw metal2 [expr {[dict get $swx 1] - 0.5}] [expr {$xi - 0.2}] 3.95

# SUPPLIES
# vdd rails joined on metal3 at both ends, vss rails likewise just inside them
foreach s {-1 1} {
    set xv [expr {$s * 19.8}]
    v12 $xv $yR0 h v
    v12 $xv $yR2 h v
    vw metal3 $xv $yR0 $yR2
    set xg [expr {$s * 19.35}]
    v12 $xg $yR1 h v
    v12 $xg $yR3 h v
    vw metal3 $xg $yR1 $yR3
}

# PORTS
portlabel inp metal2 -3.6 $yinp
portlabel inn metal2 2.6 $yinn
portlabel clk metal3 -5.0 $yclk
portlabel trim0 metal2 -18.9 [expr {$ybus - 0.41 * 0}]
portlabel trim1 metal2 -18.9 [expr {$ybus - 0.41 * 1}]
portlabel trim2 metal2 -18.9 [expr {$ybus - 0.41 * 2}]
portlabel trim3 metal2 -18.9 [expr {$ybus - 0.41 * 3}]
portlabel trim4 metal2 -18.9 [expr {$ybus - 0.41 * 4}]
portlabel trim5 metal2 -18.9 [expr {$ybus - 0.41 * 5}]
portlabel q metal2 0 $yq
portlabel qb metal2 0 $yqb
portlabel ck metal4 0 4.0
portlabel ckb metal2 7.465 $ycgap
portlabel vdd metal1 0 $yR0
portlabel vss metal1 0 $yR1

select top cell
gds write $out
# A caller that sources this script to look at the cell sets keep_open first.
if {![info exists keep_open]} { quit -noprompt }
