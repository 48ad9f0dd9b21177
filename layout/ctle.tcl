# Cutos CTLE, drawn in Magic for IHP SG13G2; one layout serves both stages.
# Every device comes from the kit's own generators (sg13g2::sg13_lv_nmos and _pmos, rppd, rsil,
# cap_cmim); the wires are rectangles placed here. The netlist it must match is blocks/ctle.spice.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/ctle.tcl             (CTLE_GDS names the GDS it writes; make layout runs it)
#
# Floorplan, top to bottom, mirrored about x = 0 where the circuit is (p side on the left):
#   vdd rail | loads | output bars | input pair, a neutralisation cap at each end | input lines
#   | cap field: rows b2, b1, then b0 either side of cdeg
# Under the cap field lie the tails, the boost switches, rpar, rdeg, the tail resistors and the
# bias. Top plates (TopMetal1) are srcp or srcn, bottom plates (Metal5) the switch nodes.
# Metal2 runs mostly horizontal, metal3 vertical, metal4 to the bottom plates.

set out [expr {[info exists env(CTLE_GDS)] ? $env(CTLE_GDS) : "ctle.gds"}]
units microns
drc off
# start from nothing: a ctle.mag left in the working folder would be read instead
if {[file exists ctle.mag]} { error "ctle.mag exists in [pwd]; run from an empty folder" }
load ctle -force

# DRAWING PRIMITIVES
# Coordinates in microns, snapped to the 5 nm grid.
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0, $x1)}]] [g [expr {min($y0, $y1)}]] [g [expr {max($x0, $x1)}]] [g [expr {max($y0, $y1)}]]
    paint $layer
}
proc hw {layer x0 x1 y {w 0.2}} { rect $layer $x0 [expr {$y - $w/2}] $x1 [expr {$y + $w/2}] }
proc vw {layer x y0 y1 {w 0.2}} { rect $layer [expr {$x - $w/2}] $y0 [expr {$x + $w/2}] $y1 }
proc sq {layer x y {s 0.4}} { rect $layer [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}] }
proc portlabel {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make
}
# Via stack from metal lo to metal hi, a landing of minimum area on each metal. TopVia1 (via5)
# is drawn 0.62 um wide, the cut with its Metal5 border, under a TopMetal1 pad of minimum width.
proc stk {x y lo hi} {
    for {set k $lo} {$k <= [expr {min($hi, 5)}]} {incr k} { sq metal$k $x $y }
    for {set k $lo} {$k < [expr {min($hi, 5)}]} {incr k} { sq via$k $x $y 0.2 }
    if {$hi == 6} {
        sq metal6 $x $y 1.64
        sq via5 $x $y 0.62
    }
}
# via1 on a device strip
proc v1 {x y} { rect metal1 [expr {$x-0.13}] [expr {$y-0.175}] [expr {$x+0.13}] [expr {$y+0.175}]; sq metal2 $x $y; sq via1 $x $y 0.2 }

# DEVICES
# fet places one generated transistor centred on x, with its source and drain contacts centred on
# height y, and records its strips X (left to right, or right to left when flipped), the span of
# those contacts (CY0, CY1) and of its gate contacts (GY0, GY1).
proc fet {name type w l nf x y {gate top} {flip 0} {conn 0}} {
    global X CY0 CY1 GY0 GY1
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
    load ctle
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
}
proc sx {name i} { global X; return [lindex $X($name) $i] }
proc gx {name i} { global X; return [expr {([lindex $X($name) $i] + [lindex $X($name) [expr {$i + 1}]]) / 2.0}] }
proc gy {name} { global GY0 GY1; return [expr {($GY0($name) + $GY1($name)) / 2.0}] }
# strips in metal1 to height y
proc tie {name xs y} {
    global CY0 CY1
    foreach x $xs {
        if {$y < $CY0($name)} { vw metal1 $x $y $CY0($name) 0.26 } else { vw metal1 $x $CY1($name) $y 0.26 }
    }
}
# metal2 bar over strips
proc bar {xs y {w 0.3}} {
    foreach x $xs { v1 $x $y }
    set xs [lsort -real $xs]
    hw metal2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $y $w
}
# gate contacts i0 to i1 joined
proc gbar {name i0 i1} {
    global GY0 GY1
    set xa [gx $name $i0]; set xb [gx $name $i1]
    rect metal1 [expr {min($xa, $xb) - 0.13}] $GY0($name) [expr {max($xa, $xb) + 0.13}] $GY1($name)
}

# A resistor centred on x y, upright or turned (heads left and right). HEAD is the distance from
# its centre to each head's metal2. Magic leaves EXTBlock out of the GDS for rppd, so each rppd
# cell carries its outline (0.18 um over the poly) as a mask hint. The hint goes on the device's
# own cell because Magic writes only the first rectangle of a cell's hint.
proc res {name type w l x y {turned 0}} {
    global HEAD
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l m 1 nx 1 guard 0 bar 0 doports 0]
    if {$type eq "rppd"} {
        load $cell
        select clear
        set a [format %.3f [expr {$w / 2.0 + 0.18}]]
        set b [format %.3f [expr {$l / 2.0 + 0.61}]]
        property MASKHINTS_EXTBLOCK "-$a -$b $a $b"
    }
    load ctle
    getcell $cell [expr {$turned ? 90 : 0}] child 0 0 parent $x $y
    identify $name
    set HEAD($name) [expr {$l / 2.0 + ($type eq "rppd" ? 0.24 : 0.2)}]
}
# MIM of side w centred on x y: its Metal5 plate is 0.6 um larger on each side, its TopMetal1
# 0.2 um smaller on each side.
proc cap {name w x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w nx 1 ny 1 doports 0]
    load ctle
    getcell $cell child 0 0 parent $x $y
    identify $name
}
# substrate tap rail
proc prail {x0 x1 y} {
    rect metal1 $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    rect psd [expr {$x0+0.1}] [expr {$y-0.15}] [expr {$x1-0.1}] [expr {$y+0.15}]
    rect psc [expr {$x0+0.17}] [expr {$y-0.08}] [expr {$x1-0.17}] [expr {$y+0.08}]
}

# INPUT PAIR
# Units of two fingers about their drain in the order A B B A A B B A (A = xminp), in five islands
# on one 0.68 um finger grid, with an off dummy finger at each end. Strips of each island:
set pairnets {
    {vss srcp outn srcp}
    {srcn outp srcn outp srcn}
    {srcp outn srcp outn srcp}
    {srcn outp srcn outp srcn}
    {srcp outn srcp vss}
}
set ypair 8.0
set yinp 3.85
set yinn 3.15
set ysrcp 5.15
set ysrcn 5.85
set youtp 11.75
set youtn 13.05
set xc -7.48
set strips [dict create]
set island 0
foreach nets $pairnets {
    set nf [expr {[llength $nets] - 1}]
    set name xmpair$island
    fet $name sg13_lv_nmos 6.25 0.3 $nf [expr {$xc + 0.34 * $nf}] $ypair bot
    set xc [expr {$xc + 0.68 * ($nf + 1)}]
    foreach net $nets x $X($name) { dict lappend strips $net $x }
    # gates to the island's input line
    set gnet [expr {[lindex $nets 1] eq "srcp" || [lindex $nets 0] eq "srcp" ? "inp" : "inn"}]
    set i0 [expr {[lindex $nets 0] eq "vss" ? 1 : 0}]
    set i1 [expr {[lindex $nets end] eq "vss" ? $nf - 2 : $nf - 1}]
    gbar $name $i0 $i1
    set xg [gx $name $i0]
    set yl [expr {$gnet eq "inp" ? $yinp : $yinn}]
    vw metal1 $xg $yl $GY1($name) 0.26
    v1 $xg $yl
    incr island
}
# dummies to vss
set ypt 2.3
foreach name {xmpair0 xmpair4} i {0 3} f {0 2} {
    set xs [sx $name $i]
    vw metal1 $xs $ypt $CY1($name) 0.26
    set xg [gx $name $f]
    rect metal1 [expr {min($xs, $xg) - 0.13}] $GY0($name) [expr {max($xs, $xg) + 0.13}] $GY1($name)
}
prail -9.0 9.0 $ypt
# source bars, drain bars above the islands
bar [dict get $strips srcp] $ysrcp 0.4
bar [dict get $strips srcn] $ysrcn 0.4
foreach net {outp outn} y [list $youtp $youtn] {
    foreach x [dict get $strips $net] { vw metal1 $x $CY1(xmpair0) [expr {$y + 0.175}] 0.26 }
    bar [dict get $strips $net] $y 0.4
}
# input lines
hw metal2 -10.8 7.6 $yinp 0.3
hw metal2 -7.6 10.8 $yinn 0.3

# LOADS
set ylh 14.1
foreach name {xrloadn xrloadp} s {-1 1} y [list $youtn $youtp] {
    res $name rppd 10 10.12 [expr {$s * 5.6}] [expr {$ylh + 5.30}]
    set x [expr {$s * 3.0}]
    stk $x $ylh 2 3
    stk $x $y 2 3
    vw metal3 $x $y $ylh 0.3
}
set yvdd [expr {$ylh + 2 * 5.30}]
for {set x -10.1} {$x <= 10.2} {set x [expr {$x + 0.8}]} {
    if {abs($x) > 0.9} { sq via2 $x $yvdd 0.2 }
}
rect metal2 -10.53 [expr {$yvdd - 0.185}] 10.53 [expr {$yvdd + 0.185}]
rect metal3 -32.0 [expr {$yvdd - 0.8}] 10.6 [expr {$yvdd + 0.8}]

# NEUTRALISATION
# cnp at the left end of the pair, cnn at the right. Each output bar reaches its cap's top plate
# through a stack at the bar's end, and each input line rises to the bottom plate away from the
# outputs.
set xn 10.6
foreach name {xcnp xcnn} s {-1 1} yo [list $youtp $youtn] yi [list $yinp $yinn] {
    set x [expr {$s * $xn}]
    cap $name 2.6 $x $ypair
    hw metal2 0 [expr {$x + $s * 0.2}] $yo 0.4
    stk $x $yo 2 6
    rect metal6 [expr {$x - 0.82}] [expr {$ypair - 1.1}] [expr {$x + 0.82}] $yo
    stk $x $yi 2 3
    vw metal3 $x $yi 6.4 0.3
    stk $x 6.4 3 5
}

# CAP FIELD
# The top plates of each side join on a TopMetal1 spine that rises to the side's source bar.
# cdeg's top plate meets b0p's, and its bottom plate reaches b0n's top plate through a TopVia1
# on a tab between the two. The b2 and b1 bottom plates, both wider than 10 um, face each other
# over 20.2 um, so they stand 0.7 um apart (the kit's rule Mn.f asks 0.6 um beside a line wider
# than 10 um over a run of more than 10 um).
set xsp 23.4
foreach s {-1 1} side {p n} {
    cap xcb2$side 26.8 [expr {$s * 17.0}] -13.55
    cap xcb1$side 19 [expr {$s * 13.1}] -38.35
    cap xcb0$side 13.4 [expr {$s * 22.3}] -56.0
    rect metal6 [expr {$s * 21.0}] -50.0 [expr {$s * 24.1}] [expr {($s < 0 ? $ysrcp : $ysrcn) + 0.82}]
    stk [expr {$s * $xsp}] [expr {$s < 0 ? $ysrcp : $ysrcn}] 2 6
}
hw metal2 -$xsp 0 $ysrcp 0.4
hw metal2 0 $xsp $ysrcn 0.4
cap xcdeg 24.5 0 -61.55
rect metal6 -16.0 -57.5 -12.0 -54.5
rect metal5 12.85 -56.31 14.77 -55.69
sq via5 14.46 -56.0 0.62
rect metal6 13.75 -57.5 16.2 -54.5

# TAILS
# Rows of 29 fingers in the order A B B A from the top (A = xmtailp), with an off dummy finger at
# both ends. Odd strips are drains, even strips sources. The A rows run to the trunks at the left
# and the B rows to those at the right. Rows 2 and 3 face each other with their gates, which share
# one bar.
set xbias 22.3
set xtl 24.6
set tailrows {xmtail1 -7.6 top -1 1 xmtail2 -19.2 bot 1 1 xmtail3 -30.2 top 1 0 xmtail4 -41.8 bot -1 1}
proc tailrow {name y gate s stub} {
    global X GY0 GY1 CY0 CY1 xsp xtl xbias
    fet $name sg13_lv_nmos 10 0.8 31 0 $y $gate
    set ygb [gy $name]
    gbar $name 1 29
    if {$stub} {
        v1 [gx $name 29] $ygb
        hw metal2 [gx $name 29] $xbias $ygb 0.4
        stk $xbias $ygb 2 3
    }
    # dummies to vss
    set yr [expr {$y + ($gate eq "top" ? -5.8 : 5.8)}]
    foreach i {0 31} f {0 30} {
        set xs [sx $name $i]
        tie $name [list $xs] $yr
        set xg [gx $name $f]
        if {$gate eq "top"} { vw metal1 $xs $CY1($name) $GY1($name) 0.26 } else { vw metal1 $xs $GY0($name) $CY0($name) 0.26 }
        rect metal1 [expr {min($xs, $xg) - 0.13}] $GY0($name) [expr {max($xs, $xg) + 0.13}] $GY1($name)
    }
    set drains {}; set sources {}
    for {set i 1} {$i <= 30} {incr i} { if {$i % 2} { lappend drains [sx $name $i] } else { lappend sources [sx $name $i] } }
    bar $drains [expr {$y + 2.5}] 0.4
    bar $sources [expr {$y - 2.5}] 0.4
    hw metal2 [sx $name 1] [expr {$s * $xsp}] [expr {$y + 2.5}] 0.4
    hw metal2 [sx $name 30] [expr {$s * $xtl}] [expr {$y - 2.5}] 0.4
    stk [expr {$s * $xsp}] [expr {$y + 2.5}] 2 3
    stk [expr {$s * $xtl}] [expr {$y - 2.5}] 2 3
}
foreach {name y gate s stub} $tailrows { tailrow $name $y $gate $s $stub }
prail -19.2 19.2 -13.4
prail -19.2 19.2 -36.0
# gate bar of rows 2 and 3
rect metal1 [expr {[gx xmtail2 1] - 0.13}] $GY0(xmtail3) [expr {[gx xmtail2 29] + 0.13}] $GY1(xmtail2)
foreach s {-1 1} {
    vw metal3 [expr {$s * $xsp}] -66.0 [expr {$s < 0 ? $ysrcp : $ysrcn}] 0.4
    vw metal3 [expr {$s * $xtl}] -68.8 [expr {-7.6 - 2.5}] 0.4
}
vw metal3 $xbias -74.0 [gy xmtail1] 0.4

# BOOST SWITCHES
# Five fingers each, so that both switch nodes have three strips. The p node (even strips) leaves
# to the left on a bar over the device, the n node to the right on a bar through the contacts.
# bit, finger width, contact centre, plate drop x, plate via height, boost line x
set switches {2 4 -51.0 4.6 -27.25 -1.02  1 2 -56.2 3.6 -48.15 0  0 1 -60.0 15.3 0 1.02}
foreach {bit w y xe yv xl} $switches {
    set name xmb$bit
    fet $name sg13_lv_nmos $w 0.13 5 0 $y bot
    set yp [expr {$CY1($name) + 0.45}]
    tie $name [list [sx $name 0] [sx $name 2] [sx $name 4]] [expr {$yp + 0.175}]
    bar [list [sx $name 0] [sx $name 2] [sx $name 4]] $yp 0.4
    bar [list [sx $name 1] [sx $name 3] [sx $name 5]] $y 0.4
    foreach s {-1 1} yb [list $yp $y] {
        set x [expr {$s * $xe}]
        hw metal2 [expr {$s * 1.0}] $x $yb 0.4
        if {$bit == 0} {
            stk $x $yb 2 5
        } else {
            stk $x $yb 2 4
            vw metal4 $x $yb $yv 0.4
            stk $x $yv 4 5
        }
    }
    gbar $name 0 4
    vw metal1 $xl [expr {$GY0($name) - 0.6}] $GY1($name) 0.26
    stk $xl [expr {$GY0($name) - 0.5}] 1 3
    vw metal3 $xl -84.5 [expr {$GY0($name) - 0.5}] 0.3
}
# substrate tap beside the switches
rect metal1 -2.5 -61.2 -2.1 -49.5
rect psd -2.45 -61.0 -2.15 -49.7
rect psc -2.38 -60.8 -2.22 -49.9
hw metal1 -30.5 -2.1 -61.0 0.4
stk -30.5 -61.0 1 3

# RESISTORS
# switch node resistors: name, x, centre, head on the plate, plate via x (p side)
set biasres {xrb2p -26.0 -20.74 top -26.0  xrb1p -27.5 -27.76 bot -22.9  xrb0p -29.0 -42.76 bot -29.0}
foreach s {-1 1} side {p n} {
    foreach {name x y mid xv} $biasres {
        set name [string range $name 0 end-1]$side
        set x [expr {$s * abs($x)}]
        res $name rppd 0.5 38 $x $y
        set ym [expr {$mid eq "top" ? $y + $HEAD($name) : $y - $HEAD($name)}]
        set yg [expr {$mid eq "top" ? $y - $HEAD($name) : $y + $HEAD($name)}]
        set xv [expr {$s * abs($xv)}]
        stk $x $ym 2 4
        hw metal4 $x $xv $ym 0.4
        stk $xv $ym 4 5
        hw metal2 $x [expr {$s * 30.5}] $yg 0.4
        stk [expr {$s * 30.5}] $yg 2 3
    }
}
res xrpar rppd 0.5 38 0 -63.0 1
res xrdeg rppd 4 9 0 -66.0 1
foreach s {-1 1} {
    hw metal2 [expr {$s * $HEAD(xrpar)}] [expr {$s * $xsp}] -63.0 0.4
    stk [expr {$s * $xsp}] -63.0 2 3
    hw metal2 [expr {$s * $HEAD(xrdeg)}] [expr {$s * $xsp}] -66.0 0.4
    stk [expr {$s * $xsp}] -66.0 2 3
}
foreach name {xrtailp xrtailn} s {-1 1} {
    res $name rsil 10 9 [expr {$s * 17.5}] -73.5
    hw metal2 [expr {$s * 17.5}] [expr {$s * $xtl}] -68.8 0.8
    stk [expr {$s * $xtl}] -68.8 2 3
    rect metal2 [expr {$s * 17.5 - 4.9}] -82.4 [expr {$s * 17.5 + 4.9}] -78.2
}

# BIAS
# diode and its resistor
fet xmref sg13_lv_nmos 10 0.8 6 -5.7 -76.0 bot
set xibias -1.9
set drains {}; set sources {}
for {set i 0} {$i <= 6} {incr i} { if {$i % 2} { lappend sources [sx xmref $i] } else { lappend drains [sx xmref $i] } }
bar $drains -80.0 0.4
bar $sources -72.0 0.4
gbar xmref 0 5
v1 [gx xmref 5] [gy xmref]
vw metal2 [gx xmref 5] [gy xmref] -80.0
hw metal2 [sx xmref 6] $xibias -80.0 0.4
stk $xibias -80.0 2 3
res xrref rsil 1 9 -11.2 -76.0
hw metal2 -11.2 [sx xmref 1] -72.0 0.4
rect metal2 -11.4 -72.2 -11.0 -71.2
rect metal2 -11.6 -82.4 -10.8 -80.6

# power-down row, gates up, strips down to the bias, ibias and pdb bars or to the vss rail
set ypad -71.0
set pdrow {xmoff sg13_lv_nmos 2 3.0 0  xmpassn sg13_lv_nmos 2 4.6 0  xminvn sg13_lv_nmos 1 6.2 0
           xmpassp sg13_lv_pmos 2 8.0 0  xminvp sg13_lv_pmos 2 9.6 1}
foreach {name type w x flip} $pdrow {
    fet $name $type $w 0.13 1 $x [expr {$ypad - ($w < 0.3 ? 0.37 : $w / 2.0 + 0.22)}] top $flip
}
set ybar [dict create bias -74.0 ibias -74.7 pdb -75.4 vss -82.0]
foreach {name n0 n1} {xmoff vss bias  xmpassn ibias bias  xminvn vss pdb  xmpassp ibias bias  xminvp vdd pdb} {
    foreach i {0 1} net [list $n0 $n1] {
        if {$net eq "vdd"} continue
        set x [sx $name $i]
        tie $name [list $x] [expr {[dict get $ybar $net] - ($net eq "vss" ? 0 : 0.175)}]
        if {$net ne "vss"} { v1 $x [dict get $ybar $net] }
    }
}
hw metal2 3.0 $xbias -74.0 0.4
stk $xbias -74.0 2 3
hw metal2 $xibias 7.9 -74.7 0.4
stk $xibias -74.7 2 3
vw metal3 $xibias -84.5 -74.7 0.3
hw metal2 4.6 9.5 -75.4 0.4
# pd to four gates, pdb to xmpassn's
gbar xminvn 0 0
rect metal1 6.07 $GY0(xminvn) 9.73 $GY1(xminvn)
foreach x {3.0 6.2} {
    vw metal1 $x $GY0(xmoff) -70.1 0.26
    v1 $x -70.3
}
hw metal2 2.3 6.4 -70.3 0.4
stk 2.3 -70.3 2 3
vw metal3 2.3 -84.5 -70.3 0.3
vw metal1 4.6 $GY0(xmpassn) -69.4 0.26
stk 4.6 -69.6 1 3
vw metal3 4.6 -75.4 -69.6 0.3
stk 4.6 -75.4 2 3
# pmos well and tap
rect nwell 7.1 -73.9 11.6 -69.9
rect metal1 10.8 -73.0 11.2 -71.0
rect nsd 10.85 -72.95 11.15 -71.05
rect nsc 10.92 -72.88 11.08 -71.12
rect metal1 [sx xminvp 0] -72.4 11.0 -72.0
stk 11.0 -72.2 1 3
vw metal3 11.0 -83.5 -72.2 0.3

# SUPPLIES
rect metal1 -30.7 2.1 30.7 2.5
rect metal1 -30.7 -13.6 30.7 -13.2
rect metal1 -30.7 -36.2 30.7 -35.8
prail -31.0 31.0 -82.0
rect metal2 -31.0 -82.35 31.0 -81.7
for {set x -30.6} {$x <= 30.7} {set x [expr {$x + 1.2}]} { sq via1 $x -82.0 0.2 }
foreach s {-1 1} {
    set x [expr {$s * 30.5}]
    foreach y {2.3 -13.4 -36.0} { stk $x $y 1 3 }
    stk $x -82.0 2 3
    vw metal3 $x -82.2 2.5 0.6
}
vw metal3 -31.6 -83.5 $yvdd 0.6
hw metal2 -31.8 11.2 -83.5 0.4
stk -31.6 -83.5 2 3
stk 11.0 -83.5 2 3

# PORTS
portlabel inp metal2 -9.5 $yinp
portlabel inn metal2 9.5 $yinn
portlabel outp metal2 -9.0 $youtp
portlabel outn metal2 9.0 $youtn
portlabel boost2 metal3 -1.02 -84.3
portlabel boost1 metal3 0 -84.3
portlabel boost0 metal3 1.02 -84.3
portlabel ibias metal3 $xibias -84.3
portlabel pd metal3 2.3 -84.3
portlabel vdd metal3 -20.0 $yvdd
portlabel vss metal1 0 -82.0

select top cell
gds write $out
# A caller that sources this script to look at the cell sets keep_open first.
if {![info exists keep_open]} { quit -noprompt }
