set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(FM_ROOT)]} { set root [file normalize $env(FM_ROOT)] }
set out [file join $root build layout]
file mkdir $out
cd $out

# --- helpers (um) ----------------------------------------------------------------------------
units internal
proc g {v} { expr {round($v * 200.0)} }
proc R {t x1 y1 x2 y2} { box values [g $x1] [g $y1] [g $x2] [g $y2]; paint $t }
# contact cut (0.17) centred on x y
proc cut {t x y} { R $t [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }
# diffusion contact row x1..x2 from y (0.17 high), li 0.08 past its ends
proc row {t x1 x2 y} {
    R $t $x1 $y $x2 [expr {$y + 0.17}]
    R li [expr {$x1 - 0.08}] $y [expr {$x2 + 0.08}] [expr {$y + 0.17}]
}
# diffusion contact column y1..y2 at x (0.17 wide), li 0.08 past its ends
proc col {t x y1 y2} {
    R $t [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    R li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
}
# poly contact with its pad and li
proc pcon {x y} {
    R poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut pc $x $y
    R li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}
proc pad {t x y {h 0.16}} { R $t [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
# li to m2 at x y
proc v1 {x y} {
    cut mcon $x $y
    pad m1 $x $y
    pad via1 $x $y 0.13
    pad m2 $x $y
}
# m2 to m3 at x y
proc v2 {x y} {
    pad via2 $x $y 0.14
    R m2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    pad m3 $x $y 0.2
}
# m3 to m4 at x y, m4 line on to the right edge
proc v3 {x y} {
    R m3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
    pad via3 $x $y
    R m4 [expr {$x - 0.2}] [expr {$y - 0.17}] $::W [expr {$y + 0.17}]
}
# li contact stack onto a rail (m3) at x y
proc tie {x y} { v1 $x $y; v2 $x $y }
# horizontal gate line at y (the pfet's 0.35): nfet part x1..xs (0.15, centred), pfet part xs..x2
proc gline {y x1 x2} {
    R poly $x1 [expr {$y + 0.1}] $::xs [expr {$y + 0.25}]
    if {$x2 > $::xs} { R poly $::xs $y $x2 [expr {$y + 0.35}] }
}
proc label1 {name x y layer idx} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make $idx
}

# --- plan ------------------------------------------------------------------------------------
# x: nfets right-aligned at xn in the left band (under the rails), the VDD n-well xw1..xw2, pfets
# left-aligned at xp, the 4.2 um right band for straps only (the array's VDDC ring and deep n-well).
# Gates run along x (L along y); the four read headers are fingers along y (MR: L along x).
set H 16.32
# n-well 2.3 from the left edge (DAC deep n-well); ndiff 0.34 from it (diff/tap.9)
set xw1 2.30
set xn [expr {$xw1 - 0.34}]
set xp [expr {$xw1 + 0.18}]
# nfet gate 0.15 turns into the pfet's 0.35 here, 0.14 from the ndiff
set xs 2.10
# MR: five S/D strips of 0.29 and four gates of 0.35
set sd 0.29
set xr2 [expr {$xp + 5 * $sd + 4 * 0.35}]
set xw2 [expr {$xr2 + 0.18}]
set W [expr {$xw2 + 4.2}]
# rails (m3) over the full height: EN, RD, VSS over the nfets, VDD over the pfets' source rows
set xEN 0.35
set xRD 1.05
set xVSS 1.75
set xVDD 2.625
# right-band verticals (m3)
set xRWL 5.90
set xVDDC 6.80
set xVDDRB 7.70
set xVDDR 8.60

cellname rename (UNNAMED) fm_header
load fm_header
drc off

# VDD n-well across the top and bottom edges, the same in every row
R nwell $xw1 0 $xw2 $H

# --- band 1: MDP/MDN (RWLB), MA2/MA4 (RD), MA1/MA3 (SEL), MBP1/MBN1 (SEL), MBP2/MBN2 (ENB) ------
# pfet column: RWL | MDP | VDD | MA2 | RWLB | MA1 | VDD | MBP1 | NB | MBP2 | VDDRB
# a shared row of two widths is 0.345: 0.27 of the wide diffusion past its gate holds the contact,
# 0.075 to the narrow gate (poly.4); VDD between MA1 and MBP1 is 0.65 for the nfets' break
set y0 0.30
set yL1 [expr {$y0 + 0.29}]
set yL2 [expr {$yL1 + 0.35 + 0.345}]
set yL3 [expr {$yL2 + 0.35 + 0.29}]
set yL4 [expr {$yL3 + 0.35 + 0.65}]
set yL5 [expr {$yL4 + 0.35 + 0.21}]
set yT1 [expr {$yL5 + 0.35 + 0.29}]
set xp2 [expr {$xp + 2.0}]
set xpa [expr {$xp + 0.42}]
R pdiff $xp $y0 $xp2 [expr {$yL1 + 0.35 + 0.27}]
R pdiff $xp [expr {$yL1 + 0.35}] $xpa [expr {$yL4 - 0.575}]
R pdiff $xp [expr {$yL4 - 0.575}] $xp2 $yT1
foreach {y w} [list $yL1 2.0 $yL2 0.42 $yL3 0.42 $yL4 2.0 $yL5 2.0] {
    R pfet $xp $y [expr {$xp + $w}] [expr {$y + 0.35}]
}
row pdc [expr {$xp + 0.06}] [expr {$xp2 - 0.06}] [expr {$y0 + 0.06}]
row pdc [expr {$xp + 0.06}] [expr {$xp2 - 0.06}] [expr {$yL1 + 0.41}]
row pdc [expr {$xp + 0.06}] [expr {$xpa - 0.06}] [expr {$yL2 + 0.41}]
row pdc [expr {$xp + 0.06}] [expr {$xp2 - 0.06}] [expr {$yL4 - 0.23}]
row pdc [expr {$xp + 0.06}] [expr {$xp2 - 0.06}] [expr {$yL5 + 0.41}]
# nfet column (gates 0.1 inside the pfets'): RWL | MDN | VSS | MA4 | NA | MA3 | RWLB, break, VSS | MBN1 |
# VDDRB | MBN2 | VSS
set xn1 [expr {$xn - 1.0}]
set xn84 [expr {$xn - 0.84}]
set xn42 [expr {$xn - 0.42}]
R ndiff $xn1 $y0 $xn [expr {$yL1 + 0.25 + 0.47}]
R ndiff $xn84 [expr {$yL1 + 0.25}] $xn [expr {$yL3 + 0.25 + 0.29}]
R ndiff $xn1 [expr {$yL4 + 0.1 - 0.29}] $xn [expr {$yL4 + 0.25 + 0.335}]
R ndiff $xn42 [expr {$yL4 + 0.25}] $xn [expr {$yL5 + 0.25 + 0.29}]
foreach {y w} [list $yL1 1.0 $yL2 0.84 $yL3 0.84 $yL4 1.0 $yL5 0.42] {
    R nfet [expr {$xn - $w}] [expr {$y + 0.1}] $xn [expr {$y + 0.25}]
}
row ndc [expr {$xn1 + 0.06}] [expr {$xn - 0.06}] [expr {$y0 + 0.06}]
row ndc [expr {$xn1 + 0.06}] [expr {$xn - 0.06}] [expr {$yL1 + 0.41}]
row ndc [expr {$xn84 + 0.06}] [expr {$xn - 0.06}] [expr {$yL3 + 0.31}]
row ndc [expr {$xn1 + 0.06}] [expr {$xn - 0.06}] [expr {$yL4 - 0.13}]
row ndc [expr {$xn1 + 0.06}] [expr {$xn - 0.06}] [expr {$yL4 + 0.31}]
row ndc [expr {$xn42 + 0.06}] [expr {$xn - 0.06}] [expr {$yL5 + 0.31}]
# gates; inputs from the left, RWLB and ENB from the right end of the pfets
set xpc [expr {$xp2 + 0.32}]
gline $yL1 [expr {$xn1 - 0.13}] [expr {$xpc + 0.135}]
gline $yL2 0.465 [expr {$xpa + 0.13}]
gline $yL3 0.165 [expr {$xpa + 0.13}]
gline $yL4 0.165 [expr {$xp2 + 0.13}]
gline $yL5 [expr {$xn42 - 0.13}] [expr {$xpc + 0.135}]
pcon $xpc [expr {$yL1 + 0.175}]
pcon 0.6 [expr {$yL2 + 0.175}]
pcon 0.3 [expr {$yL3 + 0.175}]
pcon 0.3 [expr {$yL4 + 0.175}]
pcon $xpc [expr {$yL5 + 0.175}]
# RWL: both drains across the gap
set yRWL [expr {$y0 + 0.145}]
R li [expr {$xn1 - 0.02}] [expr {$yRWL - 0.085}] [expr {$xp + 0.06}] [expr {$yRWL + 0.085}]
# RWLB: MA3's drain and MA1/MA2's across the gap, then to MDP/MDN's gate
set ya [expr {$yL2 + 0.495}]
set yb [expr {$yL3 + 0.395}]
R li 2.15 [expr {$ya - 0.085}] 2.32 [expr {$yb + 0.085}]
R li [expr {$xn - 0.1}] [expr {$yb - 0.085}] 2.32 [expr {$yb + 0.085}]
R li 2.15 [expr {$ya - 0.085}] [expr {$xpc + 0.085}] [expr {$ya + 0.085}]
R li [expr {$xpc - 0.085}] [expr {$yL1 + 0.175}] [expr {$xpc + 0.085}] [expr {$ya + 0.085}]
# VDDRB: MBN1/MBN2's drain to MBP2's
set yc [expr {$yL4 + 0.395}]
set yd [expr {$yL5 + 0.495}]
R li [expr {$xn - 0.1}] [expr {$yc - 0.085}] 2.32 [expr {$yc + 0.085}]
R li 2.15 [expr {$yc - 0.085}] 2.32 [expr {$yd + 0.085}]
R li 2.15 [expr {$yd - 0.085}] [expr {$xp + 0.1}] [expr {$yd + 0.085}]
# sources onto the rails
foreach y [list [expr {$yL1 + 0.495}] [expr {$yL4 - 0.045}] [expr {$yL5 + 0.395}]] { tie $xVSS $y }
foreach y [list [expr {$yL1 + 0.495}] [expr {$yL4 - 0.145}]] { tie $xVDD $y }

# --- band 2: MC (core header), gate ENB, L along x ---------------------------------------------
set yC [expr {$yT1 + 0.275}]
set xg1 [expr {$xp + $sd}]
set xg2 [expr {$xg1 + 2.0}]
R pdiff $xp $yC [expr {$xg2 + $sd}] [expr {$yC + 1.0}]
R pfet $xg1 $yC $xg2 [expr {$yC + 1.0}]
R poly $xg1 [expr {$yC - 0.13}] $xg2 $yC
R poly $xg1 [expr {$yC + 1.0}] $xg2 [expr {$yC + 1.485}]
set pcC [list 4.5 [expr {$yC + 1.32}]]
cut pc {*}$pcC
R li [expr {4.5 - 0.085}] [expr {$yC + 1.155}] [expr {4.5 + 0.085}] [expr {$yC + 1.485}]
col pdc $xVDD [expr {$yC + 0.06}] [expr {$yC + 0.94}]
set xD [expr {$xg2 + 0.145}]
col pdc $xD [expr {$yC + 0.06}] [expr {$yC + 0.94}]
tie $xVDD [expr {$yC + 0.5}]
set yT2 [expr {$yC + 1.485 + 0.075}]
# p-tap beside it
set yt [expr {$yC + 0.35}]
R psd [expr {$xn - 0.56}] $yt $xn [expr {$yt + 0.34}]
row psc [expr {$xn - 0.5}] [expr {$xn - 0.06}] [expr {$yt + 0.085}]
tie $xVSS [expr {$yt + 0.17}]

# --- band 3: EN inverter MENP/MENN and SEL inverter MSP/MSN, sharing VDD / VSS --------------------
set yM1 [expr {$yT2 + 0.29}]
set yM2 [expr {$yM1 + 0.35 + 0.345}]
set yT3 [expr {$yM2 + 0.35 + 0.29}]
set xp84 [expr {$xp + 0.84}]
R pdiff $xp $yT2 $xpa [expr {$yM2}]
R pdiff $xp [expr {$yM2 - 0.27}] $xp84 $yT3
R pfet $xp $yM1 $xpa [expr {$yM1 + 0.35}]
R pfet $xp $yM2 $xp84 [expr {$yM2 + 0.35}]
R ndiff $xn42 $yT2 $xn [expr {$yM2 + 0.1}]
R ndiff $xn84 [expr {$yM2 + 0.1 - 0.47}] $xn $yT3
R nfet $xn42 [expr {$yM1 + 0.1}] $xn [expr {$yM1 + 0.25}]
R nfet $xn84 [expr {$yM2 + 0.1}] $xn [expr {$yM2 + 0.25}]
row pdc [expr {$xp + 0.06}] [expr {$xpa - 0.06}] [expr {$yT2 + 0.06}]
row pdc [expr {$xp + 0.06}] [expr {$xp84 - 0.06}] [expr {$yM2 - 0.23}]
row pdc [expr {$xp + 0.06}] [expr {$xp84 - 0.06}] [expr {$yM2 + 0.41}]
row ndc [expr {$xn42 + 0.06}] [expr {$xn - 0.06}] [expr {$yT2 + 0.06}]
row ndc [expr {$xn84 + 0.06}] [expr {$xn - 0.06}] [expr {$yM2 - 0.23}]
row ndc [expr {$xn84 + 0.06}] [expr {$xn - 0.06}] [expr {$yM2 + 0.41}]
gline $yM1 0.705 [expr {$xpa + 0.13}]
gline $yM2 0.165 [expr {$xp84 + 0.13}]
pcon 0.84 [expr {$yM1 + 0.175}]
pcon 0.3 [expr {$yM2 + 0.175}]
tie $xVSS [expr {$yM2 - 0.145}]
tie $xVDD [expr {$yM2 - 0.145}]
# ENB: both drains, MC's gate, and round the right of MC down to MBP2/MBN2's gate
set yE [expr {$yT2 + 0.145}]
set xe 5.315
R li [expr {$xn42 - 0.02}] [expr {$yE - 0.085}] [expr {$xe + 0.085}] [expr {$yE + 0.085}]
R li [expr {4.5 - 0.085}] [expr {$yC + 1.155}] [expr {4.5 + 0.085}] $yE
R li [expr {$xe - 0.085}] [expr {$yL5 + 0.09}] [expr {$xe + 0.085}] $yE
R li $xpc [expr {$yL5 + 0.09}] [expr {$xe + 0.085}] [expr {$yL5 + 0.26}]
# SELB: both drains to MR's gate bar
set yS [expr {$yM2 + 0.495}]
set xsb 3.9
R li [expr {$xn84 - 0.02}] [expr {$yS - 0.085}] [expr {$xsb + 0.085}] [expr {$yS + 0.085}]

# --- band 4: MR1..MR4 (read header) as four fingers, MRD (VDDR discharge) in the left band -------
# gate bar below the fingers, its contact 0.235 from both p-diffusions (licon.9)
set yB [expr {$yT3 + 0.075}]
set yR [expr {$yB + 0.57}]
set yRt [expr {$yR + 5.0}]
R poly [expr {$xp + $sd}] $yB [expr {$xr2 - $sd}] [expr {$yB + 0.41}]
# its li widened along x, clear of the source column above
set y [expr {$yB + 0.245}]
R poly [expr {$xsb - 0.135}] [expr {$y - 0.165}] [expr {$xsb + 0.135}] [expr {$y + 0.165}]
cut pc $xsb $y
R li [expr {$xsb - 0.165}] [expr {$y - 0.085}] [expr {$xsb + 0.165}] [expr {$y + 0.085}]
R li [expr {$xsb - 0.085}] $yS [expr {$xsb + 0.085}] $y
R pdiff $xp $yR $xr2 $yRt
set xS {}
set xDR {}
for {set k 0} {$k < 5} {incr k} {
    set xc [expr {$xp + 0.145 + $k * ($sd + 0.35)}]
    col pdc $xc [expr {$yR + 0.06}] [expr {$yRt - 0.06}]
    R mcon [expr {$xc - 0.085}] [expr {$yR + 0.06}] [expr {$xc + 0.085}] [expr {$yRt - 0.06}]
    if {$k % 2 == 0} {
        lappend xS $xc
    } else {
        lappend xDR $xc
        R m1 [expr {$xc - 0.115}] $yR [expr {$xc + 0.115}] $yRt
    }
    if {$k < 4} {
        set x1 [expr {$xc + 0.145}]
        R pfet $x1 $yR [expr {$x1 + 0.35}] $yRt
        R poly $x1 [expr {$yB + 0.41}] [expr {$x1 + 0.35}] $yR
        R poly $x1 $yRt [expr {$x1 + 0.35}] [expr {$yRt + 0.13}]
    }
}
# n-tap above, joined to the sources in m1
set yN [expr {$yRt + 0.32}]
# the tap overlaps its contact by 0.12 across the row (licon.7)
R nsd [expr {$xp + 0.06}] $yN [expr {$xr2 - 0.06}] [expr {$yN + 0.41}]
row nsc [expr {$xp + 0.12}] [expr {$xr2 - 0.12}] [expr {$yN + 0.12}]
R mcon [expr {$xp + 0.12}] [expr {$yN + 0.12}] [expr {$xr2 - 0.12}] [expr {$yN + 0.29}]
R m1 [expr {$xp + 0.06}] [expr {$yN + 0.06}] [expr {$xr2 - 0.06}] [expr {$yN + 0.35}]
foreach xc $xS { R m1 [expr {$xc - 0.115}] $yR [expr {$xc + 0.115}] [expr {$yN + 0.35}] }
set yV [expr {$yR + 3.5}]
v1 $xVDD $yV
v2 $xVDD $yV
# MRD: L 0.5 beside the bar, gate from SELB on the left
set yDg [expr {$yT3 + 0.56}]
R ndiff $xn42 [expr {$yDg - 0.29}] $xn [expr {$yDg + 0.79}]
R nfet $xn42 $yDg $xn [expr {$yDg + 0.5}]
R poly 1.13 $yDg [expr {$xn + 0.13}] [expr {$yDg + 0.5}]
pcon 1.265 [expr {$yDg + 0.25}]
R li 1.18 $yS 1.35 [expr {$yDg + 0.25}]
row ndc [expr {$xn42 + 0.06}] [expr {$xn - 0.06}] [expr {$yDg - 0.23}]
row ndc [expr {$xn42 + 0.06}] [expr {$xn - 0.06}] [expr {$yDg + 0.56}]
tie $xVSS [expr {$yDg - 0.145}]
# p-tap above MRD
set yt2 [expr {$yDg + 1.155}]
R psd [expr {$xn - 0.56}] $yt2 $xn [expr {$yt2 + 0.34}]
row psc [expr {$xn - 0.5}] [expr {$xn - 0.06}] [expr {$yt2 + 0.085}]
tie $xVSS [expr {$yt2 + 0.17}]

# --- inputs ----------------------------------------------------------------------------------
# SEL: the three gates in m1, stub in m2 to the left edge
set ySEL 4.5
R m1 0.185 [expr {$yL3 + 0.03}] 0.415 [expr {$yM2 + 0.32}]
foreach y [list [expr {$yL3 + 0.175}] [expr {$yL4 + 0.175}] [expr {$yM2 + 0.175}]] { cut mcon 0.3 $y }
pad m1 0.3 $ySEL
pad via1 0.3 $ySEL 0.13
R m2 0 [expr {$ySEL - 0.16}] 0.46 [expr {$ySEL + 0.16}]
# EN and RD down from their rails
set y [expr {$yM1 + 0.175}]
v1 0.84 $y
R m2 $xEN [expr {$y - 0.16}] 0.84 [expr {$y + 0.16}]
v2 $xEN $y
set y [expr {$yL2 + 0.175}]
v1 0.6 $y
R m2 0.6 [expr {$y - 0.16}] $xRD [expr {$y + 0.16}]
v2 $xRD $y

# --- outputs to the right edge ---------------------------------------------------------------
# RWL: m2 to the band, m3 up, m4 at 7.185
set x 4.2
v1 $x $yRWL
R m2 $x [expr {$yRWL - 0.16}] $xRWL [expr {$yRWL + 0.16}]
v2 $xRWL $yRWL
R m3 [expr {$xRWL - 0.15}] $yRWL [expr {$xRWL + 0.15}] 7.185
v3 $xRWL 7.185
# VDDRB: m4 at 5.865
v1 $x $yd
R m2 $x [expr {$yd - 0.16}] $xVDDRB [expr {$yd + 0.16}]
v2 $xVDDRB $yd
R m3 [expr {$xVDDRB - 0.15}] $yd [expr {$xVDDRB + 0.15}] 5.865
v3 $xVDDRB 5.865
# VDDC: MC's drain, m3 down to the m2 rail at 2.38
set y [expr {$yC + 0.6}]
v1 $xD $y
R m2 $xD [expr {$y - 0.16}] $xVDDC [expr {$y + 0.16}]
v2 $xVDDC $y
R m3 [expr {$xVDDC - 0.15}] 2.38 [expr {$xVDDC + 0.15}] $y
v2 $xVDDC 2.38
R m2 $xVDDC 2.22 $W 2.54
# VDDR: MR's drains and MRD's in m2, m3 down to m4 at 5.21
set y [expr {$yDg + 0.645}]
v1 $xVSS $y
foreach xc $xDR { pad m1 $xc $y; pad via1 $xc $y 0.13; pad m2 $xc $y }
R m2 $xVSS [expr {$y - 0.16}] $xVDDR [expr {$y + 0.16}]
v2 $xVDDR $y
R m3 [expr {$xVDDR - 0.15}] 5.21 [expr {$xVDDR + 0.15}] $y
v3 $xVDDR 5.21
# VSS: the array's rail at 10.54 tied to the VSS rail
v2 $xVSS 10.54
R m2 $xVSS 10.38 $W 10.70

# --- rails and ports -------------------------------------------------------------------------
foreach {x w} [list $xEN 0.4 $xRD 0.4 $xVSS 0.4 $xVDD 0.45] {
    R m3 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $H
}
set xe [expr {$W - 0.1}]
label1 VDD $xVDD 15.5 metal3 1
label1 VSS $xVSS 15.5 metal3 2
label1 EN $xEN 15.5 metal3 3
label1 SEL 0.1 $ySEL metal2 4
label1 RD $xRD 15.5 metal3 5
label1 VDDC $xe 2.38 metal2 6
label1 VDDR $xe 5.21 metal4 7
label1 RWL $xe 7.185 metal4 8
label1 VDDRB $xe 5.865 metal4 9
property FIXED_BBOX "0 0 [g $W] [g $H]"
puts "CELL fm_header [format %.3f $W] x [format %.3f $H] um"
gds write fm_header.gds
quit -noprompt
