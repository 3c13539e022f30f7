set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(FM_ROOT)]} { set root [file normalize $env(FM_ROOT)] }
set out [file join $root build layout]
file mkdir $out
cd $out

# --- sizes from the schematic's size table ---------------------------------------------------
set sizes [file join $root xschem fm_bitcell.sizes.json]
if {[info exists env(FM_SIZES)]} { set sizes $env(FM_SIZES) }
set f [open $sizes]
set json [read $f]
close $f
foreach key {W34 L34 W12 L12 HPW WP LP WD LD WN LN WA LA} {
    if {![regexp "\"$key\"\\s*:\\s*(\[0-9.eE+-\]+)" $json -> value]} { error "size $key missing" }
    set $key [expr {double($value)}]
}

# --- helpers (um) ----------------------------------------------------------------------------
units internal
proc g {v} { expr {round($v * 200.0)} }
proc R {t x1 y1 x2 y2} { box values [g $x1] [g $y1] [g $x2] [g $y2]; paint $t }
proc E {t x1 y1 x2 y2} { box values [g $x1] [g $y1] [g $x2] [g $y2]; erase $t }
proc up {v {s 0.01}} { expr {ceil($v / $s - 1e-9) * $s} }
proc snap {v} { expr {round($v * 200.0) / 200.0} }
# contact cut (0.17) centred on x y
proc cut {t x y} { R $t [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }
# li around a diffusion contact, 0.08 past the cut at top and bottom
proc lic {x y} { R li [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}] }
# li-m1-m2 stack with 0.32 pads
proc stack {x y {m2 1}} {
    cut mcon $x $y
    R m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$m2} { R m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
}
# label beside the via, on the pad's metal
proc lab {name x y layer idx} {
    set y [expr {$y + 0.145}]
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make $idx
}
# gate: channel type t over x1..x2 on a diffusion y1..y2, poly end caps, poly pad and contact at sp
# from the diffusion (0.235 from p-diffusion, licon.9); side +1 puts the pad above the diffusion, -1 below
proc gate {t x1 x2 y1 y2 side {sp 0.19}} {
    R $t $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$side > 0} {
        R poly $x1 [expr {$y1 - 0.13}] $x2 $y1
        set c0 [expr {$y2 + $sp}]
        R poly $x1 $y2 $x2 $c0
    } else {
        R poly $x1 $y2 $x2 [expr {$y2 + 0.13}]
        set c0 [expr {$y1 - $sp - 0.17}]
        R poly $x1 [expr {$c0 + 0.17}] $x2 $y1
    }
    R poly [expr {$xc - 0.135}] [expr {$c0 - 0.08}] [expr {$xc + 0.135}] [expr {$c0 + 0.25}]
    cut pc $xc [expr {$c0 + 0.085}]
    return [list $xc [expr {$c0 + 0.085}]]
}

# --- cell plan ---------------------------------------------------------------------------------
# Rules that set the plan (um): S/D with contact 0.29, butted tap 0.34, ndiff to n-well 0.34, p-tap to
# n-well 0.13, n-well over p-diff 0.18, n-well spacing 1.27, n-well hole inside deep n-well 1.03, deep
# n-well to another n-well 4.5 (nwell.7), which sets the height.
set sd 0.29
set tp 0.34
# source beside a butted tap: the tap stays 0.3 from the gate (poly.6)
set sb 0.30
set holeW [expr {0.34 + $sd + $L34 + $sb + $tp + 0.13}]
# an isolated p-well narrower than 1.27 is an n-well spacing fault (nwell.2a)
set holeH [expr {max(1.27, 0.68 + $W34, $HPW)}]
set nwAW [expr {0.18 + $tp + $sb + $L12 + $sd + 0.18}]
# half cell: the A and B halves repeat at Wh, so M1/M2 and M3/M4 see the same neighbours
set Wh [up [expr {max($nwAW + 1.27, $holeW + 0.84)}]]
set Wc [expr {2 * $Wh}]
set hx [snap [expr {($Wh - $holeW) / 2.0}]]
if {$hx < 0.53} { error "no room for the VDDC tap between the isolated p-wells" }

# M3 (M4 at +Wh): drain, gate, source with butted p-tap
set d3 [expr {$hx + 0.34}]
set gL3 [expr {$d3 + $sd}]
set gR3 [expr {$gL3 + $L34}]
set sR3 [expr {$gR3 + $sb}]
set tR3 [expr {$sR3 + $tp}]
set cD3 [expr {$gL3 - 0.145}]
set cS3 [expr {$gR3 + 0.145}]
set cT3 [expr {$tR3 - 0.145}]
set xA $cS3
set xB [expr {$xA + $Wh}]
# M1 (M2 at +Wh): n-tap, source under the A spine, gate, drain
set gL1 [expr {$xA + 0.145}]
set gR1 [expr {$gL1 + $L12}]
set xV [expr {$gR1 + 0.145}]

# heights
set dnB 0.4
set hB [expr {$dnB + 1.03}]
set hT [expr {$hB + $holeH}]
set dnT [expr {$hT + 1.03}]
if {$dnT - $dnB < 3.0} { set dnT [expr {$dnB + 3.0}] }
set y3 [snap [expr {$hB + ($holeH - $W34) / 2.0}]]
set yc3 [expr {$y3 + $W34 / 2.0}]
# band 2: MP and MPD in the VDDC n-well above the deep n-well; bands 2 and 3 sit mid-way, about 1.2 um
# from the gates of M3/M4 and of M1/M2, whose surroundings within that distance repeat at Wh
set yb2 [expr {$dnT + 0.64}]
set WPD [expr {max($WP, $WD)}]
set nT [expr {$yb2 + $WPD + 0.18}]
# VDDRB 0.65 above VDDR, so that their m4 exits can pass each other
set Ub [expr {$yb2 + max($WD + 0.36, $WP / 2.0 + 0.565)}]
set Ut [expr {$Ub + 0.17}]
# band 3: MN and MA in the substrate
set WNA [expr {max($WN, $WA)}]
set yb3 [expr {max($nT + 0.34, $Ut + 0.54)}]
# band 4: M1 and M2 n-wells, 4.5 um above the deep n-well
set nAB [expr {$dnT + 4.5}]
set nwH [expr {max(0.84, $W12 + 0.36)}]
set nABt [expr {$nAB + $nwH}]
set y4 [snap [expr {$nAB + ($nwH - $W12) / 2.0}]]
set yc4 [expr {$y4 + $W12 / 2.0}]
if {$yb3 + $WNA + 0.65 > $y4 - 0.485 || $yb3 + $WNA + 0.34 > $nAB} { error "band 3 runs into the M1/M2 n-wells" }
# the next row's deep n-well starts 0.4 above the cell top
set Hc [up [expr {$nABt + 4.5 - $dnB}]]

# --- fm_bitcell ------------------------------------------------------------------------------
cellname rename (UNNAMED) fm_bitcell
load fm_bitcell
drc off

# deep n-well and VDDC n-well, across the cell so that a row shares them
R dnwell 0 $dnB $Wc $dnT
R nwell 0 0 $Wc $nT

foreach h [list 0 $Wh] half {A B} {
    # isolated p-well
    set x0 [expr {$h + $hx}]
    E nwell $x0 $hB [expr {$x0 + $holeW}] $hT
    R pwell $x0 $hB [expr {$x0 + $holeW}] $hT
    # M3 / M4
    R ndiff [expr {$h + $d3}] $y3 [expr {$h + $sR3}] [expr {$y3 + $W34}]
    R psd [expr {$h + $sR3}] $y3 [expr {$h + $tR3}] [expr {$y3 + $W34}]
    lassign [gate nfetlvt [expr {$h + $gL3}] [expr {$h + $gR3}] $y3 [expr {$y3 + $W34}] 1] gx gy
    set pcy3 $gy
    cut ndc [expr {$h + $cD3}] $yc3
    cut ndc [expr {$h + $cS3}] $yc3
    cut psc [expr {$h + $cT3}] $yc3
    lic [expr {$h + $cD3}] $yc3
    R li [expr {$h + $cS3 - 0.085}] [expr {$yc3 - 0.17}] [expr {$h + $cT3 + 0.085}] [expr {$yc3 + 0.17}]
    # VDDC tap between the isolated p-wells
    set tx [expr {$x0 - 0.355}]
    R nsd [expr {$x0 - 0.53}] $y3 [expr {$x0 - 0.18}] [expr {$y3 + $W34}]
    cut nsc $tx $yc3
    lic $tx $yc3
    # M1 / M2 in their own n-well
    R nwell [expr {$h + $xA - 0.675}] $nAB [expr {$h + $xV + 0.325}] $nABt
    R nsd [expr {$h + $xA - 0.495}] $y4 [expr {$h + $xA - 0.155}] [expr {$y4 + $W12}]
    R pdiff [expr {$h + $xA - 0.155}] $y4 [expr {$h + $xV + 0.145}] [expr {$y4 + $W12}]
    lassign [gate pfetlvt [expr {$h + $gL1}] [expr {$h + $gR1}] $y4 [expr {$y4 + $W12}] -1 0.235] gx gy
    cut nsc [expr {$h + $xA - 0.35}] $yc4
    cut pdc [expr {$h + $xA}] $yc4
    cut pdc [expr {$h + $xV}] $yc4
    R li [expr {$h + $xA - 0.435}] [expr {$yc4 - 0.17}] [expr {$h + $xA + 0.085}] [expr {$yc4 + 0.17}]
    lic [expr {$h + $xV}] $yc4
    # gate to source
    R li [expr {$h + $xA - 0.085}] [expr {$gy - 0.085}] [expr {$gx + 0.165}] [expr {$gy + 0.085}]
    R li [expr {$h + $xA - 0.085}] [expr {$gy - 0.085}] [expr {$h + $xA + 0.085}] $yc4
    # A / B spine
    set xs [expr {$h + $xA}]
    cut mcon $xs $yc3
    cut mcon $xs $yc4
    R m1 [expr {$xs - 0.115}] [expr {$yc3 - 0.145}] [expr {$xs + 0.115}] [expr {$yc4 + 0.145}]
}

# VDDC: M3 drain to the tap
R li [expr {$hx - 0.44}] [expr {$yc3 - 0.17}] [expr {$cD3 + 0.085}] [expr {$yc3 + 0.17}]
stack [expr {$hx - 0.355}] $yc3
set pVDDC [list [expr {$hx - 0.355}] $yc3]

# VX spine from M4's drain to M1's drain
cut mcon [expr {$Wh + $cD3}] $yc3
R m1 [expr {$xV - 0.115}] [expr {$yc3 - 0.115}] [expr {$Wh + $cD3 + 0.145}] [expr {$yc3 + 0.115}]
cut mcon $xV $yc4
R m1 [expr {$xV - 0.115}] [expr {$yc3 - 0.115}] [expr {$xV + 0.115}] [expr {$yc4 + 0.145}]
# M3 gate to the spine
R li [expr {$hx + $sd + 0.34 + $L34 / 2.0 - 0.165}] [expr {$pcy3 - 0.085}] [expr {$xV + 0.165}] [expr {$pcy3 + 0.085}]
cut mcon $xV $pcy3
# SK: M4 gate to its pad
set xSK [expr {$xV + 0.715}]
R li [expr {$xSK - 0.165}] [expr {$pcy3 - 0.085}] [expr {$Wh + ($gL3 + $gR3) / 2.0 + 0.165}] [expr {$pcy3 + 0.085}]
stack $xSK $pcy3
set pSK [list $xSK $pcy3]

# band 2: MPD (left) and MP (right), gates at VX from below
set xD0 0.105
set cDa [expr {$xD0 + 0.145}]
set cDb [expr {$xD0 + 0.435 + $LD}]
set yc2D [expr {$yb2 + $WD / 2.0}]
R pdiff $xD0 $yb2 [expr {$cDb + 0.145}] [expr {$yb2 + $WD}]
lassign [gate pfetlvt [expr {$xD0 + 0.29}] [expr {$xD0 + 0.29 + $LD}] $yb2 [expr {$yb2 + $WD}] -1 0.235] gxD gy2
cut pdc $cDa $yc2D
cut pdc $cDb $yc2D
lic $cDa $yc2D
lic $cDb $yc2D
# MPD source and drain joined around the gate's end, VDDRB pad on the loop
R li [expr {$cDa - 0.085}] $yc2D [expr {$cDa + 0.085}] $Ut
R li [expr {$cDb - 0.085}] $yc2D [expr {$cDb + 0.085}] $Ut
R li [expr {$cDa - 0.085}] $Ub [expr {$cDb + 0.085}] $Ut
set xU [expr {min(0.6, $xA - 0.415)}]
stack $xU [expr {($Ub + $Ut) / 2.0}]
set pVDDRB [list $xU [expr {($Ub + $Ut) / 2.0}]]

set cPa [snap [expr {max($xV + 0.415, $cDb + 0.56)}]]
set cPb [expr {$cPa + 0.29 + $LP}]
set yc2P [expr {$yb2 + $WP / 2.0}]
if {$cPa > $xB - 0.415 || $cPb + 0.415 > $Wc + $xD0} { error "MP and MPD do not fit in the cell's width" }
R pdiff [expr {$cPa - 0.145}] $yb2 [expr {$cPb + 0.145}] [expr {$yb2 + $WP}]
set gPa [expr {$cPa + 0.145}]
# MP's gate contact near its source end, clear of the Y wire
R pfetlvt $gPa $yb2 [expr {$gPa + $LP}] [expr {$yb2 + $WP}]
R poly $gPa [expr {$yb2 + $WP}] [expr {$gPa + $LP}] [expr {$yb2 + $WP + 0.13}]
R poly $gPa [expr {$yb2 - 0.235}] [expr {$gPa + $LP}] $yb2
set gxP [expr {$gPa + 0.15}]
R poly [expr {$gxP - 0.135}] [expr {$gy2 - 0.165}] [expr {$gxP + 0.135}] [expr {$gy2 + 0.165}]
R poly $gPa [expr {$gy2 - 0.165}] [expr {$gxP + 0.135}] $yb2
cut pc $gxP $gy2
cut pdc $cPa $yc2P
cut pdc $cPb $yc2P
lic $cPa $yc2P
stack $cPa $yc2P
set pVDDR [list $cPa $yc2P]
# VX bus under band 2
R li [expr {$gxD - 0.165}] [expr {$gy2 - 0.085}] [expr {$gxP + 0.165}] [expr {$gy2 + 0.085}]
cut mcon $xV $gy2

# band 3: p-tap, MN (VSS to Y), MA (Y to BL), gates from above
set x0 0.25
set yc3b [expr {$yb3 + $WN / 2.0}]
set WNm [expr {min($WN, $WA)}]
set ycY [expr {$yb3 + $WNm / 2.0}]
set gLN [expr {$x0 + 0.34 + $sb}]
set gRN [expr {$gLN + $LN}]
set xY [expr {$gRN + 0.145}]
# Y is wider where WN and WA differ: the wider gate keeps its 0.25 of diffusion past the notch (poly.7)
set gLA [expr {$gRN + ($WN == $WA ? 0.29 : 0.325)}]
set gRA [expr {$gLA + $LA}]
set xBL [expr {$gRA + 0.145}]
if {$gLN + 0.135 > $xV || $gRN - 0.135 < $xV} { error "MN's gate does not pass under the VX spine" }
set top3 [expr {$yb3 + $WNA}]
R psd $x0 $yb3 [expr {$x0 + 0.34}] [expr {$yb3 + $WN}]
R ndiff [expr {$x0 + 0.34}] $yb3 $gRN [expr {$yb3 + $WN}]
# Y between the gates; where WN and WA differ, the narrower gate's poly keeps 0.075 from it (poly.4)
set nL [expr {$WN < $WNA ? 0.075 : 0}]
set nR [expr {$WA < $WNA ? 0.075 : 0}]
R ndiff $gRN $yb3 $gLA [expr {$yb3 + $WNm}]
R ndiff [expr {$gRN + $nL}] $yb3 [expr {$gLA - $nR}] $top3
R ndiff $gRA $yb3 [expr {$xBL + 0.145}] [expr {$yb3 + $WA}]
# both gates run up to contacts above the taller diffusion
foreach {gl gr w xc} [list $gLN $gRN $WN $xV $gLA $gRA $WA [expr {($gLA + $gRA) / 2.0}]] {
    R nfet $gl $yb3 $gr [expr {$yb3 + $w}]
    R poly $gl [expr {$yb3 - 0.13}] $gr $yb3
    R poly $gl [expr {$yb3 + $w}] $gr [expr {$top3 + 0.19}]
    R poly [expr {$xc - 0.135}] [expr {$top3 + 0.11}] [expr {$xc + 0.135}] [expr {$top3 + 0.44}]
    cut pc $xc [expr {$top3 + 0.275}]
}
set pcy3b [expr {$top3 + 0.275}]
R li [expr {$xV - 0.085}] [expr {$pcy3b - 0.165}] [expr {$xV + 0.085}] [expr {$pcy3b + 0.165}]
cut mcon $xV $pcy3b
set gxA [expr {($gLA + $gRA) / 2.0}]
set gyA $pcy3b
cut psc [expr {$x0 + 0.145}] $yc3b
cut ndc [expr {$gLN - 0.145}] $yc3b
cut ndc $xY $ycY
cut ndc $xBL [expr {$yb3 + $WA / 2.0}]
R li [expr {$x0 + 0.06}] [expr {$yc3b - 0.17}] [expr {$gLN - 0.06}] [expr {$yc3b + 0.17}]
lic $xY $ycY
lic $xBL [expr {$yb3 + $WA / 2.0}]
# RWL and BL pads
R li [expr {$gxA - 0.165}] [expr {$gyA - 0.085}] [expr {$gxA + 0.165}] [expr {$gyA + 0.085}]
stack $gxA $gyA
set pRWL [list $gxA $gyA]
stack $xBL [expr {$yb3 + $WA / 2.0}] 0
R m2 [expr {$xBL - 0.185}] [expr {$yb3 + $WA / 2.0 - 0.16}] [expr {$xBL + 0.185}] [expr {$yb3 + $WA / 2.0 + 0.16}]
set pBL [list $xBL [expr {$yb3 + $WA / 2.0}]]
# Y: MP's drain down to the MN/MA junction
R li [expr {$cPb - 0.085}] [expr {$yc2P - 0.17}] [expr {$cPb + 0.085}] [expr {$yb3 - 0.2}]
R li [expr {$xY - 0.085}] [expr {$yb3 - 0.37}] [expr {$cPb + 0.085}] [expr {$yb3 - 0.2}]
R li [expr {$xY - 0.085}] [expr {$yb3 - 0.37}] [expr {$xY + 0.085}] $ycY
# VSS: MN's source and p-tap up to M2's drain row
set xS 0.6
cut mcon $xS $yc3b
R m1 [expr {$xS - 0.16}] [expr {$yc3b - 0.16}] [expr {$xS + 0.16}] [expr {$yc4 + 0.16}]
R via1 [expr {$xS - 0.13}] [expr {$yc4 - 0.13}] [expr {$xS + 0.13}] [expr {$yc4 + 0.13}]
stack [expr {$Wh + $xV}] $yc4 0
R m2 [expr {$xS - 0.16}] [expr {$yc4 - 0.16}] [expr {$Wh + $xV + 0.16}] [expr {$yc4 + 0.16}]
set pVSS [list $xS $yc4]

# ports of the cell alone, in the schematic's order
lab VDDC {*}$pVDDC metal2 1
lab VDDR {*}$pVDDR metal2 2
lab VSS {*}$pVSS metal2 3
lab RWL {*}$pRWL metal2 4
lab BL {*}$pBL metal2 5
lab SK {*}$pSK metal2 6
lab VDDRB {*}$pVDDRB metal2 7
property FIXED_BBOX "0 0 [g $Wc] [g $Hc]"
puts "CELL fm_bitcell [format %.3f $Wc] x [format %.3f $Hc] um"
gds write fm_bitcell.gds

# --- fm_array: 16 x 16 cells in a ring of dummies ------------------------------------------------
# Cell column i = 0..17 and row j = 0..17; the ring is i or j = 0 or 17. Column c = i - 1 drives BL<c>,
# row r = j - 1 takes VDDC<r>, VDDR<r>, VDDRB<r> and RWL<r>.
# Dummies: every port at VSS, but a dummy column's VDDC, which shares its row's deep n-well (VDDC<r>).
# A dummy's VX, A, B and Y are tied to VSS in metal (tie below), so that none floats on femtoamps. Then a
# dummy column cell takes from VDDC<r> the off current of M3 (VGS 0, VDS VDDC) and the reverse currents of
# its p-wells (DW3, DW4) and of MP's and MPD's junctions in the VDDC n-well, all at the full VDDC: with its
# wells, 0.36 pA at tt, 9.5 fA at ss 1.62 V 0 C, 19 pA at ff 1.98 V 70 C (0.23 pA, 5.8 fA, 13 pA untied).
set N 16
set yT(VDDC) [lindex $pVDDC 1]
set yT(SK) [lindex $pSK 1]
set yT(VDDR) [lindex $pVDDR 1]
set yT(VDDRB) [lindex $pVDDRB 1]
set yT(RWL) [lindex $pRWL 1]
set yT(VSS) [lindex $pVSS 1]
set yBLT [lindex $pBL 1]
set xbl [lindex $pBL 0]
# SK's vertical strap (column 0 only), clear of BL's
set xsk [expr {$Wc - 0.82}]
if {$xsk - $xbl < 0.7} { error "no room for the SK strap beside BL's" }
set X [expr {($N + 2) * $Wc}]
# deep n-well past the outer cells (isolated p-wells 1.03 inside it), n-well 0.4 past that
set eD [expr {max(0.4, [up [expr {1.03 - $hx}] 0.005])}]
set eN [expr {$eD + 0.4}]
set Y [expr {($N + 2) * $Hc}]

load fm_array -silent
drc off
for {set j 0} {$j < $N + 2} {incr j} {
    for {set i 0} {$i < $N + 2} {incr i} {
        box values 0 0 0 0
        getcell fm_bitcell child 0 0 parent [g [expr {$i * $Wc}]] [g [expr {$j * $Hc}]]
    }
}
proc rail {y x1 x2} { R m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }
proc via2 {x y} { R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc strap {x w y1 y2} { R m3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
# via1 with its m1 and m2 pads
proc via1 {x y} {
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    R m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    R m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# dummy at x0 y0: the A, VX and B spines onto the VSS rail, Y's li onto the VDDRB rail (VSS in a dummy)
proc tie {x0 y0} {
    foreach x [list $::xA $::xV $::xB] { via1 [expr {$x0 + $x}] [expr {$y0 + $::yT(VSS)}] }
    set x [expr {$x0 + $::cPb}]
    set y [expr {$y0 + $::yT(VDDRB)}]
    cut mcon $x $y
    via1 $x $y
}
# m2 rail end up to an m4 exit line that runs to the array's left edge
proc exit4 {x y} {
    via2 $x $y
    R m3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
    R via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    R m4 -$::eN [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
}

for {set j 0} {$j < $N + 2} {incr j} {
    set y0 [expr {$j * $Hc}]
    # ends of the row's deep n-well and its n-well ring
    R dnwell -$eD [expr {$y0 + $dnB}] 0 [expr {$y0 + $dnT}]
    R dnwell $X [expr {$y0 + $dnB}] [expr {$X + $eD}] [expr {$y0 + $dnT}]
    R nwell -$eN $y0 0 [expr {$y0 + $nT}]
    R nwell $X $y0 [expr {$X + $eN}] [expr {$y0 + $nT}]
    set dummyrow [expr {$j == 0 || $j == $N + 1}]
    rail [expr {$y0 + $yT(VDDC)}] -$eN [expr {$X + $eN}]
    rail [expr {$y0 + $yT(VSS)}] -$eN [expr {$X + $eN}]
    foreach t {SK VDDR VDDRB RWL} {
        set y [expr {$y0 + $yT($t)}]
        if {$dummyrow} {
            rail $y 0 $X
        } else {
            rail $y 0.1 [expr {$Wc - 0.1}]
            rail $y [expr {$Wc + 0.1}] [expr {$X - $Wc - 0.1}]
            rail $y [expr {$X - $Wc + 0.1}] [expr {$X - 0.1}]
        }
    }
    if {!$dummyrow} {
        exit4 [expr {$Wc + 1.3}] [expr {$y0 + $yT(VDDR)}]
        exit4 [expr {$Wc + 2.3}] [expr {$y0 + $yT(VDDRB)}]
        exit4 [expr {$Wc + 1.3}] [expr {$y0 + $yT(RWL)}]
    }
    for {set i 0} {$i < $N + 2} {incr i} {
        set x [expr {$i * $Wc + $xbl}]
        via2 $x [expr {$y0 + $yBLT}]
        if {$dummyrow || $i == 0 || $i == $N + 1} {
            tie [expr {$i * $Wc}] $y0
            # tie the dummy's pads to VSS through a strap over its BL pad
            set ties {SK VDDR VDDRB RWL VSS}
            if {$dummyrow} { lappend ties VDDC }
            foreach t $ties { via2 [expr {$x + 0.1}] [expr {$y0 + $yT($t)}] }
            if {$dummyrow && $i > 0 && $i < $N + 1} { strap $x 0.6 [expr {$y0 + 0.2}] [expr {$y0 + $Hc - 0.2}] }
        } elseif {$i == 1} {
            via2 [expr {$Wc + $xsk}] [expr {$y0 + $yT(SK)}]
        }
    }
}
# dummy columns: VSS straps over the whole height
foreach i [list 0 [expr {$N + 1}]] { strap [expr {$i * $Wc + $xbl}] 0.6 0.2 [expr {$Y - 0.2}] }
# BL<c> over the real rows, out through the bottom dummy row beside its strap
# 0.3 wide (m3's least) between the cells' vias for less load; 0.4 around each via for its enclosure
for {set c 0} {$c < $N} {incr c} {
    set x [expr {($c + 1) * $Wc + $xbl}]
    strap $x 0.3 [expr {$Hc + 0.2}] [expr {$Y - $Hc - 0.2}]
    for {set j 1} {$j <= $N} {incr j} {
        set yv [expr {$j * $Hc + $yBLT}]
        strap $x 0.4 [expr {$yv - 0.3}] [expr {$yv + 0.3}]
    }
    R m3 [expr {$x - 1.2}] [expr {$Hc + 0.2}] [expr {$x + 0.2}] [expr {$Hc + 0.6}]
    strap [expr {$x - 1.0}] 0.4 0 [expr {$Hc + 0.6}]
}
# SK: one strap in column 0 joins the rows' SK rails, out at the bottom
strap [expr {$Wc + $xsk}] 0.4 0 [expr {$Y - $Hc - 0.2}]

# ports on the left and bottom edges, in the order of the subckt
set idx 1
foreach t {VDDC VDDR VDDRB RWL} {
    for {set r [expr {$N - 1}]} {$r >= 0} {incr r -1} {
        set y [expr {($r + 1) * $Hc + $yT($t)}]
        lab $t$r [expr {0.2 - $eN}] [expr {$y - 0.145}] [expr {$t eq "VDDC" ? "metal2" : "metal4"}] $idx
        incr idx
    }
}
lab VSS [expr {0.2 - $eN}] [expr {$yT(VSS) - 0.145}] metal2 $idx
incr idx
lab SK [expr {$Wc + $xsk}] 0.155 metal3 $idx
incr idx
for {set c [expr {$N - 1}]} {$c >= 0} {incr c -1} {
    lab BL$c [expr {($c + 1) * $Wc + $xbl - 1.0}] 0.155 metal3 $idx
    incr idx
}
puts "ARRAY fm_array [format %.3f [expr {$X + 2 * $eN}]] x [format %.3f $Y] um"
gds write fm_array.gds
quit -noprompt
