* fm_bitcell wake-up bench: one cell type at the corner, no mismatch (run without samples).
* Run A: a reference cell's SK ramps slowly (-150 to +150 mV over 100 s and back, as in benches/bitcell.sp) to
*   find the mismatch-free decision point P (mean of the rising and falling crossings) and the crowbar current
*   (the most the inverter draws from VDDR while VX passes its trip point).
* Run B, from all nodes at 0 V (uic): VDDC rises 0 -> VDD in 100 ns at 1 us (EN rising; VX starts at 0 V).
*   X1 at SK = P + 5 mV and X2 at SK = P - 5 mV (mask-edge cells, one each side): t_wake_ms is the later of
*   the time VX enters and stays within 1% of its final value (from below or, after an overshoot, from above:
*   the p-well junctions DW3/DW4 couple A and B up with VDDC, and VX can overshoot by about 10%) and the
*   time the inverter output (VDDR on throughout) last crosses VDDR/2, for the slower cell; wake_ok = 1 if
*   X1 ends high and X2 low (the operating point's bits: SK above the point pulls VX down, the output up).
*   X3 at SK = P steps +5 mV at 20 s: t_settle_ms, time to within 1% of its VX step.
*   X4 at SK = P, VDDR at 0 V until 30 s, then 0 -> VDD in 10 ns; RWL pulses 50-200 ns later (a read, BL held
*   precharged): kick_peak_mv and kick_mv (the VX change left 250 ns after VDDR rises), both referred to SK by
*   the cell's dVX/dSK (from X1 and X2).
*   cell_current_fa: M3's current at the operating point (X3 before its step); vx_cap_ff: VX's capacitance
*   from the settling time constant and the output conductance, C = tau x gm(M4) / (dVX/dSK).
* The corner's own vdd and temperature throughout (t_settle is at 1.8 V 27 C at tt, as the architecture asks).
* Supplies and inputs are Norton sources (G into a resistor), as in benches/bitcell.sp.
.csparam vsup = {vdd}
Vm vm 0 {vdd}
* unit ramps: u1 for VDDC (EN at 1 us, 100 ns), u4 for X4's VDDR (30 s, 10 ns), r4 for X4's RWL pulse
Vu1 u1 0 PWL(0 0 1u 0 1.1u 1)
Vu4 u4 0 PWL(0 0 30 0 30.00000001 1)
Vr4 r4 0 PWL(0 0 30.00000005 0 30.000000051 1 30.0000002 1 30.000000201 0)
* reference cell
Gcr 0 vddcr vm 0 1m
Rcr vddcr 0 1k
Grr 0 vddrr vm 0 0.1
Rrr vddrr 0 10
Iskr 0 skr PWL(0 -150u 5 -150u 105 150u 205 -150u)
Rskr skr 0 1k
Irwl 0 rwl 0
Rrwl rwl 0 1k
Gbl 0 bl vm 0 1m
Rbl bl 0 1k
Xr vddcr vddrr 0 rwl bl skr fm_bitcell
* wake, settle and kick cells: VDDC = vm x u1 (a B source into 1 kOhm); SK from parameters set after run A
Bc 0 vddc I = v(vm) * v(u1) * 1m
Rc vddc 0 1k
Gr 0 vddr vm 0 0.1
Rr vddr 0 10
Isk1 0 sk1 0
Rsk1 sk1 0 1k
Isk2 0 sk2 0
Rsk2 sk2 0 1k
Isk3 0 sk3 0
Rsk3 sk3 0 1k
Isk3s 0 sk3 PWL(0 0 20 0 20.000001 5u)
X1 vddc vddr 0 rwl bl sk1 fm_bitcell
X2 vddc vddr 0 rwl bl sk2 fm_bitcell
X3 vddc vddr 0 rwl bl sk3 fm_bitcell
Br4 0 vddr4 I = v(vm) * v(u4) * 0.1
Rr4 vddr4 0 10
Bw4 0 rwl4 I = v(vm) * v(r4) * 1m
Rw4 rwl4 0 1k
Bb4 0 bl4 I = v(vm) * 1m
Rb4 bl4 0 1k
Cb4 bl4 0 30f
X4 vddc vddr4 0 rwl4 bl4 sk3 fm_bitcell
.control
set num_threads=1
let vd = vsup
let vh = vd / 2
* run A: the reference cell only matters; the others sit at SK = 0
save v(xr.y) v(vddrr)
tran 10m 205 uic
let tu = 1e9
let td = 1e9
meas tran tu when v(xr.y)=$&vh rise=1 from=5
meas tran td when v(xr.y)=$&vh fall=1 from=105
let su = -150 + (tu - 5) * 3
let sd = 150 - (td - 105) * 3
let pmv = (su + sd) / 2
let icrow = (vd - v(vddrr)) / 10
meas tran icmax max icrow from=5 to=205
let crow_ua = icmax * 1e6
echo info: point $&pmv mV (rising $&su, falling $&sd mV)
* run B
let pa = pmv * 1e-6
let p1 = pa + 5e-6
let p2 = pa - 5e-6
alter isk1 dc = $&p1
alter isk2 dc = $&p2
alter isk3 dc = $&pa
save none
save v(x1.vx) v(x2.vx) v(x3.vx) v(x4.vx) v(x1.y) v(x2.y) v(vddc) v(vddr4) @m.x3.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.x3.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]
tran 1m 40 uic
meas tran v1f find v(x1.vx) at=19.9
meas tran v2f find v(x2.vx) at=19.9
meas tran y1f find v(x1.y) at=19.9
meas tran y2f find v(x2.y) at=19.9
let vhc = vd / 2
meas tran ten when v(vddc)=$&vhc rise=1
* last time each VX is outside 1% of its final value, and each Y's last crossing of VDDR/2
let b1 = 0.99 * v1f
let b2 = 0.99 * v2f
let c1 = 1.01 * v1f
let c2 = 1.01 * v2f
* VX rises from 0 V and may overshoot (p-well junctions, see the header): the last crossing of either edge of
* the 1% band counts; an edge never crossed counts as EN's time. X1's output is high from the start (VX at
* 0 V); each output's last crossing of VDDR/2 counts too.
meas tran vx1max max v(x1.vx) from=1u to=19.9
meas tran vx2max max v(x2.vx) from=1u to=19.9
let over = max(vx1max / v1f, vx2max / v2f)
let t1a = ten
let t1b = ten
let t2a = ten
let t2b = ten
let t1y = ten
let t2y = ten
meas tran t1a when v(x1.vx)=$&b1 cross=last to=19.9
meas tran t2a when v(x2.vx)=$&b2 cross=last to=19.9
if vx1max > c1
  meas tran t1b when v(x1.vx)=$&c1 cross=last to=19.9
end
if vx2max > c2
  meas tran t2b when v(x2.vx)=$&c2 cross=last to=19.9
end
meas tran y1min min v(x1.y) from=1u to=19.9
if y1min < vh
  meas tran t1y when v(x1.y)=$&vh cross=last to=19.9
end
meas tran t2y when v(x2.y)=$&vh cross=last to=19.9
let twake_ms = (max(max(max(t1a, t1b), max(t2a, t2b)), max(t1y, t2y)) - ten) * 1000
let gain = (v2f - v1f) / 0.010
let wok = 0
if y1f > vh
  if y2f < vh
    let wok = 1
  end
end
* settle: X3 steps +5 mV at 20 s
meas tran v3a find v(x3.vx) at=19.99
meas tran v3b find v(x3.vx) at=29.9
let v3t = v3a + 0.99 * (v3b - v3a)
let t3 = 0
meas tran t3 when v(x3.vx)=$&v3t cross=last from=20 to=29.9
let tsettle_ms = (t3 - 20) * 1000
* divider current and M4 transconductance at the operating point (X3 just before the step)
meas tran idiv find @m.x3.xm3.msky130_fd_pr__nfet_01v8_lvt[id] at=19.99
meas tran gm4 find @m.x3.xm4.msky130_fd_pr__nfet_01v8_lvt[gm] at=19.99
let ifa = idiv * 1e15
let tau = (t3 - 20) / ln(100)
let cff = tau * gm4 / abs(gain) * 1e15
* kick: X4's VDDR rises at 30 s
meas tran v4a find v(x4.vx) at=29.99
meas tran v4p max v(x4.vx) from=30 to=30.00001
meas tran v4n min v(x4.vx) from=30 to=30.00001
meas tran v4s find v(x4.vx) at=30.00000025
let kpk = max(abs(v4p - v4a), abs(v4n - v4a))
let kick_peak_mv = kpk / abs(gain) * 1000
let kick_mv = abs(v4s - v4a) / abs(gain) * 1000
let gain_v = abs(gain)
echo info: VX final $&v1f and $&v2f V, outputs $&y1f and $&y2f V, dVX/dSK $&gain_v, EN at $&ten s
echo info: kick on VX: peak $&kpk V, at the strobe $&v4s vs $&v4a V
echo t_wake_ms = $&twake_ms
echo wake_ok = $&wok
echo cell_current_fa = $&ifa
echo vx_cap_ff = $&cff
echo t_settle_ms = $&tsettle_ms
echo kick_peak_mv = $&kick_peak_mv
echo kick_mv = $&kick_mv
let cr = tran1.crow_ua
let pp = tran1.pmv
echo info: VX peak over final during wake $&over (X1 last in band $&t1a / $&t1b s, X2 $&t2a / $&t2b s)
echo crowbar_ua = $&cr
echo point_mv = $&pp
.endc
.end
