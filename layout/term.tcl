# TERM_GDS names the GDS to write, because the shell's TERM is the terminal's
set out [expr {[info exists env(TERM_GDS)] ? $env(TERM_GDS) : "term.gds"}]
units microns
drc off
# start from nothing: a term.mag left in the working folder would be read instead
if {[file exists term.mag]} { error "term.mag exists in [pwd]; run from an empty folder" }
load term -force

# DRAWING PRIMITIVES
# Coordinates in microns, snapped to the 5 nm grid.
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}
proc portlabel {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make
}
# Vias from metal lo up to metal hi, each metal a w by h landing centred on (x, y) and each via
# area 0.2 um inside it, which Magic fills with cuts.
proc stack {x y w h lo hi} {
    set x0 [expr {$x - $w / 2.0}]
    set x1 [expr {$x + $w / 2.0}]
    set y0 [expr {$y - $h / 2.0}]
    set y1 [expr {$y + $h / 2.0}]
    for {set k $lo} {$k <= $hi} {incr k} { rect metal$k $x0 $y0 $x1 $y1 }
    for {set k $lo} {$k < $hi} {incr k} {
        rect via$k [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    }
}

# LEGS
# One generated rppd placed twice, mirrored about x = 0, bodies upright with the pads' heads
# below and the tap's above. bar 0 draws square contacts, because the kit's deck wants 0.05 um of
# metal1 round a bar contact (CntB.h1), more than the generator leaves. vias 0 leaves the heads on
# metal1, and their via1 rows are drawn here with the straps.
set leg [magic::gencell_makecell sg13g2::rppd w 20 l 3.578 m 1 nx 1 guard 0 bar 0 vias 0 doports 0]
# Magic writes an rppd without EXTBlock (111/0), and without it neither the kit's LVS deck nor
# Magic reading the GDS back finds a resistor. A mask hint on the leg's cell writes it 0.18 um
# round the poly (Rppd.d), where Magic writes the pSD.
load $leg
select top cell
select clear
select area poly
set poly [select bbox]
select clear
property MASKHINTS_EXTBLOCK [join [list [expr {[lindex $poly 0] - 0.18}] [expr {[lindex $poly 1] - 0.18}] \
    [expr {[lindex $poly 2] + 0.18}] [expr {[lindex $poly 3] + 0.18}]]]
load term

set xleg 11.0 ;# leg centres, 1.64 um of pSD between them
getcell $leg child 0 0 parent -$xleg 0
identify xrp
getcell $leg child 0 0 parent $xleg 0
identify xrn

# CENTRE-TAP CAP
# wmax and lmax lift the generator's 30 um limit to the size drawn; the kit's deck allows up to
# 5625 um2 a MIM (MIM.g).
set ycap 27.2
set cap [magic::gencell_makecell sg13g2::cap_cmim w 40 l 40 wmax 40 lmax 40 doports 0]
getcell $cap child 0 0 parent 0 $ycap
identify xctap

# HEADS
# With vias 0 the generator's metal1 covers only the contacts, too little for a via1's endcaps
# (V1.c1), so each head gets a metal1 row 0.29 um high, as the generator draws under its own vias.
set yhead 2.03
set hw 9.93 ;# half length of a head's metal2
foreach s {-1 1} {
    set xc [expr {$s * $xleg}]
    foreach y [list -$yhead $yhead] {
        rect metal1 [expr {$xc - 9.98}] [expr {$y - 0.145}] [expr {$xc + 9.98}] [expr {$y + 0.145}]
        rect via1 [expr {$xc - 9.7}] [expr {$y - 0.1}] [expr {$xc + 9.7}] [expr {$y + 0.1}]
    }
}

# LINE CURRENT PATH
# Up to 4 mA a leg flows pad to head to tap bar to the other leg. The kit allows 2 mA/um of
# metal2 at 105 C (11 years), so every metal2 piece on that path is 4 um wide or more, twice the
# rule for the 125 C corner. A head's contacts and via1 cuts take under 0.1 mA each, against the
# 0.3 and 0.4 mA allowed.
set ypad -4.2
foreach s {-1 1} {
    set xc [expr {$s * $xleg}]
    rect metal2 [expr {$xc - $hw}] $ypad [expr {$xc + $hw}] -1.845
}
set ytap 6.215
rect metal2 [expr {-$xleg - $hw}] 1.845 [expr {$xleg + $hw}] $ytap

# TAP TO TOP PLATE
stack 0 5.0 2.0 2.0 2 5
rect via5 -0.5 4.5 0.5 5.5
rect metal6 -1.0 4.0 1.0 8.0

# SUBSTRATE TIE
# The legs' bodies sit in the substrate, which is vss: a p+ tap under the cap, on a stack up to
# its bottom plate.
set ysub 10.0
rect metal1 -3.0 [expr {$ysub - 0.6}] 3.0 [expr {$ysub + 0.6}]
rect psd -2.9 [expr {$ysub - 0.15}] 2.9 [expr {$ysub + 0.15}]
rect psc -2.83 [expr {$ysub - 0.08}] 2.83 [expr {$ysub + 0.08}]
stack 0 $ysub 1.2 1.2 1 5

# PORTS
portlabel pad_p metal2 -$xleg [expr {$ypad + 0.5}]
portlabel pad_n metal2 $xleg [expr {$ypad + 0.5}]
portlabel vss metal1 -2.0 [expr {$ysub + 0.4}]

select top cell
gds write $out
# A caller that sources this script to look at the cell sets keep_open first.
if {![info exists keep_open]} { quit -noprompt }
