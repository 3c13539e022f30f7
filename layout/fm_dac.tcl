set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(FM_ROOT)]} { set root [file normalize $env(FM_ROOT)] }
set out [file join $root build layout]
file mkdir $out
cd $out

# --- sizes from the schematic (um) -----------------------------------------------------------
# Magic extracts a res_high_po body as l = drawn length + 0.16 (the marker reaches 0.08 into each head)
set WR 1.41
set LS [expr {8.0 - 0.16}]
set LE [expr {281.55 - 0.16}]
set WG 0.35
set NG 8
set LG [expr {2000.0 / $NG - 0.16}]
set HD 2.16

# --- helpers (um) ----------------------------------------------------------------------------
units internal
proc g {v} { expr {round($v * 200.0)} }
proc R {t x1 y1 x2 y2} { box values [g $x1] [g $y1] [g $x2] [g $y2]; paint $t }
proc E {t x1 y1 x2 y2} { box values [g $x1] [g $y1] [g $x2] [g $y2]; erase $t }
proc sq {t x y h} { R $t [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
proc cut {t x y} { sq $t $x $y 0.085 }
proc lic {x y} { R li [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}] }
# wires: horizontal at y, vertical at x
proc hw {t y x1 x2 {w 0.14}} {
    R $t [expr {min($x1, $x2) - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2) + $w / 2.0}] [expr {$y + $w / 2.0}]
}
proc vw {t x y1 y2 {w 0.14}} {
    R $t [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + $w / 2.0}]
}
# mcon on li, via1, via2, via3 with their pads (m2 0.085 past the via2 cut, via2.5)
proc mc {x y} { cut mcon $x $y; sq m1 $x $y 0.16 }
proc v1 {x y} { sq via1 $x $y 0.13; sq m1 $x $y 0.16; sq m2 $x $y 0.16 }
proc v2 {x y} { sq via2 $x $y 0.14; sq m2 $x $y 0.19; sq m3 $x $y 0.2 }
proc v3 {x y} { sq via3 $x $y 0.16; sq m3 $x $y 0.25; sq m4 $x $y 0.2 }
proc up3 {x y} { mc $x $y; v1 $x $y; v2 $x $y }
# m3 stub from a pad at y down to pin line yl (via2 onto the line's m2)
proc stub {x y yl} { vw m3 $x $y $yl 0.3; v2 $x $yl }
proc drop {x y yl} { up3 $x $y; stub $x $y $yl }
proc lab {name x y layer idx} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make $idx
}
# res_high_po: heads of HD on both ends of a straight body; returns the heads' centres
proc res {x y w lb} {
    set y1 [expr {$y + $::HD}]
    set y2 [expr {$y1 + $lb}]
    R xpc $x $y [expr {$x + $w}] $y1
    R xhrpoly $x $y1 [expr {$x + $w}] $y2
    R xpc $x $y2 [expr {$x + $w}] [expr {$y2 + $::HD}]
    return [list [expr {$y + $::HD / 2.0}] [expr {$y2 + $::HD / 2.0}]]
}
# li across the gap between two heads side by side
proc bridge {x1 x2 y} { R li $x1 $y $x2 [expr {$y + $::HD}] }
# MOS on a horizontal diffusion: contact, gate, contact; d is the diffusion type, t the channel type;
# the gate pad sits below (side -1) or above (+1); returns {xL xG xR yPad ycontacts}
proc mos {d t x0 y0 L W side} {
    set xL [expr {$x0 + 0.145}]
    set g1 [expr {$x0 + 0.29}]
    set g2 [expr {$g1 + $L}]
    set xR [expr {$g2 + 0.145}]
    R $d $x0 $y0 [expr {$g2 + 0.29}] [expr {$y0 + $W}]
    set n [expr {max(1, int(($W - 0.12) / 0.5 + 1e-9))}]
    set ys {}
    for {set i 0} {$i < $n} {incr i} { lappend ys [expr {$y0 + $W * ($i + 0.5) / $n}] }
    set c [expr {$d eq "ndiff" ? "ndc" : "pdc"}]
    foreach x [list $xL $xR] {
        foreach y $ys { cut $c $x $y }
        R li [expr {$x - 0.085}] [expr {[lindex $ys 0] - 0.17}] [expr {$x + 0.085}] [expr {[lindex $ys end] + 0.17}]
    }
    lassign [gp $t $g1 $g2 $y0 $W $side] xg yp
    return [list $xL $xg $xR $yp $ys]
}
# channel t over g1..g2 on a diffusion y0..y0+W, end cap, and the poly pad with its contact
proc gp {t g1 g2 y0 W side} {
    R $t $g1 $y0 $g2 [expr {$y0 + $W}]
    set xg [expr {($g1 + $g2) / 2.0}]
    # pad contact 0.19 from n-diffusion, 0.235 from p-diffusion (licon.9)
    set d [expr {$t eq "pfet" ? 0.32 : 0.275}]
    if {$side < 0} {
        R poly $g1 [expr {$y0 + $W}] $g2 [expr {$y0 + $W + 0.13}]
        set yp [expr {$y0 - $d}]
        R poly $g1 [expr {$yp + 0.085}] $g2 $y0
    } else {
        R poly $g1 [expr {$y0 - 0.13}] $g2 $y0
        set yp [expr {$y0 + $W + $d}]
        R poly $g1 [expr {$y0 + $W}] $g2 [expr {$yp - 0.085}]
    }
    R poly [expr {$xg - 0.135}] [expr {$yp - 0.165}] [expr {$xg + 0.135}] [expr {$yp + 0.165}]
    cut pc $xg $yp
    R li [expr {$xg - 0.085}] [expr {$yp - 0.165}] [expr {$xg + 0.085}] [expr {$yp + 0.165}]
    return [list $xg $yp]
}
# butted tap right of a source contact at xs (n-tap for p-diffusion, p-tap for n-diffusion)
proc butt {tap y0 W xs} {
    set c [expr {$tap eq "nsd" ? "nsc" : "psc"}]
    # the source runs 0.3 past the gate to the tap (poly.6)
    R [expr {$tap eq "nsd" ? "pdiff" : "ndiff"}] $xs $y0 [expr {$xs + 0.155}] [expr {$y0 + $W}]
    R $tap [expr {$xs + 0.155}] $y0 [expr {$xs + 0.495}] [expr {$y0 + $W}]
    set xt [expr {$xs + 0.35}]
    cut $c $xt [expr {$y0 + $W / 2.0}]
    R li [expr {$xs - 0.085}] [expr {$y0 + $W / 2.0 - 0.17}] [expr {$xt + 0.085}] [expr {$y0 + $W / 2.0 + 0.17}]
    return $xt
}
# p-tap (VSS) at x y
proc ptap {x y} { sq psd $x $y 0.205; cut psc $x $y; sq li $x $y 0.17 }

cellname rename (UNNAMED) fm_dac
load fm_dac
drc off

# --- plan ------------------------------------------------------------------------------------
# Bottom strip: the 22 pins on m2, 0.6 apart, from the left edge; drops reach them on m3.
set pins {VRP VRN VDD VSS DEN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13
    TAP14 TAP15 TAP16}
set i 0
foreach p $pins { set yL($p) [expr {0.6 + 0.6 * $i}]; incr i }
# Above it: the 32 end bodies (RP then RN) at one pitch over the full height, then a column with the
# logic and RGN on its left and the tap switches under the segment row on its right.
set P [expr {$WR + 0.21}]
set xE0 1.2
set yE [expr {$yL(TAP16) + 0.4}]
set yM 14.4
set yNP 13.65
set yVSS 16.0
set ySK 16.7
set yT16 17.4
set yT0 18.1
set yGN 18.8
set yDB 19.4
set yS 17.1
set yG 20.4

# --- end strings: RP1..RP16 (VRP to NP), RN16..RN1 (VRN to NN) --------------------------------
# 32 bodies alike, side by side; in each string the ends meet head to head by li, alternately at the top
# and the bottom, so the two end nets of each string sit at its bottom.
for {set j 0} {$j < 32} {incr j} {
    set x($j) [expr {$xE0 + $j * $P}]
    lassign [res $x($j) $yE $WR $LE] ybE ytE
    set q [expr {$j % 16}]
    if {$q % 2 == 0} { bridge [expr {$x($j) + $WR}] [expr {$x($j) + $P}] [expr {$ytE - $HD / 2.0}] }
    if {$q % 2 == 1 && $q < 15} { bridge [expr {$x($j) + $WR}] [expr {$x($j) + $P}] $yE }
}
set xc [expr {$WR / 2.0}]
# VRP at RP1, VRN at RN16: m3 drops through the strip
drop [expr {$x(0) + $xc}] $ybE $yL(VRP)
drop [expr {$x(16) + $xc}] $ybE $yL(VRN)
# NP from RP16 on m2 under the RN heads to MSWP (no metal over the end bodies)
set xNP [expr {$x(15) + $xc}]
mc $xNP $ybE
v1 $xNP $ybE
vw m2 $xNP $ybE $yNP
set xEnd [expr {$x(31) + $WR}]

# --- RGN: NG straight pieces in series, joined by li (VRN at the first, GN at the last) -----------
set xG0 [expr {$xEnd + 1.0}]
set PG [expr {$WG + 0.21}]
for {set k 0} {$k < $NG} {incr k} {
    set xg($k) [expr {$xG0 + $k * $PG}]
    lassign [res $xg($k) $yG $WG $LG] ybG ytG
    if {$k % 2 == 0} { bridge [expr {$xg($k) + $WG}] [expr {$xg($k) + $PG}] [expr {$ytG - $HD / 2.0}] }
    if {$k % 2 == 1 && $k < $NG - 1} { bridge [expr {$xg($k) + $WG}] [expr {$xg($k) + $PG}] $yG }
}
set xV [expr {$xg(0) + $WG / 2.0}]
set xW [expr {$xg([expr {$NG - 1}]) + $WG / 2.0}]
mc $xW $ybG
vw m1 $xW $ybG $yGN
v1 $xW $yGN
drop $xV $ybG $yL(VRN)

# --- MSWN in an isolated p-well (body VRN); deep n-well under an n-well ring ---------------------
# hole: 0.34 ndiff to n-well, 0.27 diff to tap, 0.13 p-tap to n-well; ring 1.03 inside and 0.4
# outside the deep n-well; the ring runs on into the PMOS n-well, whose n-taps put it at VDD
set xI [expr {$xEnd + 1.6}]
set hx0 [expr {$xI + 1.43}]
set hy0 [expr {$yM - 0.34}]
set hW 2.23
set hH [expr {2.0 + 0.34 + 0.64}]
set nwB [expr {$hy0 - 1.43}]
set nwT [expr {$hy0 + $hH + 1.43}]
R dnwell [expr {$xI + 0.4}] [expr {$nwB + 0.4}] [expr {$hx0 + $hW + 1.03}] [expr {$nwT - 0.4}]
lassign [mos ndiff nfet [expr {$hx0 + 0.34}] $yM 0.5 2.0 1] dL dG dR dP dY
# NN: RN1's head to the drain on m1
mc [expr {$x(31) + $xc}] [expr {$yM + 0.8}]
hw m1 [expr {$yM + 0.8}] [expr {$x(31) + $xc}] $dL
foreach y $dY { mc $dL $y }
# VRN tap
set xVt [expr {$dR + 0.145 + 0.27 + 0.205}]
ptap $xVt [expr {$yM + 0.205}]
drop $xVt [expr {$yM + 0.205}] $yL(VRN)
# T0 up on m2 to its m3 track
mc $dR [lindex $dY end]
v1 $dR [lindex $dY end]
vw m2 $dR [lindex $dY end] $yT0
v2 $dR $yT0
set xT0a $dR
# GN from the gate pad up to its m2 track
mc $dG $dP
vw m1 $dG $dP $yGN
v1 $dG $yGN
set xGNa $dG
set ringR [expr {$hx0 + $hW + 1.43}]

# --- PMOS in the ring's n-well: MPC (GN, gate VSS) and MPU (gate DENB, VDD) on one diffusion, MINP --
set xp0 [expr {$ringR + 0.3}]
set cGN [expr {$xp0 + 0.145}]
set cU [expr {$xp0 + 1.735}]
set yC [expr {$yM + 0.5}]
R pdiff $xp0 $yM [expr {$cU + 0.155}] [expr {$yM + 1.0}]
lassign [gp pfet [expr {$xp0 + 0.29}] [expr {$xp0 + 0.79}] $yM 1.0 -1] gC pC
lassign [gp pfet [expr {$xp0 + 1.09}] [expr {$xp0 + 1.59}] $yM 1.0 1] gU pU
cut pdc $cGN $yC
lic $cGN $yC
cut pdc $cU $yC
set tU [butt nsd $yM 1.0 $cU]
drop $gC $pC $yL(VSS)
mc $cGN $yC
vw m1 $cGN $yC $yGN
v1 $cGN $yGN
hw m2 $yGN $xGNa $cGN
mc $gU $pU
vw m1 $gU $pU $yDB
v1 $gU $yDB
set xDBa $gU
drop $tU [expr {$yM + 0.5}] $yL(VDD)
# MINP: DENB on the left, VDD on the right with its n-tap
set xq0 [expr {$tU + 0.145 + 0.5}]
lassign [mos pdiff pfet $xq0 $yM 0.5 0.42 -1] iL iG iR iP iY
set tI [butt nsd $yM 0.42 $iR]
drop $iG $iP $yL(DEN)
mc $iL [lindex $iY 0]
vw m1 $iL [lindex $iY 0] $yDB
v1 $iL $yDB
drop $tI [expr {$yM + 0.21}] $yL(VDD)
R nwell $xI $nwB [expr {$tI + 0.17 + 0.18}] $nwT
# keep-out frame (G4): wells 2.3 from the edges
if {$xI < 2.3 || $nwB < 2.3} { error "n-well inside the keep-out frame" }
E nwell $hx0 $hy0 [expr {$hx0 + $hW}] [expr {$hy0 + $hH}]
R pwell $hx0 $hy0 [expr {$hx0 + $hW}] [expr {$hy0 + $hH}]
set nwR [expr {$tI + 0.35}]

# --- MSWP (NP to T16, gate DEN) and MINN (DENB, gate DEN) in the substrate ----------------------
set xs0 [expr {$nwR + 0.34 + 0.5}]
lassign [mos ndiff nfet $xs0 $yM 0.5 2.0 -1] sL sG sR sP sY
drop $sG $sP $yL(DEN)
foreach y $sY { mc $sL $y }
set xj [expr {$sL - 0.5}]
hw m1 [lindex $sY 0] $xj $sL
vw m1 $xj [lindex $sY 0] $yNP
v1 $xj $yNP
hw m2 $yNP $xNP $xj
foreach y $sY { mc $sR $y }
vw m1 $sR [lindex $sY 0] $yT16
v1 $sR $yT16
v2 $sR $yT16
set xT16a $sR
# VSS tap to the strip
set xpt [expr {$sR + 0.145 + 0.27 + 0.205 + 0.1}]
ptap $xpt $yVSS
drop $xpt $yVSS $yL(VSS)
set xn0 [expr {$xpt + 0.6}]
lassign [mos ndiff nfet $xn0 $yM 0.5 0.42 -1] nL nG nR nP nY
drop $nG $nP $yL(DEN)
mc $nL [lindex $nY 0]
vw m1 $nL [lindex $nY 0] $yVSS
v1 $nL $yVSS
mc $nR [lindex $nY 0]
set xk [expr {$nR + 0.45}]
hw m1 [lindex $nY 0] $nR $xk
vw m1 $xk [lindex $nY 0] $yDB
v1 $xk $yDB
hw m2 $yDB $xDBa $xk
# DENB to MHOLD's gate on m1 under the switches' contacts
vw m1 $xk [lindex $nY 0] $nP

# --- segment row: dummy, RS1..RS16, dummy; tap switches MHOLD, MT0..MT16 below ------------------
# RS_k joins T(k-1) and T(k): odd taps at the top heads, even taps at the bottom heads
set xR [expr {$nR + 0.145 + 2.6}]
for {set p 0} {$p < 18} {incr p} {
    set xs($p) [expr {$xR + $p * $P}]
    lassign [res $xs($p) $yS $WR $LS] ybS ytS
    if {$p >= 1 && $p <= 15 && $p % 2 == 1} { bridge [expr {$xs($p) + $WR}] [expr {$xs($p) + $P}] [expr {$ytS - $HD / 2.0}] }
    if {$p >= 2 && $p <= 14 && $p % 2 == 0} { bridge [expr {$xs($p) + $WR}] [expr {$xs($p) + $P}] $yS }
}
# T(k) at the gap right of body k; T0 and T16 inside RS1's and RS16's heads. The odd taps come down from
# the top heads on m1 over the gaps, so every segment has one such wire along one side; no metal crosses a body
for {set k 0} {$k <= 16} {incr k} { set xt($k) [expr {$xR + ($k + 1) * $P - 0.105}] }
set xt(0) [expr {$xt(0) + 0.2}]
set xt(16) [expr {$xt(16) - 0.2}]
set yHb [expr {$ybS + 0.7}]
for {set k 0} {$k <= 16} {incr k} {
    # switch: SK on the left contact, T(k) on the right, gate pad below to its TAP line
    lassign [mos ndiff nfet [expr {$xt($k) - 0.935}] $yM 0.5 1.0 -1] mL mG mR mP mY
    drop $mG $mP $yL(TAP$k)
    mc $mL [lindex $mY 0]
    vw m1 $mL [lindex $mY 0] $ySK
    v1 $mL $ySK
    mc $mR [lindex $mY 0]
    if {$k % 2 == 1} { set yh $ytS } else { set yh $yHb }
    mc $xt($k) $yh
    vw m1 $xt($k) [lindex $mY 0] $yh
    if {$k == 8} { v1 $xt($k) $yVSS }
    # substrate taps between switches (T8 is VSS itself; MT0 and MT16 sit closer to their neighbours)
    if {$k > 0 && $k < 15 && $k != 8} {
        set xp [expr {$xt($k) + 0.415}]
        ptap $xp $yVSS
        mc $xp $yVSS
        v1 $xp $yVSS
    }
}
v1 $xt(0) $yT0
v2 $xt(0) $yT0
hw m3 $yT0 $xT0a $xt(0) 0.3
v1 $xt(16) $yT16
v2 $xt(16) $yT16
hw m3 $yT16 $xT16a $xt(16) 0.3
# MHOLD: SK to VSS, gate DENB from MINN
set xh [expr {$xt(0) - 2.4}]
lassign [mos ndiff nfet [expr {$xh - 0.935}] $yM 0.5 1.0 -1] hL hG hR hP hY
mc $hG $hP
hw m1 $nP $xk $hG
mc $hL [lindex $hY 0]
vw m1 $hL [lindex $hY 0] $ySK
v1 $hL $ySK
mc $hR [lindex $hY 0]
vw m1 $hR [lindex $hY 0] $yVSS
# dummies: both heads on VSS, tied on their outer sides
set xd0 [expr {$xs(0) - 0.25}]
set xd1 [expr {$xs(17) + $WR + 0.25}]
foreach p {0 17} xd [list $xd0 $xd1] {
    set xm [expr {$xs($p) + $WR / 2.0}]
    foreach y [list $ybS $ytS] {
        mc $xm $y
        hw m1 $y $xm $xd
    }
    vw m1 $xd $ytS $yVSS
    v1 $xd $yVSS
}
hw m1 $yVSS $hR $xd0 0.32
v1 $hR $yVSS
# VSS and SK buses; SK leaves the right edge on m4
set Wc [expr {$xd1 + 1.2}]
hw m2 $yVSS $xpt $xd1 0.32
hw m2 $ySK $hL [expr {$Wc - 0.4}] 0.32
v2 [expr {$Wc - 0.4}] $ySK
v3 [expr {$Wc - 0.4}] $ySK
hw m4 $ySK [expr {$Wc - 0.4}] $Wc 0.4

# --- pins: m2 lines from the left edge to their last drop ----------------------------------------
set xLast(VRP) [expr {$x(0) + $xc}]
set xLast(VRN) $xVt
set xLast(VDD) $tI
set xLast(VSS) $xpt
set xLast(DEN) $nG
for {set k 0} {$k <= 16} {incr k} { set xLast(TAP$k) [expr {$xt($k) - 0.395}] }
foreach p $pins { hw m2 $yL($p) 0 $xLast($p) 0.16 }

set H [expr {$yE + 2 * $HD + $LE + 0.3}]
set idx 1
foreach p {VDD VSS VRP VRN DEN} {
    lab $p 0.08 $yL($p) metal2 $idx
    incr idx
}
for {set k 16} {$k >= 0} {incr k -1} {
    lab TAP$k 0.08 $yL(TAP$k) metal2 $idx
    incr idx
}
lab SK [expr {$Wc - 0.08}] $ySK metal4 $idx
property FIXED_BBOX "0 0 [g $Wc] [g $H]"
puts "CELL fm_dac [format %.3f $Wc] x [format %.3f $H] um"
gds write fm_dac.gds
quit -noprompt
