set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(FM_ROOT)]} { set root [file normalize $env(FM_ROOT)] }
set out [file join $root build layout]
cd $out

# --- helpers (um) ----------------------------------------------------------------------------
units internal
proc g {v} { expr {round($v * 200.0)} }
proc R {t x1 y1 x2 y2} { box values [g $x1] [g $y1] [g $x2] [g $y2]; paint $t }
proc pad {t x y w h} { R $t [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}] }
proc via1 {x y} { pad via1 $x $y 0.26 0.26; pad m1 $x $y 0.32 0.32; pad m2 $x $y 0.32 0.32 }
proc via2 {x y} { pad via2 $x $y 0.28 0.28; pad m2 $x $y 0.38 0.32; pad m3 $x $y 0.4 0.4 }
proc via3 {x y} { pad via3 $x $y 0.32 0.32; pad m3 $x $y 0.6 0.42; pad m4 $x $y 0.4 0.4 }
# vertical and horizontal lines, w wide
proc vline {t x w y1 y2} { R $t [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc hline {t y w x1 x2} { R $t $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
# a port: label at x y on layer, index, direction, use
proc pin {name x y layer idx dir {use signal}} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make $idx
    port class $dir
    port use $use
}

# --- the leaves and their interfaces (um, each leaf's own origin) -------------------------------
foreach leaf {fm_array fm_header fm_column fm_dac} {
    if {![file exists $leaf.gds]} { error "no $leaf.gds: run layout/fm_array.tcl and layout/leaf.sh first" }
    gds read $leaf.gds
}
set N 16
# array: pitch, left edge, height, SK and BL straps (metal3) at its bottom edge
set Wc 5.82
set Hc 16.32
set xA0 -0.8
set XA 105.56
set YA [expr {($N + 2) * $Hc}]
set xSK 10.82
set xBL 2.475
# header: width; rails EN, RD, VSS, VDD (metal3) over its height; SEL stub (metal2) at its left edge
set WH 9.71
array set xHR {EN 0.35 RD 1.05 VSS 1.75 VDD 2.625}
set ySEL 4.5
# column: height; rails VSS, STB (metal2), VDD, PRE_N (metal1); Q strap (metal3) at its bottom edge
set HC 12.7
array set yCR {VSS 0.46 STB 1.98 VDD 4.515 PRE_N 4.96}
set xQ 0.445
# DAC: size; SK (metal4) on its right edge; pins (metal2) on its left edge at 0.6 um steps
set WD 101.36
set HD 299.61
set ySKD 16.7
array set yDP {VRP 0.6 VRN 1.2 VDD 1.8 VSS 2.4 DEN 3.0}
for {set k 0} {$k <= 16} {incr k} { set yDP(TAP$k) [expr {3.6 + 0.6 * $k}] }

# --- plan (macro coordinates are the array's) ----------------------------------------------------
# headers abut the array's left edge, row for row; columns abut its bottom edge, column for column
set xH [expr {$xA0 - $WH}]
set yC [expr {-$HC}]
# SEL channel between the DAC and the headers: one metal3 line a row at 0.7 um (0.3 line, 0.4 pads)
set pitchS 0.7
proc xsel {r} { expr {$::xH - 0.75 - $::pitchS * $r} }
set xDr [expr {[xsel [expr {$N - 1}]] - 0.75}]
set xD [expr {$xDr - $WD}]
# SK leaves the DAC on metal4 at the height where it turns into the array's SK strap, 1.2 um below
# the array inside column 0's top band (nothing there but BL0's strap, which it crosses once)
set ySK -1.2
set yD [expr {$ySK - $ySKD}]
# supply buses (metal4) under the DAC, out to the header rails, which come down past the columns
set yBV [expr {$yD - 1.2}]
set yBS [expr {$yD - 2.5}]
set Y0 [expr {$yBS - 0.6}]
set Y1 $YA
set X0 [expr {$xD - 2.2}]
set X1 $XA

load fm_macro -silent
drc off
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x] [g $y]
}
place fm_array 0 0
for {set r 0} {$r < $N} {incr r} { place fm_header $xH [expr {($r + 1) * $Hc}] }
for {set c 0} {$c < $N} {incr c} { place fm_column [expr {($c + 1) * $Wc}] $yC }
place fm_dac $xD $yD

# --- straps ----------------------------------------------------------------------------------
# SEL<r>: the header's stub on into the channel, up its line to the top edge
for {set r 0} {$r < $N} {incr r} {
    set y [expr {($r + 1) * $Hc + $ySEL}]
    set x [xsel $r]
    hline m2 $y 0.32 [expr {$x - 0.19}] [expr {$xH + 0.3}]
    via2 $x $y
    vline m3 $x 0.3 $y $Y1
}
# the header rails up to the top edge, VSS and VDD down past the columns to the buses
foreach t {EN RD VSS VDD} {
    set x [expr {$xH + $xHR($t)}]
    vline m3 $x 0.4 [expr {$YA - $Hc}] $Y1
}
set xV [expr {$xH + $xHR(VDD)}]
set xS [expr {$xH + $xHR(VSS)}]
vline m3 $xS 0.4 $yBS [expr {$Hc + 0.5}]
vline m3 $xV 0.4 $yBV [expr {$Hc + 0.5}]
# the columns' VSS (metal2) and VDD (metal1, through a via outside column 0) to the rails
set y [expr {$yC + $yCR(VSS)}]
hline m2 $y 0.4 [expr {$xS - 0.2}] [expr {$Wc + 0.3}]
via2 $xS $y
set y [expr {$yC + $yCR(VDD)}]
set xv [expr {$Wc - 0.8}]
hline m1 $y 0.36 [expr {$xv - 0.16}] [expr {$Wc + 0.1}]
via1 $xv $y
hline m2 $y 0.32 [expr {$xV - 0.2}] $xv
via2 $xV $y
# the DAC's pins out to the macro's edge; buses under the DAC from its VDD and VSS, on metal3 straps
# beside its left edge
foreach t [array names yDP] { hline m2 [expr {$yD + $yDP($t)}] 0.16 $X0 [expr {$xD + 0.2}] }
foreach {t yb x} [list VDD $yBV [expr {$xD - 1.7}] VSS $yBS [expr {$xD - 0.9}]] {
    set yp [expr {$yD + $yDP($t)}]
    via2 $x $yp
    vline m3 $x 0.3 [expr {$yb - 0.2}] $yp
    via3 $x $yb
    hline m4 $yb 1.0 [expr {$x - 0.2}] [expr {($t eq "VDD" ? $xV : $xS) + 0.2}]
    via3 [expr {$t eq "VDD" ? $xV : $xS}] $yb
}
# SK: the DAC's pin to the array's strap, which comes down into column 0's top band
hline m4 $ySK 0.4 $xDr [expr {$xSK + 0.2}]
vline m3 $xSK 0.4 [expr {$ySK - 0.3}] 0.2
via3 $xSK $ySK
# the columns' PRE_N, STB, VDD and VSS rails on to the right edge; Q straps down to the bottom edge
foreach t {PRE_N STB VDD VSS} {
    set y [expr {$yC + $yCR($t)}]
    hline [expr {$t in {VDD PRE_N} ? "m1" : "m2"}] $y [expr {$t eq "PRE_N" ? 0.25 : 0.32}] \
        [expr {($N + 1) * $Wc - 0.1}] $X1
}
for {set c 0} {$c < $N} {incr c} {
    vline m3 [expr {($c + 1) * $Wc + $xQ}] 0.3 $Y0 [expr {$yC + 0.5}]
}

# --- ports, in the order of spice/fm_macro.spice ---------------------------------------------------
set idx 1
pin VDD $xV [expr {$Y1 - 0.2}] metal3 $idx inout power; incr idx
pin VSS $xS [expr {$Y1 - 0.2}] metal3 $idx inout ground; incr idx
foreach t {VRP VRN} { pin $t [expr {$X0 + 0.08}] [expr {$yD + $yDP($t)}] metal2 $idx inout; incr idx }
pin EN [expr {$xH + $xHR(EN)}] [expr {$Y1 - 0.2}] metal3 $idx input; incr idx
for {set r [expr {$N - 1}]} {$r >= 0} {incr r -1} { pin SEL$r [xsel $r] [expr {$Y1 - 0.2}] metal3 $idx input; incr idx }
pin RD [expr {$xH + $xHR(RD)}] [expr {$Y1 - 0.2}] metal3 $idx input; incr idx
pin PRE_N [expr {$X1 - 0.1}] [expr {$yC + $yCR(PRE_N)}] metal1 $idx input; incr idx
pin STB [expr {$X1 - 0.1}] [expr {$yC + $yCR(STB)}] metal2 $idx input; incr idx
pin DEN [expr {$X0 + 0.08}] [expr {$yD + $yDP(DEN)}] metal2 $idx input; incr idx
for {set k 16} {$k >= 0} {incr k -1} { pin TAP$k [expr {$X0 + 0.08}] [expr {$yD + $yDP(TAP$k)}] metal2 $idx input; incr idx }
for {set c [expr {$N - 1}]} {$c >= 0} {incr c -1} {
    pin Q$c [expr {($c + 1) * $Wc + $xQ}] [expr {$Y0 + 0.15}] metal3 $idx output; incr idx
}
property FIXED_BBOX "[g $X0] [g $Y0] [g $X1] [g $Y1]"
puts "MACRO fm_macro [format %.3f [expr {$X1 - $X0}]] x [format %.3f [expr {$Y1 - $Y0}]] um"
gds write fm_macro_unchecked.gds
lef write fm_macro_unchecked.lef -hide

# --- DRC of each pair of neighbours, in a window over their seam -----------------------------------
# After a DRC run, Magic writes the DAC without most of its rpm implant (its long bodies then extract as
# res_generic_po), so the views are written first, under other names, and renamed only if no seam fails.
drc euclidean on
drc style drc(full)
set faults 0
proc seam {name x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        puts "SEAM $name: [llength $boxes] x $why [lindex $boxes 0]"
    }
    incr ::faults $n
}
for {set r 0} {$r < $N} {incr r} {
    set y [expr {($r + 1) * $Hc}]
    seam "header $r / array" [expr {$xA0 - 1.5}] $y [expr {$xA0 + 1.5}] [expr {$y + $Hc}]
    if {$r > 0} { seam "header [expr {$r - 1}] / header $r" $xH [expr {$y - 1}] $xA0 [expr {$y + 1}] }
}
for {set c 0} {$c < $N} {incr c} {
    set x [expr {($c + 1) * $Wc}]
    seam "column $c / array" $x -1.5 [expr {$x + $Wc}] 1.5
    if {$c > 0} { seam "column [expr {$c - 1}] / column $c" [expr {$x - $Wc}] $yC [expr {$x + $Wc}] 0 }
}
seam "DAC / SEL channel / headers" [expr {$xDr - 1.5}] $yD [expr {$xH + 1.5}] [expr {$yD + $HD}]
seam "SK, supplies / array / column 0" $xDr $Y0 [expr {$Wc * 2 + 0.5}] [expr {$Hc + 1}]
seam "columns / right edge" [expr {($N + 1) * $Wc - 1}] $Y0 $X1 0.5
puts "SEAMS [expr {2 * $N + 2 * ($N - 1) + 3}] windows, $faults faults"

if {$faults == 0} {
    file rename -force fm_macro_unchecked.gds fm_macro.gds
    file rename -force fm_macro_unchecked.lef fm_macro.lef
}
quit -noprompt
