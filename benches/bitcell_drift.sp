* fm_bitcell drift bench: 8 cells, each its own instance (its own mismatch draw), at the corner's process.
* Each cell's offset at SK at enrollment (1.8 V, 27 C) and at the four extremes 1.62/1.98 V x 0/70 C (leakage at
* 70 C included). Run with mismatch samples (signoff --samples).
* Method: one DC operating point finds every cell's decision offset at once. Each cell has its own SK, driven by
* a servo (a B source into 1 kOhm): SK = 0.3 V x tanh(30 x (VDDR/2 - V(Y))), so at the operating point the
* cell's inverter output sits at VDDR/2, the decision point, and V(SK) is the cell's offset at SK (the DAC's
* units). Loop gain: 9 x dY/dSK, a few thousand. The residual V(Y) - VDDR/2 is removed to first order by a
* second operating point with the servo's target 50 mV higher (it also gives each cell's dY/dSK and dVX/dSK):
* offset = V(SK) - (V(Y) - VDDR/2) / (dY/dSK). A cell whose |offset| passes 250 mV (the servo's range) or
* whose V(Y) sits more than 20 mV from VDDR/2 voids the figures. Slow SK ramps (the first cut, about 50 min
* a run) and DC sweeps of SK (false convergence from a failed operating point with many cells) are not used:
* a servo point starts from .nodeset near the answer, and R13's rerun with gmin and abstol 10x lower checks it.
* Figures: drift_sigma3_mv, 3 sigma of the per-cell change (extreme minus enrollment) at the worst extreme;
* drift_mean_mv, the mean change at the extreme where its magnitude is largest, signed. The common term (the
* mean) is also the mismatch-free point's shift (benches/bitcell_point.sp); budget 3 sigma <= 3 mV at SK.
* Supplies: one master voltage Vm (it drives only controlling inputs and is altered for the extremes) sets each
* cell's own VDDC (G into 1 kOhm: the divider's picoamps drop nanovolts) and VDDR (G into 10 Ohm: 2.7 uA of
* crowbar at mid-rail drops 27 uV, the same in every cell and at every extreme to 10%). Norton sources as in
* benches/bitcell_wake.sp. VSS is ground; RWL low; BL precharged to the supply: the access device is off.
.csparam vsup = {vdd}
Vm vm 0 {vdd}
* the servo's target offset from VDDR/2 (0 V; 50 mV for the second point)
Vytg ytg 0 0
Irwl 0 rwl 0
Rrwl rwl 0 1k
Gbl 0 bl vm 0 1m
Rbl bl 0 1k
Gcc1 0 vddc1 vm 0 1m
Rcc1 vddc1 0 1k
Gcr1 0 vddr1 vm 0 0.1
Rcr1 vddr1 0 10
Bcs1 0 sk1 I = 0.3m * tanh(30 * (v(vddr1) / 2 + v(ytg) - v(x1.y)))
Rcs1 sk1 0 1k
X1 vddc1 vddr1 0 rwl bl sk1 fm_bitcell
Gcc2 0 vddc2 vm 0 1m
Rcc2 vddc2 0 1k
Gcr2 0 vddr2 vm 0 0.1
Rcr2 vddr2 0 10
Bcs2 0 sk2 I = 0.3m * tanh(30 * (v(vddr2) / 2 + v(ytg) - v(x2.y)))
Rcs2 sk2 0 1k
X2 vddc2 vddr2 0 rwl bl sk2 fm_bitcell
Gcc3 0 vddc3 vm 0 1m
Rcc3 vddc3 0 1k
Gcr3 0 vddr3 vm 0 0.1
Rcr3 vddr3 0 10
Bcs3 0 sk3 I = 0.3m * tanh(30 * (v(vddr3) / 2 + v(ytg) - v(x3.y)))
Rcs3 sk3 0 1k
X3 vddc3 vddr3 0 rwl bl sk3 fm_bitcell
Gcc4 0 vddc4 vm 0 1m
Rcc4 vddc4 0 1k
Gcr4 0 vddr4 vm 0 0.1
Rcr4 vddr4 0 10
Bcs4 0 sk4 I = 0.3m * tanh(30 * (v(vddr4) / 2 + v(ytg) - v(x4.y)))
Rcs4 sk4 0 1k
X4 vddc4 vddr4 0 rwl bl sk4 fm_bitcell
Gcc5 0 vddc5 vm 0 1m
Rcc5 vddc5 0 1k
Gcr5 0 vddr5 vm 0 0.1
Rcr5 vddr5 0 10
Bcs5 0 sk5 I = 0.3m * tanh(30 * (v(vddr5) / 2 + v(ytg) - v(x5.y)))
Rcs5 sk5 0 1k
X5 vddc5 vddr5 0 rwl bl sk5 fm_bitcell
Gcc6 0 vddc6 vm 0 1m
Rcc6 vddc6 0 1k
Gcr6 0 vddr6 vm 0 0.1
Rcr6 vddr6 0 10
Bcs6 0 sk6 I = 0.3m * tanh(30 * (v(vddr6) / 2 + v(ytg) - v(x6.y)))
Rcs6 sk6 0 1k
X6 vddc6 vddr6 0 rwl bl sk6 fm_bitcell
Gcc7 0 vddc7 vm 0 1m
Rcc7 vddc7 0 1k
Gcr7 0 vddr7 vm 0 0.1
Rcr7 vddr7 0 10
Bcs7 0 sk7 I = 0.3m * tanh(30 * (v(vddr7) / 2 + v(ytg) - v(x7.y)))
Rcs7 sk7 0 1k
X7 vddc7 vddr7 0 rwl bl sk7 fm_bitcell
Gcc8 0 vddc8 vm 0 1m
Rcc8 vddc8 0 1k
Gcr8 0 vddr8 vm 0 0.1
Rcr8 vddr8 0 10
Bcs8 0 sk8 I = 0.3m * tanh(30 * (v(vddr8) / 2 + v(ytg) - v(x8.y)))
Rcs8 sk8 0 1k
X8 vddc8 vddr8 0 rwl bl sk8 fm_bitcell
.nodeset v(x1.vx)={vdd/2} v(x1.a)={vdd-0.1} v(x1.b)=0.1 v(x1.y)={vdd/2} v(sk1)=0
.nodeset v(x2.vx)={vdd/2} v(x2.a)={vdd-0.1} v(x2.b)=0.1 v(x2.y)={vdd/2} v(sk2)=0
.nodeset v(x3.vx)={vdd/2} v(x3.a)={vdd-0.1} v(x3.b)=0.1 v(x3.y)={vdd/2} v(sk3)=0
.nodeset v(x4.vx)={vdd/2} v(x4.a)={vdd-0.1} v(x4.b)=0.1 v(x4.y)={vdd/2} v(sk4)=0
.nodeset v(x5.vx)={vdd/2} v(x5.a)={vdd-0.1} v(x5.b)=0.1 v(x5.y)={vdd/2} v(sk5)=0
.nodeset v(x6.vx)={vdd/2} v(x6.a)={vdd-0.1} v(x6.b)=0.1 v(x6.y)={vdd/2} v(sk6)=0
.nodeset v(x7.vx)={vdd/2} v(x7.a)={vdd-0.1} v(x7.b)=0.1 v(x7.y)={vdd/2} v(sk7)=0
.nodeset v(x8.vx)={vdd/2} v(x8.a)={vdd-0.1} v(x8.b)=0.1 v(x8.y)={vdd/2} v(sk8)=0
.control
set num_threads=1
alter vm dc = 1.8
option temp = 27
* enrollment, 1.8 V 27 C
alter vytg dc = 0
op
let ska = vector(8)
let ya = vector(8)
let xa = vector(8)
let vra = vector(8)
let ska[0] = v(sk1)
let ya[0] = v(x1.y)
let xa[0] = v(x1.vx)
let vra[0] = v(vddr1)
let ska[1] = v(sk2)
let ya[1] = v(x2.y)
let xa[1] = v(x2.vx)
let vra[1] = v(vddr2)
let ska[2] = v(sk3)
let ya[2] = v(x3.y)
let xa[2] = v(x3.vx)
let vra[2] = v(vddr3)
let ska[3] = v(sk4)
let ya[3] = v(x4.y)
let xa[3] = v(x4.vx)
let vra[3] = v(vddr4)
let ska[4] = v(sk5)
let ya[4] = v(x5.y)
let xa[4] = v(x5.vx)
let vra[4] = v(vddr5)
let ska[5] = v(sk6)
let ya[5] = v(x6.y)
let xa[5] = v(x6.vx)
let vra[5] = v(vddr6)
let ska[6] = v(sk7)
let ya[6] = v(x7.y)
let xa[6] = v(x7.vx)
let vra[6] = v(vddr7)
let ska[7] = v(sk8)
let ya[7] = v(x8.y)
let xa[7] = v(x8.vx)
let vra[7] = v(vddr8)
alter vytg dc = 0.05
op
let skb = vector(8)
let yb = vector(8)
let xb = vector(8)
let skb[0] = v(sk1)
let yb[0] = v(x1.y)
let xb[0] = v(x1.vx)
let skb[1] = v(sk2)
let yb[1] = v(x2.y)
let xb[1] = v(x2.vx)
let skb[2] = v(sk3)
let yb[2] = v(x3.y)
let xb[2] = v(x3.vx)
let skb[3] = v(sk4)
let yb[3] = v(x4.y)
let xb[3] = v(x4.vx)
let skb[4] = v(sk5)
let yb[4] = v(x5.y)
let xb[4] = v(x5.vx)
let skb[5] = v(sk6)
let yb[5] = v(x6.y)
let xb[5] = v(x6.vx)
let skb[6] = v(sk7)
let yb[6] = v(x7.y)
let xb[6] = v(x7.vx)
let skb[7] = v(sk8)
let yb[7] = v(x8.y)
let xb[7] = v(x8.vx)
alter vytg dc = 0
let gy = (yb - op1.ya) / (skb - op1.ska)
let res = op1.ya - op1.vra / 2
let e = (op1.ska - res / gy) * 1000
let e_g = abs((xb - op1.xa) / (skb - op1.ska))
let rmax = vecmax(abs(res))
let omax = vecmax(abs(e))
let gymin = vecmin(gy)
let ok_e = 1
if rmax > 0.02
  let ok_e = 0
end
if omax > 250
  let ok_e = 0
end
if gymin < 10
  let ok_e = 0
end
echo info: enrollment, 1.8 V 27 C: largest offset magnitude $&omax mV, largest Y - VDDR/2 magnitude $&rmax V, smallest dY/dSK $&gymin
alter vm dc = 1.62
option temp = 0
* extreme 1.62 V 0 C
alter vytg dc = 0
op
let ska = vector(8)
let ya = vector(8)
let xa = vector(8)
let vra = vector(8)
let ska[0] = v(sk1)
let ya[0] = v(x1.y)
let xa[0] = v(x1.vx)
let vra[0] = v(vddr1)
let ska[1] = v(sk2)
let ya[1] = v(x2.y)
let xa[1] = v(x2.vx)
let vra[1] = v(vddr2)
let ska[2] = v(sk3)
let ya[2] = v(x3.y)
let xa[2] = v(x3.vx)
let vra[2] = v(vddr3)
let ska[3] = v(sk4)
let ya[3] = v(x4.y)
let xa[3] = v(x4.vx)
let vra[3] = v(vddr4)
let ska[4] = v(sk5)
let ya[4] = v(x5.y)
let xa[4] = v(x5.vx)
let vra[4] = v(vddr5)
let ska[5] = v(sk6)
let ya[5] = v(x6.y)
let xa[5] = v(x6.vx)
let vra[5] = v(vddr6)
let ska[6] = v(sk7)
let ya[6] = v(x7.y)
let xa[6] = v(x7.vx)
let vra[6] = v(vddr7)
let ska[7] = v(sk8)
let ya[7] = v(x8.y)
let xa[7] = v(x8.vx)
let vra[7] = v(vddr8)
alter vytg dc = 0.05
op
let skb = vector(8)
let yb = vector(8)
let xb = vector(8)
let skb[0] = v(sk1)
let yb[0] = v(x1.y)
let xb[0] = v(x1.vx)
let skb[1] = v(sk2)
let yb[1] = v(x2.y)
let xb[1] = v(x2.vx)
let skb[2] = v(sk3)
let yb[2] = v(x3.y)
let xb[2] = v(x3.vx)
let skb[3] = v(sk4)
let yb[3] = v(x4.y)
let xb[3] = v(x4.vx)
let skb[4] = v(sk5)
let yb[4] = v(x5.y)
let xb[4] = v(x5.vx)
let skb[5] = v(sk6)
let yb[5] = v(x6.y)
let xb[5] = v(x6.vx)
let skb[6] = v(sk7)
let yb[6] = v(x7.y)
let xb[6] = v(x7.vx)
let skb[7] = v(sk8)
let yb[7] = v(x8.y)
let xb[7] = v(x8.vx)
alter vytg dc = 0
let gy = (yb - op3.ya) / (skb - op3.ska)
let res = op3.ya - op3.vra / 2
let ex0 = (op3.ska - res / gy) * 1000
let ex0_g = abs((xb - op3.xa) / (skb - op3.ska))
let rmax = vecmax(abs(res))
let omax = vecmax(abs(ex0))
let gymin = vecmin(gy)
let ok_ex0 = 1
if rmax > 0.02
  let ok_ex0 = 0
end
if omax > 250
  let ok_ex0 = 0
end
if gymin < 10
  let ok_ex0 = 0
end
echo info: extreme 1.62 V 0 C: largest offset magnitude $&omax mV, largest Y - VDDR/2 magnitude $&rmax V, smallest dY/dSK $&gymin
let d = ex0 - op2.e
let dmu = mean(d)
let dsg = sqrt(mean((d - dmu) * (d - dmu)))
alter vm dc = 1.62
option temp = 70
* extreme 1.62 V 70 C
alter vytg dc = 0
op
let ska = vector(8)
let ya = vector(8)
let xa = vector(8)
let vra = vector(8)
let ska[0] = v(sk1)
let ya[0] = v(x1.y)
let xa[0] = v(x1.vx)
let vra[0] = v(vddr1)
let ska[1] = v(sk2)
let ya[1] = v(x2.y)
let xa[1] = v(x2.vx)
let vra[1] = v(vddr2)
let ska[2] = v(sk3)
let ya[2] = v(x3.y)
let xa[2] = v(x3.vx)
let vra[2] = v(vddr3)
let ska[3] = v(sk4)
let ya[3] = v(x4.y)
let xa[3] = v(x4.vx)
let vra[3] = v(vddr4)
let ska[4] = v(sk5)
let ya[4] = v(x5.y)
let xa[4] = v(x5.vx)
let vra[4] = v(vddr5)
let ska[5] = v(sk6)
let ya[5] = v(x6.y)
let xa[5] = v(x6.vx)
let vra[5] = v(vddr6)
let ska[6] = v(sk7)
let ya[6] = v(x7.y)
let xa[6] = v(x7.vx)
let vra[6] = v(vddr7)
let ska[7] = v(sk8)
let ya[7] = v(x8.y)
let xa[7] = v(x8.vx)
let vra[7] = v(vddr8)
alter vytg dc = 0.05
op
let skb = vector(8)
let yb = vector(8)
let xb = vector(8)
let skb[0] = v(sk1)
let yb[0] = v(x1.y)
let xb[0] = v(x1.vx)
let skb[1] = v(sk2)
let yb[1] = v(x2.y)
let xb[1] = v(x2.vx)
let skb[2] = v(sk3)
let yb[2] = v(x3.y)
let xb[2] = v(x3.vx)
let skb[3] = v(sk4)
let yb[3] = v(x4.y)
let xb[3] = v(x4.vx)
let skb[4] = v(sk5)
let yb[4] = v(x5.y)
let xb[4] = v(x5.vx)
let skb[5] = v(sk6)
let yb[5] = v(x6.y)
let xb[5] = v(x6.vx)
let skb[6] = v(sk7)
let yb[6] = v(x7.y)
let xb[6] = v(x7.vx)
let skb[7] = v(sk8)
let yb[7] = v(x8.y)
let xb[7] = v(x8.vx)
alter vytg dc = 0
let gy = (yb - op5.ya) / (skb - op5.ska)
let res = op5.ya - op5.vra / 2
let ex1 = (op5.ska - res / gy) * 1000
let ex1_g = abs((xb - op5.xa) / (skb - op5.ska))
let rmax = vecmax(abs(res))
let omax = vecmax(abs(ex1))
let gymin = vecmin(gy)
let ok_ex1 = 1
if rmax > 0.02
  let ok_ex1 = 0
end
if omax > 250
  let ok_ex1 = 0
end
if gymin < 10
  let ok_ex1 = 0
end
echo info: extreme 1.62 V 70 C: largest offset magnitude $&omax mV, largest Y - VDDR/2 magnitude $&rmax V, smallest dY/dSK $&gymin
let d = ex1 - op2.e
let dmu = mean(d)
let dsg = sqrt(mean((d - dmu) * (d - dmu)))
alter vm dc = 1.98
option temp = 0
* extreme 1.98 V 0 C
alter vytg dc = 0
op
let ska = vector(8)
let ya = vector(8)
let xa = vector(8)
let vra = vector(8)
let ska[0] = v(sk1)
let ya[0] = v(x1.y)
let xa[0] = v(x1.vx)
let vra[0] = v(vddr1)
let ska[1] = v(sk2)
let ya[1] = v(x2.y)
let xa[1] = v(x2.vx)
let vra[1] = v(vddr2)
let ska[2] = v(sk3)
let ya[2] = v(x3.y)
let xa[2] = v(x3.vx)
let vra[2] = v(vddr3)
let ska[3] = v(sk4)
let ya[3] = v(x4.y)
let xa[3] = v(x4.vx)
let vra[3] = v(vddr4)
let ska[4] = v(sk5)
let ya[4] = v(x5.y)
let xa[4] = v(x5.vx)
let vra[4] = v(vddr5)
let ska[5] = v(sk6)
let ya[5] = v(x6.y)
let xa[5] = v(x6.vx)
let vra[5] = v(vddr6)
let ska[6] = v(sk7)
let ya[6] = v(x7.y)
let xa[6] = v(x7.vx)
let vra[6] = v(vddr7)
let ska[7] = v(sk8)
let ya[7] = v(x8.y)
let xa[7] = v(x8.vx)
let vra[7] = v(vddr8)
alter vytg dc = 0.05
op
let skb = vector(8)
let yb = vector(8)
let xb = vector(8)
let skb[0] = v(sk1)
let yb[0] = v(x1.y)
let xb[0] = v(x1.vx)
let skb[1] = v(sk2)
let yb[1] = v(x2.y)
let xb[1] = v(x2.vx)
let skb[2] = v(sk3)
let yb[2] = v(x3.y)
let xb[2] = v(x3.vx)
let skb[3] = v(sk4)
let yb[3] = v(x4.y)
let xb[3] = v(x4.vx)
let skb[4] = v(sk5)
let yb[4] = v(x5.y)
let xb[4] = v(x5.vx)
let skb[5] = v(sk6)
let yb[5] = v(x6.y)
let xb[5] = v(x6.vx)
let skb[6] = v(sk7)
let yb[6] = v(x7.y)
let xb[6] = v(x7.vx)
let skb[7] = v(sk8)
let yb[7] = v(x8.y)
let xb[7] = v(x8.vx)
alter vytg dc = 0
let gy = (yb - op7.ya) / (skb - op7.ska)
let res = op7.ya - op7.vra / 2
let ex2 = (op7.ska - res / gy) * 1000
let ex2_g = abs((xb - op7.xa) / (skb - op7.ska))
let rmax = vecmax(abs(res))
let omax = vecmax(abs(ex2))
let gymin = vecmin(gy)
let ok_ex2 = 1
if rmax > 0.02
  let ok_ex2 = 0
end
if omax > 250
  let ok_ex2 = 0
end
if gymin < 10
  let ok_ex2 = 0
end
echo info: extreme 1.98 V 0 C: largest offset magnitude $&omax mV, largest Y - VDDR/2 magnitude $&rmax V, smallest dY/dSK $&gymin
let d = ex2 - op2.e
let dmu = mean(d)
let dsg = sqrt(mean((d - dmu) * (d - dmu)))
alter vm dc = 1.98
option temp = 70
* extreme 1.98 V 70 C
alter vytg dc = 0
op
let ska = vector(8)
let ya = vector(8)
let xa = vector(8)
let vra = vector(8)
let ska[0] = v(sk1)
let ya[0] = v(x1.y)
let xa[0] = v(x1.vx)
let vra[0] = v(vddr1)
let ska[1] = v(sk2)
let ya[1] = v(x2.y)
let xa[1] = v(x2.vx)
let vra[1] = v(vddr2)
let ska[2] = v(sk3)
let ya[2] = v(x3.y)
let xa[2] = v(x3.vx)
let vra[2] = v(vddr3)
let ska[3] = v(sk4)
let ya[3] = v(x4.y)
let xa[3] = v(x4.vx)
let vra[3] = v(vddr4)
let ska[4] = v(sk5)
let ya[4] = v(x5.y)
let xa[4] = v(x5.vx)
let vra[4] = v(vddr5)
let ska[5] = v(sk6)
let ya[5] = v(x6.y)
let xa[5] = v(x6.vx)
let vra[5] = v(vddr6)
let ska[6] = v(sk7)
let ya[6] = v(x7.y)
let xa[6] = v(x7.vx)
let vra[6] = v(vddr7)
let ska[7] = v(sk8)
let ya[7] = v(x8.y)
let xa[7] = v(x8.vx)
let vra[7] = v(vddr8)
alter vytg dc = 0.05
op
let skb = vector(8)
let yb = vector(8)
let xb = vector(8)
let skb[0] = v(sk1)
let yb[0] = v(x1.y)
let xb[0] = v(x1.vx)
let skb[1] = v(sk2)
let yb[1] = v(x2.y)
let xb[1] = v(x2.vx)
let skb[2] = v(sk3)
let yb[2] = v(x3.y)
let xb[2] = v(x3.vx)
let skb[3] = v(sk4)
let yb[3] = v(x4.y)
let xb[3] = v(x4.vx)
let skb[4] = v(sk5)
let yb[4] = v(x5.y)
let xb[4] = v(x5.vx)
let skb[5] = v(sk6)
let yb[5] = v(x6.y)
let xb[5] = v(x6.vx)
let skb[6] = v(sk7)
let yb[6] = v(x7.y)
let xb[6] = v(x7.vx)
let skb[7] = v(sk8)
let yb[7] = v(x8.y)
let xb[7] = v(x8.vx)
alter vytg dc = 0
let gy = (yb - op9.ya) / (skb - op9.ska)
let res = op9.ya - op9.vra / 2
let ex3 = (op9.ska - res / gy) * 1000
let ex3_g = abs((xb - op9.xa) / (skb - op9.ska))
let rmax = vecmax(abs(res))
let omax = vecmax(abs(ex3))
let gymin = vecmin(gy)
let ok_ex3 = 1
if rmax > 0.02
  let ok_ex3 = 0
end
if omax > 250
  let ok_ex3 = 0
end
if gymin < 10
  let ok_ex3 = 0
end
echo info: extreme 1.98 V 70 C: largest offset magnitude $&omax mV, largest Y - VDDR/2 magnitude $&rmax V, smallest dY/dSK $&gymin
let d = ex3 - op2.e
let dmu = mean(d)
let dsg = sqrt(mean((d - dmu) * (d - dmu)))
let dmus = vector(4)
let dsgs = vector(4)
let dmus[0] = op4.dmu
let dsgs[0] = op4.dsg
let dmus[1] = op6.dmu
let dsgs[1] = op6.dsg
let dmus[2] = op8.dmu
let dsgs[2] = op8.dsg
let dmus[3] = op10.dmu
let dsgs[3] = op10.dsg
let ok = op2.ok_e * op4.ok_ex0 * op6.ok_ex1 * op8.ok_ex2 * op10.ok_ex3
let jw = 0
let j = 1
while j < 4
  if abs(dmus[j]) > abs(dmus[jw])
    let jw = j
  end
  let j = j + 1
end
let dworst = dmus[jw]
let drift3 = 3 * vecmax(dsgs)
let e = op2.e
let emu = mean(e)
let esg = sqrt(mean((e - emu) * (e - emu)))
echo info: enrollment mean $&emu mV sigma $&esg mV, ok $&ok
echo info: drift mean at 1.62/0, 1.62/70, 1.98/0, 1.98/70: $&dmus mV
echo info: drift sigma at 1.62/0, 1.62/70, 1.98/0, 1.98/70: $&dsgs mV
if ok = 1
  if esg > 1
    echo drift_sigma3_mv = $&drift3
    echo drift_mean_mv = $&dworst
  else
    echo info: no mismatch (sigma $&esg mV): no figures, see benches/bitcell_point.sp
  end
end
.endc
.end
