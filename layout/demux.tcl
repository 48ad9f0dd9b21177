set out [expr {[info exists env(DEMUX_GDS)] ? $env(DEMUX_GDS) : "demux.gds"}]
units microns
drc off
# start from nothing: a demux.mag left in the working folder would be read instead
if {[file exists demux.mag]} { error "demux.mag exists in [pwd]; run from an empty folder" }
load demux -force

# DRAWING PRIMITIVES
# Coordinates in microns, snapped to the 5 nm grid.
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0, $x1)}]] [g [expr {min($y0, $y1)}]] [g [expr {max($x0, $x1)}]] [g [expr {max($y0, $y1)}]]
    paint $layer
}
proc hw {layer x0 x1 y {w 0.2}} { rect $layer $x0 [expr {$y - $w/2}] $x1 [expr {$y + $w/2}] }
proc vw {layer x y0 y1 {w 0.2}} { rect $layer [expr {$x - $w/2}] $y0 [expr {$x + $w/2}] $y1 }
proc box2 {layer x y w h} { rect $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}] }
proc portlabel {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make
}
proc v1g {x y} { box2 metal1 $x $y 0.26 0.3; box2 via1 $x $y 0.2 0.2; box2 metal2 $x $y 0.3 0.2 }
proc v2g {x y} { box2 metal2 $x $y 0.3 0.2; box2 via2 $x $y 0.2 0.2; box2 metal3 $x $y 0.2 0.3 }

# ROW FRAME
# Heights u count from a row's vss rail towards its vdd rail, downwards in a flipped row. The gap
# between the nmos tops and the pmos bottoms holds five levels: poly turns, poly contacts and the
# select and clock lines on metal2. Metal2 tracks run 0.45 um apart over the devices: n1 to n4
# down from the nmos tops and p1 upwards from the pmos bottoms. The gap levels are tracks g1 to g5.
# n1 lies at minimum spacing from g1, where ckb and en run, and is left empty.
set G0 2.05
set P0 4.65
array set L {1 2.35 2 2.85 3 3.35 4 3.85 5 4.35}
proc inrow {y flip} {
    global Yb Fl Hr ROWH
    set Yb $y
    set Fl $flip
    set Hr $ROWH($y,$flip)
}
proc track {name} {
    global Hr G0 P0 L
    if {![regexp {^([ngp])([1-9])$} $name -> kind k]} { error "no track $name" }
    switch $kind {
        n { set u [expr {$G0 - 0.11 - 0.45 * ($k - 1)}]; set ok [expr {$u > 0.55}] }
        p { set u [expr {$P0 + 0.25 + 0.45 * ($k - 1)}]; set ok [expr {$u < $Hr - 0.5}] }
        g { set ok [info exists L($k)]; set u [expr {$ok ? $L($k) : 0}] }
    }
    if {!$ok} { error "no track $name in a row $Hr um high" }
    return $u
}
proc Y {u} { global Yb Fl; return [expr {$Fl ? $Yb - $u : $Yb + $u}] }
proc m1v {x u0 u1 {w 0.26}} { vw metal1 $x [Y $u0] [Y $u1] $w }
proc m1h {x0 x1 u {w 0.32}} { hw metal1 $x0 $x1 [Y $u] $w }
proc pv {x u0 u1} { vw poly $x [Y $u0] [Y $u1] 0.13 }
proc ph {x0 x1 u} { hw poly [expr {min($x0, $x1) - 0.065}] [expr {max($x0, $x1) + 0.065}] [Y $u] 0.13 }
proc pcon {x u {w 0.29} {h 0.32}} {
    set y [Y $u]
    box2 poly $x $y 0.3 0.3
    box2 polycont $x $y 0.16 0.16
    box2 metal1 $x $y $w $h
}

# DEVICES
# fet places one generated single-finger device with its contacts centred at height u and records
# its two strips (X, left then right) and the span of its contacts (CU0, CU1). The generator's gate
# contact is left off: its metal1 is as wide as the device and would block the strips, so every
# gate is reached through poly drawn here instead.
proc fet {name type w x u} {
    global X CU0 CU1 TYPE
    set TYPE($name) $type
    set cell [magic::gencell_makecell sg13g2::$type w $w l 0.13 nf 1 m 1 guard 0 topc 0 botc 0 \
        full_metal 1 viasrc 0 viadrn 0 viagate 0 conn_gates 0 doports 0]
    load $cell
    select top cell
    set dc [expr {[string match *pmos $type] ? "pdiffc" : "ndiffc"}]
    select clear; select area $dc; set cb [select bbox]
    select clear
    load demux
    set y [g [expr {[Y $u] - ([lindex $cb 1] + [lindex $cb 3]) / 2.0}]]
    getcell $cell child 0 0 parent $x $y
    identify $name
    set X($name) [list [g [expr {$x + [lindex $cb 0] + 0.08}]] [g [expr {$x + [lindex $cb 2] - 0.08}]]]
    set h [expr {([lindex $cb 3] - [lindex $cb 1]) / 2.0}]
    set CU0($name) [expr {$u - $h}]
    set CU1($name) [expr {$u + $h}]
}
# nmos hang from the nmos top line, pmos stand on the pmos bottom line
proc nmos {name w x} { global G0; fet $name sg13_lv_nmos $w $x [expr {$G0 - max($w, 0.3) / 2.0}] }
proc pmos {name w x} { global P0; fet $name sg13_lv_pmos $w $x [expr {$P0 + max($w, 0.3) / 2.0}] }
proc sx {name i} { global X; return [lindex $X($name) $i] }
# strip i to its rail
proc tie {name i} {
    global CU0 CU1 Hr TYPE
    if {$TYPE($name) eq "sg13_lv_pmos"} { m1v [sx $name $i] $CU0($name) $Hr } else { m1v [sx $name $i] 0 $CU1($name) }
}
# strip i of an nmos and the pmos over it, joined through the gap
proc link {n p i} { global CU0 CU1; m1v [sx $n $i] $CU0($n) $CU1($p) }
# right strip of a to left strip of its neighbour b, over the narrower device's contacts
proc bridge {a b} {
    global CU0 CU1
    rect metal1 [expr {[sx $a 1] - 0.13}] [Y [expr {max($CU0($a), $CU0($b))}]] \
        [expr {[sx $b 0] + 0.13}] [Y [expr {min($CU1($a), $CU1($b))}]]
}

# PINS
# A pin is a strip (s: x, its metal1 span and the heights it may be extended to), a gate reached
# by a poly contact still to be drawn (g: contact x, gate x, allowed levels), a gate contact
# outside the devices with a metal1 riser to any track (v: contact x, gate x) or a contact already
# drawn (f: x, level). Routes read them from PIN(instance.terminal).
proc spin {x u0 u1 {lo 0.6} {hi ""}} {
    global Yb Fl Hr
    if {$hi eq ""} { set hi [expr {$Hr - 0.5}] }
    return [list [list s $Yb $Fl $x $u0 $u1 $lo $hi]]
}
proc gpin {xc xg levels} { global Yb Fl L; set us {}; foreach k $levels { lappend us $L($k) }; return [list [list g $Yb $Fl $xc $xg $us]] }
proc vpin {xc xg} { global Yb Fl; return [list [list v $Yb $Fl $xc $xg]] }
proc fpin {args} { global Yb Fl; set r {}; foreach {x u} $args { lappend r [list f $Yb $Fl $x $u] }; return $r }

# CELLS
# Flip-flop in four columns: master gate, master inverter, slave gate, output inverter. The
# clock contacts sit left of the master gate and either side of the slave gate, ck at level 3 and
# ckb at level 2. The ckb contacts drop through metal1 to the ckb line at level 1, which leaves
# level 2 empty between the two clock lines to cut their coupling.
proc ff {name x y flip {wt 0.3} {wmn 0.3} {wmp 0.6} {wqn 0.3} {wqp 0.6}} {
    global L G0 P0 CU0 CU1 PIN
    inrow $y $flip
    set c1 $x
    set c2 [expr {$x + 1.1}]
    set c3 [expr {$x + 2.2}]
    set c4 [expr {$x + 3.55}]
    foreach col {m i s o} c [list $c1 $c2 $c3 $c4] wn [list $wt $wmn $wt $wqn] wp [list $wt $wmp $wt $wqp] {
        nmos ${name}_${col}n $wn $c
        pmos ${name}_${col}p $wp $c
    }
    foreach d {in ip on op} { tie ${name}_$d 0 }

    # d and a through the master gate
    link ${name}_mn ${name}_mp 0
    link ${name}_mn ${name}_mp 1
    pv $c1 $P0 $L(3)
    ph [expr {$x - 0.75}] $c1 $L(3)
    pcon [expr {$x - 0.75}] $L(3)
    pv $c1 $G0 $L(2)
    ph [expr {$x - 0.75}] $c1 $L(2)
    pcon [expr {$x - 0.75}] $L(2)
    m1v [expr {$x - 0.75}] $L(1) $L(2)
    m1h [sx ${name}_mn 1] [expr {$x + 0.73}] $L(4)
    pcon [expr {$x + 0.6}] $L(4)
    ph [expr {$x + 0.6}] $c2 $L(4)
    pv $c2 $G0 $P0

    # m to the slave gate
    bridge ${name}_in ${name}_sn
    bridge ${name}_ip ${name}_sp
    link ${name}_in ${name}_ip 1
    pv $c3 $P0 $L(2)
    ph [expr {$x + 1.805}] $c3 $L(2)
    pcon [expr {$x + 1.805}] $L(2) 0.28 0.33
    m1v [expr {$x + 1.805}] $L(1) $L(2)
    pv $c3 $G0 $L(1)
    ph $c3 [expr {$x + 2.95}] $L(1)
    pv [expr {$x + 2.95}] $L(1) $L(3)
    pcon [expr {$x + 2.95}] $L(3)

    # qb to the output inverter
    link ${name}_sn ${name}_sp 1
    m1h [sx ${name}_sn 1] [expr {$x + 3.08}] $L(4)
    pcon [expr {$x + 2.95}] $L(4)
    ph [expr {$x + 2.95}] $c4 $L(4)
    pv $c4 $G0 $P0
    link ${name}_on ${name}_op 1

    set PIN($name.d) [spin [sx ${name}_mn 0] $CU0(${name}_mn) $CU1(${name}_mp)]
    set PIN($name.q) [spin [sx ${name}_on 1] $CU0(${name}_on) $CU1(${name}_op)]
    set PIN($name.qb) [spin [sx ${name}_sn 1] $CU0(${name}_sn) $CU1(${name}_sp)]
    set PIN($name.ck) [fpin [expr {$x - 0.75}] $L(3) [expr {$x + 2.95}] $L(3)]
    set PIN($name.ckb) [fpin [expr {$x - 0.75}] $L(1) [expr {$x + 1.805}] $L(1)]
}

# Mux in two columns, a on the left, b on the right, y between them. sel and selb take gap
# levels lo and lo + 1, so that a mux can sit under the clock lines with lo = 4. With split, sel
# drops through metal1 to level lo - 1, which leaves a free level between the two select lines.
proc mux {name x y flip {w 0.3} {lo 2} {split 0}} {
    global L G0 P0 CU0 CU1 PIN
    inrow $y $flip
    set hi [expr {$lo + 1}]
    set turn [expr {$lo - 1}]
    set ca $x
    set cb [expr {$x + 1.1}]
    nmos ${name}_an $w $ca
    pmos ${name}_ap $w $ca
    nmos ${name}_bn $w $cb
    pmos ${name}_bp $w $cb
    link ${name}_an ${name}_ap 0
    link ${name}_an ${name}_ap 1
    bridge ${name}_an ${name}_bn
    bridge ${name}_ap ${name}_bp
    link ${name}_bn ${name}_bp 1

    # selects
    pv $ca $P0 $L($hi)
    ph [expr {$x - 0.75}] $ca $L($hi)
    pcon [expr {$x - 0.75}] $L($hi)
    pv $ca $G0 $L($lo)
    ph [expr {$x - 0.75}] $ca $L($lo)
    pcon [expr {$x - 0.75}] $L($lo)
    pv $cb $P0 $L($lo)
    ph [expr {$x + 0.705}] $cb $L($lo)
    pcon [expr {$x + 0.705}] $L($lo) 0.28 0.33
    pv $cb $G0 $L($turn)
    ph $cb [expr {$x + 1.83}] $L($turn)
    pv [expr {$x + 1.83}] $L($turn) $L($hi)
    pcon [expr {$x + 1.83}] $L($hi)

    set PIN($name.a) [spin [sx ${name}_an 0] $CU0(${name}_an) $CU1(${name}_ap)]
    set PIN($name.b) [spin [sx ${name}_bn 1] $CU0(${name}_bn) $CU1(${name}_bp)]
    set PIN($name.y) [spin [sx ${name}_an 1] $CU0(${name}_an) $CU1(${name}_ap)]
    set level $L($lo)
    if {$split} {
        set level $L($turn)
        m1v [expr {$x - 0.75}] $level $L($lo)
        m1v [expr {$x + 0.705}] $level $L($lo)
    }
    set PIN($name.sel) [fpin [expr {$x - 0.75}] $level [expr {$x + 0.705}] $level]
    set PIN($name.selb) [fpin [expr {$x - 0.75}] $L($hi) [expr {$x + 1.83}] $L($hi)]
}

proc inv {name x y flip {wn 0.3} {wp 0.6}} {
    global G0 P0 CU0 CU1 PIN
    inrow $y $flip
    nmos ${name}_n $wn $x
    pmos ${name}_p $wp $x
    tie ${name}_n 0
    tie ${name}_p 0
    link ${name}_n ${name}_p 1
    pv $x $G0 $P0
    set PIN($name.a) [vpin [expr {$x - 0.75}] $x]
    set PIN($name.y) [spin [sx ${name}_n 1] $CU0(${name}_n) $CU1(${name}_p)]
}

# NOR2: a on the left column, b on the right. The output leaves the nmos pair through the right
# column's left strip, crosses to its right strip at level 1 and rises to the pmos.
proc nor2 {name x y flip wna wnb wpa wpb} {
    global L G0 P0 CU0 CU1 PIN
    inrow $y $flip
    set c2 [expr {$x + 1.1}]
    nmos ${name}_na $wna $x
    nmos ${name}_nb $wnb $c2
    pmos ${name}_pa $wpa $x
    pmos ${name}_pb $wpb $c2
    tie ${name}_na 0
    tie ${name}_nb 1
    tie ${name}_pa 0
    bridge ${name}_na ${name}_nb
    bridge ${name}_pa ${name}_pb
    m1v [sx ${name}_nb 0] $CU0(${name}_nb) $L(1)
    m1h [sx ${name}_nb 0] [sx ${name}_nb 1] $L(1)
    m1v [sx ${name}_pb 1] $L(1) $CU1(${name}_pb)
    pv $x $G0 $P0
    pv $c2 $G0 $P0
    set PIN($name.a) [vpin [expr {$x - 0.75}] $x]
    set PIN($name.b) [gpin [expr {$c2 - 0.5}] $c2 {2 3 4 5}]
    set PIN($name.y) [spin [sx ${name}_pb 1] $L(1) $CU1(${name}_pb) $L(1)]
}

# NAND2, the nor2 turned over: a on the left column next to the vss rail, b on the right. The
# output leaves the pmos pair through the right column's left strip, crosses to its right strip at
# level 5 and drops to the nmos.
proc nand2 {name x y flip wna wnb wpa wpb} {
    global L G0 P0 CU0 CU1 PIN
    inrow $y $flip
    set c2 [expr {$x + 1.1}]
    nmos ${name}_na $wna $x
    nmos ${name}_nb $wnb $c2
    pmos ${name}_pa $wpa $x
    pmos ${name}_pb $wpb $c2
    tie ${name}_na 0
    tie ${name}_pa 0
    tie ${name}_pb 1
    bridge ${name}_na ${name}_nb
    bridge ${name}_pa ${name}_pb
    m1v [sx ${name}_pb 0] $L(5) $CU1(${name}_pb)
    m1h [sx ${name}_pb 0] [sx ${name}_pb 1] $L(5)
    m1v [sx ${name}_nb 1] $CU0(${name}_nb) $L(5)
    pv $x $G0 $P0
    pv $c2 $G0 $P0
    set PIN($name.a) [vpin [expr {$x - 0.75}] $x]
    set PIN($name.b) [gpin [expr {$c2 - 0.5}] $c2 {1 2 3 4}]
    set PIN($name.y) [spin [sx ${name}_nb 1] $CU0(${name}_nb) $L(5) 0.6 $L(5)]
}

# AOI21, y = not (c or (a and b)), columns a (master), b (synced_s), c (started_s). The a and b
# pmos share their middle strip on vdd, so that oy joins the outer strips of a and b at level 2 and
# the b contact between the columns stays free from level 3 up, clear of ckb at level 1. The output
# crosses at level 1 under the c column.
proc aoi21 {name x y flip wna wnb wnc wpa wpb wpc} {
    global L G0 P0 CU0 CU1 PIN
    inrow $y $flip
    set c2 [expr {$x + 1.1}]
    set c3 [expr {$x + 2.2}]
    foreach col {a b c} c [list $x $c2 $c3] wn [list $wna $wnb $wnc] wp [list $wpa $wpb $wpc] {
        nmos ${name}_n$col $wn $c
        pmos ${name}_p$col $wp $c
        pv $c $G0 $P0
    }
    tie ${name}_na 0
    tie ${name}_nc 1
    tie ${name}_pa 1
    bridge ${name}_na ${name}_nb
    bridge ${name}_nb ${name}_nc
    bridge ${name}_pa ${name}_pb
    bridge ${name}_pb ${name}_pc
    m1v [sx ${name}_pa 0] $L(2) $CU1(${name}_pa)
    m1h [sx ${name}_pa 0] [sx ${name}_pb 1] $L(2)
    m1v [sx ${name}_pb 1] $L(2) $CU1(${name}_pb)
    m1v [sx ${name}_nc 0] $CU0(${name}_nc) $L(1)
    m1h [sx ${name}_nc 0] [sx ${name}_nc 1] $L(1)
    m1v [sx ${name}_pc 1] $L(1) $CU1(${name}_pc)
    set PIN($name.a) [vpin [expr {$x - 0.75}] $x]
    set PIN($name.b) [gpin [expr {$c2 - 0.45}] $c2 {3 4 5}]
    set PIN($name.c) [vpin [expr {$c3 + 0.75}] $c3]
    set PIN($name.y) [spin [sx ${name}_pc 1] $L(1) $CU1(${name}_pc) $L(1)]
}

# ROUTES
# Every net is drawn where its call puts it: in each row it visits one metal2 track, named in its
# plan, and across rows one metal3 riser at the x given. Tracks and risers are recorded with their
# nets, and one that comes within spacing of another net's stops the script, as does a pin that
# cannot reach its track.
set M2 {}
set M3 {}
proc claim {net row name x0 x1} {
    global M2
    foreach t $M2 {
        lassign $t other r tn a b
        if {$other ne $net && $r eq $row && $tn eq $name && $x0 < $b + 0.3 && $x1 > $a - 0.3} {
            error [format "route %s: track %s in %s, x %.3f to %.3f, meets %s" $net $name $row $x0 $x1 $other]
        }
    }
    lappend M2 [list $net $row $name $x0 $x1]
}
proc riser {net x y0 y1} {
    global M3
    set ya [expr {min($y0, $y1)}]
    set yz [expr {max($y0, $y1)}]
    foreach t $M3 {
        lassign $t other tx a b
        if {$other ne $net && abs($tx - $x) < 0.45 && $ya < $b + 0.3 && $yz > $a - 0.3} {
            error [format "route %s: riser at x %.3f, y %.3f to %.3f, meets %s" $net $x $ya $yz $other]
        }
    }
    vw metal3 $x [expr {$ya - 0.15}] [expr {$yz + 0.15}]
    lappend M3 [list $net $x $ya $yz]
}
# A port pin {e y flip x name} ends the track at x with the label. A top pin {t y flip x name}
# leaves the track at x on metal3 for the top edge.
proc epin {row x name} { global ROW; lassign $ROW($row) y flip; return [list [list e $y $flip $x $name]] }
proc tpin {row x name} { global ROW; lassign $ROW($row) y flip; return [list [list t $y $flip $x $name]] }
# plan names the track in every row that holds pins, as in {r2 g1 r3 g4}. xv is the riser's x,
# empty for a net in one row.
proc route {net plan xv pins} {
    global ROW RKEY L YTOP
    set rows [dict create]
    foreach p [concat {*}$pins] { dict lappend rows $RKEY([lrange $p 1 2]) $p }
    if {[lsort [dict keys $rows]] ne [lsort [dict keys $plan]]} {
        error "route $net: the plan names [dict keys $plan], the pins lie in [dict keys $rows]"
    }
    set multi [expr {[dict size $rows] > 1}]
    if {$multi != ($xv ne "")} { error "route $net: a riser is given exactly when the net spans rows" }
    set ytrack {}
    dict for {row ps} $rows {
        inrow {*}$ROW($row)
        set name [dict get $plan $row]
        set u [track $name]
        set xs {}
        foreach p $ps { lappend xs [lindex $p 3] }
        if {$multi} { lappend xs $xv }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        # a track of a single via still needs the metal2 minimum area
        if {$x1 - $x0 < 0.75} {
            set xm [expr {($x0 + $x1) / 2.0}]
            set x0 [expr {$xm - 0.375}]
            set x1 [expr {$xm + 0.375}]
        }
        foreach p $ps {
            set ok 1
            switch [lindex $p 0] {
                s { set ok [expr {$u > [lindex $p 6] - 0.01 && $u < [lindex $p 7] + 0.01}] }
                g { set ok [expr {[lsearch -real [lindex $p 5] $u] >= 0}] }
                f { set ok [expr {abs($u - [lindex $p 4]) < 0.01}] }
            }
            if {!$ok} { error [format "route %s: the pin at x %.3f in %s cannot reach track %s" $net [lindex $p 3] $row $name] }
        }
        claim $net $row $name $x0 $x1
        set y [Y $u]
        hw metal2 $x0 $x1 $y
        foreach p $ps {
            set x [lindex $p 3]
            switch [lindex $p 0] {
                s {
                    lassign [lrange $p 4 5] u0 u1
                    if {$u < $u0} { m1v $x $u $u0 } elseif {$u > $u1} { m1v $x $u1 $u }
                    v1g $x $y
                }
                g { pcon $x $u; ph $x [lindex $p 4] $u; v1g $x $y }
                v {
                    set uc [expr {min(max($u, $L(1)), $L(5))}]
                    pcon $x $uc
                    ph $x [lindex $p 4] $uc
                    if {abs($uc - $u) > 0.01} { m1v $x $uc $u }
                    v1g $x $y
                }
                f { v1g $x $y }
                e { portlabel [lindex $p 4] metal2 $x $y }
                t {
                    v2g $x $y
                    riser $net $x $y $YTOP
                    portlabel [lindex $p 4] metal3 $x [expr {$YTOP - 0.1}]
                }
            }
        }
        lappend ytrack $y
    }
    if {$multi} {
        riser $net $xv [tcl::mathfunc::min {*}$ytrack] [tcl::mathfunc::max {*}$ytrack]
        foreach y $ytrack { v2g $xv $y }
    }
}

# FLOORPLAN
# Three rows, the middle one flipped. r1 holds the input inverter, the shift register and three
# word flip-flops, r2 the muxes, inverters, the hold NOR and the enb NAND, and r3 the remaining
# flip-flops, the en NOR, the start mux and the AOI. Every flip-flop sits in r1 or r3, so the
# clock lines run only there. The AOI sits between xsy and xst, so that both slave nodes reach it
# in a few microns. r3 is 3.85 um taller than the others for the 5 um pmos of the AOI, the least
# height that keeps their drains clear of the vdd taps.
set H1 6.3
set H3 10.15
set ROW(r1) [list 0.0 0]
set ROW(r2) [list [expr {2 * $H1}] 1]
set ROW(r3) [list [expr {2 * $H1}] 0]
set ROWH(0.0,0) $H1
set ROWH([expr {2 * $H1}],1) $H1
set ROWH([expr {2 * $H1}],0) $H3
foreach r {r1 r2 r3} { set RKEY($ROW($r)) $r }
set yvdd1 $H1
set yvss2 [expr {2 * $H1}]
set yvdd3 [expr {2 * $H1 + $H3}]
# left and right extents of each cell about its origin
array set EXT {ff {-0.9 3.955} mux {-0.9 1.98} inv {-0.9 0.41} nor2 {-0.9 1.51} nand2 {-0.9 1.51} aoi21 {-0.9 3.08}}
proc row {r cells} {
    global ROW EXT XEND
    lassign $ROW($r) y flip
    set x 0.0
    set first 1
    foreach c $cells {
        lassign $c kind name
        lassign $EXT($kind) left right
        if {$first} { set x [expr {-$left}]; set first 0 } else { set x [expr {$x - $left}] }
        $kind $name $x $y $flip {*}[lrange $c 2 end]
        set x [expr {$x + $right + 0.2}]
    }
    set XEND($r) $x
}
row r1 {
    {inv xdin 0.3 0.6}
    {ff xsr0} {ff xsr1} {ff xsr2} {ff xw3} {ff xw2} {ff xw1}
}
row r2 {
    {mux xmw0 0.3 2 1} {inv xq0 0.4 0.8}
    {nor2 xhold 0.15 0.15 0.3 0.3} {inv xhb}
    {mux xmj0 0.3 4} {inv xj0b 0.5 1.0} {inv xp1b 0.15 0.15} {mux xmk 0.6 4}
    {nand2 xeb 1.0 1.0 1.0 1.0}
    {mux xmw3 0.3 2 1} {inv xq3 0.35 0.7} {mux xmw2 0.3 2 1} {inv xq2} {mux xmw1 0.3 2 1} {inv xq1 0.25 0.5}
}
row r3 {
    {ff xw0} {ff xj0 0.6 0.4 0.8 0.6 1.2} {ff xk 1.5 1.2 2.4 1.5 5.0} {nor2 xen 0.5 0.5 2.0 2.0}
    {mux xmsy 0.8 4} {ff xsy 1.5 1.2 2.4} {aoi21 xstart 0.6 0.6 1.2 5.0 5.0 5.0} {ff xst 1.5 1.5 3.0}
}
set XL -3.0
set XR [expr {max($XEND(r1), $XEND(r2), $XEND(r3)) + 1.5}]
set YTOP [expr {$yvdd3 + 0.6}]

# CLOCK AND SELECT LINES
# ck and ckb rise at the left end, where they enter from the sampler, 1.25 um apart.
foreach x [list [expr {$XL + 0.5}] [expr {$XR - 0.5}]] { riser vss $x 0.0 $yvss2 }
foreach x [list [expr {$XL + 1.0}] [expr {$XR - 1.0}]] { riser vdd $x $yvdd1 $yvdd3 }
set ffs1 {xsr0 xsr1 xsr2 xw3 xw2 xw1}
set ffs3 {xw0 xj0 xk xst xsy}
foreach net {ck ckb} plan {{r1 g3 r3 g3} {r1 g1 r3 g1}} xv [list [expr {$XL + 1.6}] [expr {$XL + 2.85}]] {
    set pins [list [epin r1 $XL $net]]
    foreach f [concat $ffs1 $ffs3] { lappend pins $PIN($f.$net) }
    route $net $plan $xv $pins
}
route en {r2 g1 r3 g4} 17.42 [list $PIN(xmw0.sel) $PIN(xmw1.sel) $PIN(xmw2.sel) $PIN(xmw3.sel) $PIN(xmsy.sel) $PIN(xen.y)]
route enb {r2 g3 r3 g5} 20.4 [list $PIN(xmw0.selb) $PIN(xmw1.selb) $PIN(xmw2.selb) $PIN(xmw3.selb) $PIN(xmsy.selb) $PIN(xeb.y)]
route hold {r2 g4} {} [list $PIN(xmj0.sel) $PIN(xmk.sel) $PIN(xhold.y) $PIN(xhb.a)]
route holdb {r2 g5} {} [list $PIN(xmj0.selb) $PIN(xmk.selb) $PIN(xhb.y)]

# SHIFT REGISTER AND WORD
route d {r1 p1} {} [list [epin r1 $XL d] $PIN(xdin.a)]
route dn {r1 p1 r2 p1} 21.145 [list $PIN(xdin.y) $PIN(xsr0.d) $PIN(xmw3.a)]
route sr0 {r1 n2 r2 p1} 25.735 [list $PIN(xsr0.q) $PIN(xsr1.d) $PIN(xmw2.a)]
route sr1 {r1 p2 r2 p1} 30.325 [list $PIN(xsr1.q) $PIN(xsr2.d) $PIN(xmw1.a)]
route sr2 {r1 n3 r2 p1} 0.645 [list $PIN(xsr2.q) $PIN(xmw0.a)]
route w0i {r2 n2 r3 p1} 1.155 [list $PIN(xmw0.y) $PIN(xw0.d)]
route w0 {r3 p1 r2 p1} 3.23 [list $PIN(xw0.q) $PIN(xmw0.b) $PIN(xq0.a)]
route q0 {r2 p1 r1 n4} 4.235 [list $PIN(xq0.y) [epin r1 $XR q0]]
route w1i {r2 n2 r1 p1} 30.835 [list $PIN(xmw1.y) $PIN(xw1.d)]
route w1 {r1 p1 r2 p1} 32.91 [list $PIN(xw1.q) $PIN(xmw1.b) $PIN(xq1.a)]
route q1 {r2 p1 r1 p1} 33.915 [list $PIN(xq1.y) [epin r1 $XR q1]]
route w2i {r2 n2 r1 p1} 26.245 [list $PIN(xmw2.y) $PIN(xw2.d)]
route w2 {r1 n2 r2 p1} 28.32 [list $PIN(xw2.q) $PIN(xmw2.b) $PIN(xq2.a)]
route q2 {r2 n2 r1 n2} 29.325 [list $PIN(xq2.y) [epin r1 $XR q2]]
route w3i {r2 n2 r1 n3} 21.655 [list $PIN(xmw3.y) $PIN(xw3.d)]
route w3 {r1 g5 r2 p1} 23.73 [list $PIN(xw3.q) $PIN(xmw3.b) $PIN(xq3.a)]
route q3 {r2 n2 r1 n3} 24.735 [list $PIN(xq3.y) [epin r1 $XR q3]]

# COUNTER
route preset0 {r2 p1 r3 p1} 9.355 [list $PIN(xmj0.a) [tpin r3 9.355 preset0]]
route preset1 {r2 p1 r3 p1} 13.45 [list $PIN(xp1b.a) [tpin r3 13.45 preset1]]
route j0i {r2 n2 r3 n2} 9.865 [list $PIN(xmj0.y) $PIN(xj0.d)]
route j0 {r3 g5 r2 p1} 11.94 [list $PIN(xj0.q) $PIN(xj0b.a) $PIN(xen.b)]
route j0_s {r3 p2 r2 p1} 18.04 [list $PIN(xj0.qb) $PIN(xeb.a)]
route j0b {r2 n2} {} [list $PIN(xj0b.y) $PIN(xmk.b)]
route p1b {r2 p1} {} [list $PIN(xp1b.y) $PIN(xmk.a)]
route ki {r2 p2 r3 p5} 15.965 [list $PIN(xmk.y) $PIN(xk.d)]
route ck4 {r3 n3 r2 n2} 10.965 [list $PIN(xk.q) $PIN(xmj0.b) $PIN(xen.a) [tpin r3 14.815 ck4]]
route ck4_s {r3 p3 r2 g2} 19.39 [list $PIN(xk.qb) $PIN(xeb.b)]

# HOLD AND START
route master {r2 n2 r3 n4} 4.74 [list $PIN(xhold.a) $PIN(xstart.a) [tpin r3 26.06 master]]
route started {r3 p7 r2 g5} 6.09 [list $PIN(xst.q) $PIN(xmsy.a) $PIN(xhold.b)]
route start_in {r3 p1} {} [list $PIN(xst.d) [tpin r3 30.735 start_in]]
route syi {r3 p1} {} [list $PIN(xmsy.y) $PIN(xsy.d)]
route synced {r3 p4} {} [list $PIN(xsy.q) $PIN(xmsy.b)]
route started_s {r3 p2} {} [list $PIN(xst.qb) $PIN(xstart.c)]
route synced_s {r3 g5} {} [list $PIN(xsy.qb) $PIN(xstart.b)]
route start_out {r3 p1} {} [list $PIN(xstart.y) [tpin r3 29.265 start_out]]

# RAILS
# vss rails carry substrate taps and vdd rails well taps. Each pair is joined on metal3 at both ends.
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
prail $XL $XR 0.0
nrail $XL $XR $yvdd1
prail $XL $XR $yvss2
nrail $XL $XR $yvdd3
rect nwell [expr {$XL - 0.3}] [expr {$P0 - 0.31}] [expr {$XR + 0.3}] [expr {$yvss2 - $P0 + 0.31}]
rect nwell [expr {$XL - 0.3}] [expr {$yvss2 + $P0 - 0.31}] [expr {$XR + 0.3}] [expr {$yvdd3 + 0.5}]
foreach x [list [expr {$XL + 0.5}] [expr {$XR - 0.5}]] {
    foreach y [list 0.0 $yvss2] {
        v1g $x $y
        v2g $x $y
        box2 metal2 $x $y 0.4 0.4
    }
}
foreach x [list [expr {$XL + 1.0}] [expr {$XR - 1.0}]] {
    foreach y [list $yvdd1 $yvdd3] {
        v1g $x $y
        v2g $x $y
        box2 metal2 $x $y 0.4 0.4
    }
}

# PORTS
portlabel vdd metal1 [expr {$XL + 0.2}] $yvdd1
portlabel vss metal1 [expr {$XL + 0.2}] 0.0

select top cell
gds write $out
# A caller that sources this script to look at the cell sets keep_open first.
if {![info exists keep_open]} { quit -noprompt }
