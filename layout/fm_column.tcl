set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(FM_ROOT)]} { set root [file normalize $env(FM_ROOT)] }
set out [file join $root build layout]
file mkdir $out
cd $out

# --- helpers (um) ----------------------------------------------------------------------------
units internal
proc g {v} { expr {round($v * 200.0)} }
proc R {t x1 y1 x2 y2} { box values [g $x1] [g $y1] [g $x2] [g $y2]; paint $t }
proc E {t x1 y1 x2 y2} { box values [g $x1] [g $y1] [g $x2] [g $y2]; erase $t }
proc cut {t x y} { R $t [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }
# poly pad, contact and li pad centred on x y
proc pcon {x y} {
    R poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut pc $x $y
    R li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}
# mcon with its m1 pad
proc mc {x y} {
    cut mcon $x $y
    R m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
# via1 with its m1 and m2 pads
proc v1 {x y} {
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    R m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    R m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc v2 {x y} {
    R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    R m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    R m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc lab {name x y layer idx} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make $idx
}

# A row of series devices, bottom (b) or top (t) aligned on y0: nodes {c name ?len? ?x?} (contacted,
# x its contact column) or {u ?len?}, gates {g name W ?L?}. Ends 0.27, shared contacts 0.28, 0.325
# where the widths differ (the wider gate keeps 0.25 of diffusion, poly.7; the narrower gate's poly
# 0.075 from it, poly.4), uncontacted 0.21 (poly.2). Sets cx, yb, yt (contact column and its li) and
# g1, g2, gb, gt (gate) for row.name.
proc row {r t y0 align x0 items} {
    global cx g1 g2 yb yt gb gt
    set d [expr {$t eq "nfet" ? "ndiff" : "pdiff"}]
    set dc [expr {$t eq "nfet" ? "ndc" : "pdc"}]
    set L0 [expr {$t eq "nfet" ? 0.15 : 0.35}]
    set n [llength $items]
    set x $x0
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {[lindex $it 0] eq "g"} {
            lassign $it - nm W L
            if {$L eq ""} { set L $L0 }
            set y1 [expr {$align eq "b" ? $y0 : $y0 - $W}]
            set y2 [expr {$y1 + $W}]
            R $t $x $y1 [expr {$x + $L}] $y2
            R poly $x [expr {$y1 - 0.13}] [expr {$x + $L}] $y1
            R poly $x $y2 [expr {$x + $L}] [expr {$y2 + 0.13}]
            set g1($r.$nm) $x
            set g2($r.$nm) [expr {$x + $L}]
            set gb($r.$nm) $y1
            set gt($r.$nm) $y2
            set x [expr {$x + $L}]
            continue
        }
        set Wl [expr {$i > 0 ? [lindex $items [expr {$i - 1}] 2] : 0}]
        set Wr [expr {$i < $n - 1 ? [lindex $items [expr {$i + 1}] 2] : 0}]
        set end [expr {$i == 0 || $i == $n - 1}]
        set con [expr {[lindex $it 0] eq "c"}]
        set len [lindex $it [expr {$con ? 2 : 1}]]
        if {$len eq ""} {
            set len [expr {$end ? 0.27 : ($Wl != $Wr ? 0.325 : ($con ? 0.28 : 0.21))}]
        }
        set Wn [expr {$end ? max($Wl, $Wr) : min($Wl, $Wr)}]
        set Ww [expr {max($Wl, $Wr)}]
        set y1 [expr {$align eq "b" ? $y0 : $y0 - $Wn}]
        R $d $x $y1 [expr {$x + $len}] [expr {$y1 + $Wn}]
        set yw [expr {$align eq "b" ? $y0 : $y0 - $Ww}]
        if {$Wl > $Wr} { R $d $x $yw [expr {$x + 0.25}] [expr {$yw + $Ww}] }
        if {$Wr > $Wl && !$end} { R $d [expr {$x + $len - 0.25}] $yw [expr {$x + $len}] [expr {$yw + $Ww}] }
        if {$con} {
            set nm [lindex $it 1]
            if {[llength $it] > 3} {
                set c [lindex $it 3]
            } elseif {$i == 0} {
                set c [expr {$x + $len - 0.14}]
            } elseif {$end} {
                set c [expr {$x + 0.14}]
            } elseif {$Wl > $Wr} {
                set c [expr {$x + 0.14}]
            } elseif {$Wr > $Wl} {
                set c [expr {$x + $len - 0.14}]
            } else {
                set c [expr {$x + $len / 2.0}]
            }
            set k [expr {max(1, int(($Wn - 0.29) / 0.34 + 1e-6) + 1)}]
            set span [expr {($k - 1) * 0.34}]
            set ym [expr {$y1 + $Wn / 2.0}]
            for {set j 0} {$j < $k} {incr j} { cut $dc $c [expr {$ym - $span / 2.0 + $j * 0.34}] }
            R li [expr {$c - 0.085}] [expr {$ym - $span / 2.0 - 0.165}] [expr {$c + 0.085}] [expr {$ym + $span / 2.0 + 0.165}]
            set cx($r.$nm) $c
            set yb($r.$nm) [expr {$ym - $span / 2.0 - 0.165}]
            set yt($r.$nm) [expr {$ym + $span / 2.0 + 0.165}]
        }
        set x [expr {$x + $len}]
    }
}
# gate poly of row.name run on to y
proc gx {k y} {
    global g1 g2 gb gt
    if {$y < $gb($k)} { R poly $g1($k) $y $g2($k) $gb($k) } else { R poly $g1($k) $gt($k) $g2($k) $y }
}
proc gc {k} { global g1 g2; expr {($g1($k) + $g2($k)) / 2.0} }

# --- plan ------------------------------------------------------------------------------------
set W 5.82
set H 12.7
# top band: only the BL strap within 4.2 of the top edge (the array's deep n-well is 0.4 above it)
set band [expr {$H - 4.2}]
# diffusion 0.315 from the side and bottom edges: implants (0.125 past it) keep 0.19, half of nsd.2/psd.2
set e 0.315
set yV 0.46
set yN0 0.315
set L0 1.01
set yN1 1.705
# gap lines: N1 gate pads, Z li and Y m2, P1 gate pads
set L1 1.98
set Lm 2.44
set L2 2.88
set yP1 3.20
set yT 4.31
set yD 4.515
set yPN 4.96
set yP2 5.15
set yX 5.40
set yPp 6.31
set yBL 6.97
set yN2 7.245
# n-well: 0.18 over P1 and MIP1, 0.34 from N1 and N2; 2.3 from the bottom edge at least
set nwB 3.02
set nwT 6.87
if {$nwT > $band || $yN2 + 0.42 + 0.13 > $band || $nwB < 2.3} { error "wells or MIN1 reach into the keep-out bands" }

load fm_column -silent
drc off
# VDD n-well across the width: copies abut it
R nwell 0 $nwB $W $nwT

# --- devices ---------------------------------------------------------------------------------
# N0: MFN2, MFN1 and MXN under MXP; X end long so its via clears MFN2's gate pad
row N0 nfet $yN0 b 3.675 {{c X 0.5 3.8} {g STB 0.42} {u 0.33} {g Y 0.42} {c VSS} {g X 0.42} {c Y}}
# N1 under P1 gate for gate (slave, Q driver, STB inverter), drains in line for straight li straps
row N1 nfet $yN1 t $e {{c Q 0.37 0.445} {g Z 0.84} {c VSSa 0.525} {g Q 0.42} {u 0.41} {g STBN 0.42} {c Z 0.48}
    {g STB 0.42} {u 0.41} {g Y 0.42} {c VSSb 0.525} {g STBk 0.42} {c STBN 0.37 4.17}}
row P1 pfet $yP1 b $e {{c Q} {g Z 1.68} {c VDDa} {g Q 0.84} {u} {g STB 0.84} {c Z} {g STBN 0.84} {u}
    {g Y 0.84} {c VDDb} {g STBk 0.42} {c STBN}}
row P1 pfet $yP1 b 4.575 {{c VDDc} {g X 0.84} {c Y}}
# P2: MIP1 as two 1.5 fingers under MIN1's gate, MIP2, master feedback pfets, then MPC
row P2 pfet $yP2 b 0.875 {{c MA} {g BL 1.5} {c VDD} {g BL2 1.5} {c MA2} {g STB 0.84} {c X} {g STBN 0.84} {u}
    {g Y 0.84} {c VDD2}}
row P2 pfet $yP2 b 4.53 {{c VDD3} {g PRE 1.0} {c BL}}
# N2: MIN1 and MIN2 just below the top band
row N2 nfet $yN2 b $e {{c VSS} {g BL 0.42 4} {u} {g STBN 0.42} {c X}}

# --- rails and taps --------------------------------------------------------------------------
# VSS: m2 rail at the bottom over a p-tap strip (m1 stays free for N0's straps)
R m2 0 [expr {$yV - 0.2}] $W [expr {$yV + 0.2}]
R psd 1.355 $yN0 3.405 [expr {$yN0 + 0.41}]
R li 1.455 0.355 3.325 0.685
foreach x {1.54 1.88 2.22 2.56 2.90 3.24} { cut psc $x 0.52 }
foreach x {1.54 2.22} { mc $x 0.52; v1 $x 0.52 }
# VDD: m1 rail over an n-tap strip between P1 and P2, PRE_N m1 rail above it
R m1 0 [expr {$yD - 0.18}] $W [expr {$yD + 0.18}]
R nsd 1.455 $yT 4.5 [expr {$yT + 0.41}]
R li 1.535 [expr {$yD - 0.165}] 4.6 [expr {$yD + 0.165}]
foreach x {1.62 1.96 2.30 2.64 2.98 3.32 3.66 4.0 4.34} { cut nsc $x $yD }
foreach x {1.62 2.30 2.98 3.66 4.34} { cut mcon $x $yD }
R m1 0 [expr {$yPN - 0.125}] $W [expr {$yPN + 0.125}]

# VSS contacts: MQN/MHN1 source down onto the rail, MSN1/MKN source by m1 to the tap, N0 on the rail
R li 0.89 0.375 1.06 1.6
mc 0.975 0.46; v1 0.975 0.46
mc $cx(N1.VSSb) 1.495
R m1 3.115 1.35 3.6675 1.64
R m1 3.115 0.375 3.285 1.64
mc 3.2 0.52
box values [g [expr {$cx(N0.VSS) - 0.085}]] [g 0.36] [g [expr {$cx(N0.VSS) + 0.085}]] [g 0.69]; erase li
R li [expr {$cx(N0.VSS) - 0.165}] 0.44 [expr {$cx(N0.VSS) + 0.165}] 0.61
cut ndc $cx(N0.VSS) 0.525
mc $cx(N0.VSS) 0.525; v1 $cx(N0.VSS) 0.525
# VDD contacts: P1 up to the rail, P2 down to the tap
R li 0.99 3.9 1.16 4.6
mc 1.075 $yD
foreach k {P1.VDDb P1.VDDc} { R li [expr {$cx($k) - 0.085}] [expr {$yt($k) - 0.05}] [expr {$cx($k) + 0.085}] 4.6 }
foreach k {P2.VDD P2.VDD2 P2.VDD3} { R li [expr {$cx($k) - 0.085}] 4.43 [expr {$cx($k) + 0.085}] 5.4 }
R li 4.575 3.925 4.79 4.68
mc 4.705 $yD

# --- N0 and the X column -----------------------------------------------------------------------
# MFN2's STB gate joins MKN's in poly
R poly $g1(N0.STB) $gt(N0.STB) $g2(N0.STB) 1.155
R poly $g1(N1.STBk) 0.95 $g2(N0.STB) 1.155
gx N0.Y $L0
pcon 4.70 $L0
# MXN's gate up into MXP's: one X column, widened clear of MFN1's pad
R poly $g1(N0.X) 0.735 $g2(N0.X) 1.45
R poly $g1(P1.X) 1.45 $g2(N0.X) [expr {$yP1 - 0.13}]
pcon 4.95 $L2
# Y: MXN and MXP drains
R li 5.29 0.5 5.46 1.0
R li 5.25 0.9 5.46 3.5

# --- N1 / P1 gap -----------------------------------------------------------------------------
# shared columns (Z, Q, Y, STBk) narrow at N1, P width above
foreach k {Z Q Y STBk} {
    R poly $g1(N1.$k) 1.705 $g2(N1.$k) 1.85
    R poly $g1(P1.$k) 1.78 $g2(P1.$k) $yP1
}
# MHN2 (STBN) to MSP2 (STBN) in poly, under MHP2's STB pad and over MSN2's
R poly $g1(N1.STBN) 1.705 $g2(N1.STBN) 2.505
R poly $g1(N1.STBN) 2.355 $g2(P1.STBN) 2.505
R poly $g1(P1.STBN) 2.355 $g2(P1.STBN) $yP1
R poly $g1(P1.STB) 2.715 $g2(P1.STB) $yP1
gx N1.STB $L1
pcon 1.435 $L1
pcon 2.66 $L1
pcon 3.78 $L1
pcon 0.80 $Lm
pcon 3.185 $Lm
pcon 1.955 $L2
pcon 2.665 $L2
# Q: drains and MHP1/MHN1 gate
R li 0.36 1.5 0.53 3.4
R li 0.36 1.895 1.52 2.065
# Z: drains and the MQP/MQN gate
R li 2.225 1.5 2.395 3.5
R li 0.715 [expr {$Lm - 0.085}] 2.395 [expr {$Lm + 0.085}]
# STBN: drains
R li 4.085 1.5 4.26 3.4
# STB rail (m2) on the N1 pad line
R m2 0 [expr {$L1 - 0.16}] $W [expr {$L1 + 0.16}]
foreach x {2.66 3.78} { mc $x $L1; v1 $x $L1 }
# MHP2's STB pad joins MIP2's STB at x 1.5
mc 1.955 $L2; v1 1.955 $L2
R m2 1.43 [expr {$L2 - 0.16}] 1.955 [expr {$L2 + 0.16}]
# STBN: MSP2's pad to the drains' strap; MFP2's comes down onto it
mc 2.665 $L2; v1 2.665 $L2
mc 4.175 $L2; v1 4.175 $L2
R m2 2.665 [expr {$L2 - 0.07}] 4.175 [expr {$L2 + 0.07}]
# Y: MSP1/MSN1 gate, MFN1's gate, the drains' strap; MFP1's comes down onto it
mc 3.185 $Lm; v1 3.185 $Lm
mc 4.70 $L0
R m1 4.615 $L0 4.785 $Lm
v1 4.70 $Lm
mc 5.355 $Lm; v1 5.355 $Lm
R m2 3.185 [expr {$Lm - 0.07}] 5.355 [expr {$Lm + 0.07}]
# Q out: stack onto the m3 strap to the bottom edge
mc 0.445 2.6; v1 0.445 2.6; v2 0.445 2.6
R m3 0.295 0 0.595 2.8

# --- X -------------------------------------------------------------------------------------
# MFN2's drain by m3 up to the m1 line over P1
R li 3.715 0.36 3.885 1.085
mc 3.8 1.0; v1 3.8 1.0; v2 3.8 1.0
R m3 3.65 0.8 3.95 3.8
R m3 3.65 3.4 4.4 3.8
v2 4.2 3.6; v1 4.2 3.6
# the m1 line joins MXP/MXN's gate pad and P2's X (m2 down at 2.94)
R m1 2.855 3.515 5.035 3.685
R m1 4.865 2.93 5.035 3.685
R li 4.865 $L2 5.035 3.015
mc 4.95 2.93
v1 2.94 3.6
R m2 2.87 3.6 3.01 $yX
mc $cx(P2.X) $yX; v1 $cx(P2.X) $yX
# MIN2's drain: m1 down the right and along the bottom of P2
R m1 2.855 [expr {$yX - 0.085}] 5.17 [expr {$yX + 0.085}]
R m1 5.0 $yX 5.17 7.455
mc $cx(N2.X) 7.455

# --- top pair ----------------------------------------------------------------------------------
# MA between MIP1's fingers and MIP2
mc $cx(P2.MA) 5.55
mc $cx(P2.MA2) 5.55
R m1 $cx(P2.MA) 5.405 $cx(P2.MA2) 5.695
# P2 gate pads
gx P2.STB $yPp
gx P2.Y $yPp
pcon 2.695 $yPp
pcon [gc P2.STBN] $yPp
pcon [gc P2.Y] $yPp
foreach x [list 2.695 [gc P2.STBN] [gc P2.Y]] { mc $x $yPp; v1 $x $yPp }
# MIP2's STB down to the STB rail at x 1.5
R m2 1.43 [expr {$yPp - 0.16}] 2.695 [expr {$yPp + 0.16}]
R m2 1.43 $L1 1.57 $yPp
# MFP2's STBN down to MSP2's at x 3.44
R m2 [gc P2.STBN] [expr {$yPp - 0.16}] 3.51 [expr {$yPp + 0.16}]
R m2 3.37 $L2 3.51 $yPp
# MFP1's Y down to the Y line at x 4.65
R m2 [gc P2.Y] [expr {$yPp - 0.16}] 4.72 [expr {$yPp + 0.16}]
R m2 4.58 $Lm 4.72 $yPp
# STBN: MIN2's gate to MFP2's in poly, under MIN1's gate
R poly $g1(P2.STBN) $gt(P2.STBN) $g2(P2.STBN) 6.85
R poly $g1(P2.STBN) 6.70 $g2(N2.STBN) 6.85
R poly $g1(N2.STBN) 6.70 $g2(N2.STBN) $yN2
# PRE_N: MPC's pad below it, on the rail
gx P2.PRE 4.665
pcon 5.05 4.83
cut mcon 5.05 4.95
# MPC's lowest drain contact left out: its li would crowd the PRE_N pad
E pdc 5.2 5.15 5.38 5.45
R pdiff 5.2 5.15 5.38 5.45
E li 5.2 5.1 5.38 5.48
# BL: MIP1's fingers into MIN1's gate, pad between them
R poly $g1(P2.BL) [expr {$gt(P2.BL) + 0.13}] $g2(P2.BL2) $yN2
pcon [expr {($g2(P2.BL) + $g1(P2.BL2)) / 2.0}] $yBL
set xb [expr {($g2(P2.BL) + $g1(P2.BL2)) / 2.0}]
mc $xb $yBL; v1 $xb $yBL
# MPC's drain over to it; the m2 line runs over MIN1's gate, clear of the STB and STBN wires below
R li 5.205 5.9 5.375 6.585
R li 4.465 6.415 5.375 6.585
R li 4.465 6.415 4.635 7.055
mc 4.55 $yBL; v1 4.55 $yBL
set yB2 7.45
R m2 [expr {$xb - 0.16}] $yBL [expr {$xb + 0.16}] [expr {$yB2 + 0.16}]
R m2 4.39 $yBL 4.71 [expr {$yB2 + 0.16}]
R m2 $xb [expr {$yB2 - 0.16}] 4.71 [expr {$yB2 + 0.16}]
# BL strap to the top edge, where the array's BL strap of the column ends
v2 2.475 $yB2
R m3 2.275 [expr {$yB2 - 0.2}] 2.675 $H
# VSS of MIN1: m3 down the left to the VSS rail (m1 and m2 cross the cell as rails)
mc $cx(N2.VSS) 7.455; v1 $cx(N2.VSS) 7.455; v2 $cx(N2.VSS) 7.455
R m3 $cx(N2.VSS) 7.305 1.35 7.605
R m3 1.05 0.26 1.35 7.605
v2 1.2 $yV

# p-tap strip over MIN1/MIN2, on MIN1's source: the VDD n-well crosses the whole row of columns, so the
# bottom strip is no tap for these n-diffusions (LU.2 measures around the n-well)
set yTp [expr {$yN2 + 0.42 + 0.27}]
R psd $e $yTp [expr {$W - $e}] [expr {$yTp + 0.41}]
R li [expr {$cx(N2.VSS) - 0.085}] [expr {$yTp + 0.04}] [expr {$W - $e - 0.08}] [expr {$yTp + 0.37}]
for {set x [expr {$e + 0.3}]} {$x < $W - $e - 0.25} {set x [expr {$x + 0.68}]} { cut psc $x [expr {$yTp + 0.205}] }
R li [expr {$cx(N2.VSS) - 0.085}] $yt(N2.VSS) [expr {$cx(N2.VSS) + 0.085}] [expr {$yTp + 0.37}]
if {$yTp + 0.41 + 0.13 > $band} { error "the p-tap strip reaches into the top band" }

# --- ports, in the schematic's order ---------------------------------------------------------
lab VDD 0.2 $yD metal1 1
lab VSS 0.2 $yV metal2 2
lab BL 2.475 [expr {$H - 0.15}] metal3 3
lab PRE_N 0.2 $yPN metal1 4
lab STB 0.2 $L1 metal2 5
lab Q 0.445 0.15 metal3 6

property FIXED_BBOX "0 0 [g $W] [g $H]"
puts "CELL fm_column [format %.3f $W] x [format %.3f $H] um"
gds write fm_column.gds
quit -noprompt
