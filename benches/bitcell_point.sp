* fm_bitcell decision-point bench: one cell, no mismatch (run without samples), at the corner's process.
* The mismatch-free decision point at SK at enrollment (1.8 V, 27 C) and at the four extremes 1.62/1.98 V x
* 0/70 C (R3; leakage at 70 C included).
* Method: one DC operating point finds every cell's decision offset at once. Each cell has its own SK, driven by
* a servo (a B source into 1 kOhm): SK = 0.3 V x tanh(30 x (VDDR/2 - V(Y))), so at the operating point the
* cell's inverter output sits at VDDR/2, the decision point, and V(SK) is the cell's offset at SK (the DAC's
* units). Loop gain: 9 x dY/dSK, a few thousand. The residual V(Y) - VDDR/2 is removed to first order by a
* second operating point with the servo's target 50 mV higher (it also gives each cell's dY/dSK and dVX/dSK):
* offset = V(SK) - (V(Y) - VDDR/2) / (dY/dSK). A cell whose |offset| passes 250 mV (the servo's range) or
* whose V(Y) sits more than 20 mV from VDDR/2 voids the figures. Slow SK ramps (the first cut, about 50 min
* a run) and DC sweeps of SK (false convergence from a failed operating point with many cells) are not used:
* a servo point starts from .nodeset near the answer, and R13's rerun with gmin and abstol 10x lower checks it.
* Figures: point_mv (enrollment); point_shift_mv, the worst magnitude of (point at an extreme - point at
* enrollment), architecture budget 2 mV at SK.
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
.nodeset v(x1.vx)={vdd/2} v(x1.a)={vdd-0.1} v(x1.b)=0.1 v(x1.y)={vdd/2} v(sk1)=0
.control
set num_threads=1
alter vm dc = 1.8
option temp = 27
* enrollment, 1.8 V 27 C
alter vytg dc = 0
op
let ska = vector(1)
let ya = vector(1)
let xa = vector(1)
let vra = vector(1)
let ska[0] = v(sk1)
let ya[0] = v(x1.y)
let xa[0] = v(x1.vx)
let vra[0] = v(vddr1)
alter vytg dc = 0.05
op
let skb = vector(1)
let yb = vector(1)
let xb = vector(1)
let skb[0] = v(sk1)
let yb[0] = v(x1.y)
let xb[0] = v(x1.vx)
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
let ska = vector(1)
let ya = vector(1)
let xa = vector(1)
let vra = vector(1)
let ska[0] = v(sk1)
let ya[0] = v(x1.y)
let xa[0] = v(x1.vx)
let vra[0] = v(vddr1)
alter vytg dc = 0.05
op
let skb = vector(1)
let yb = vector(1)
let xb = vector(1)
let skb[0] = v(sk1)
let yb[0] = v(x1.y)
let xb[0] = v(x1.vx)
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
let sh = mean(ex0) - mean(op2.e)
alter vm dc = 1.62
option temp = 70
* extreme 1.62 V 70 C
alter vytg dc = 0
op
let ska = vector(1)
let ya = vector(1)
let xa = vector(1)
let vra = vector(1)
let ska[0] = v(sk1)
let ya[0] = v(x1.y)
let xa[0] = v(x1.vx)
let vra[0] = v(vddr1)
alter vytg dc = 0.05
op
let skb = vector(1)
let yb = vector(1)
let xb = vector(1)
let skb[0] = v(sk1)
let yb[0] = v(x1.y)
let xb[0] = v(x1.vx)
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
let sh = mean(ex1) - mean(op2.e)
alter vm dc = 1.98
option temp = 0
* extreme 1.98 V 0 C
alter vytg dc = 0
op
let ska = vector(1)
let ya = vector(1)
let xa = vector(1)
let vra = vector(1)
let ska[0] = v(sk1)
let ya[0] = v(x1.y)
let xa[0] = v(x1.vx)
let vra[0] = v(vddr1)
alter vytg dc = 0.05
op
let skb = vector(1)
let yb = vector(1)
let xb = vector(1)
let skb[0] = v(sk1)
let yb[0] = v(x1.y)
let xb[0] = v(x1.vx)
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
let sh = mean(ex2) - mean(op2.e)
alter vm dc = 1.98
option temp = 70
* extreme 1.98 V 70 C
alter vytg dc = 0
op
let ska = vector(1)
let ya = vector(1)
let xa = vector(1)
let vra = vector(1)
let ska[0] = v(sk1)
let ya[0] = v(x1.y)
let xa[0] = v(x1.vx)
let vra[0] = v(vddr1)
alter vytg dc = 0.05
op
let skb = vector(1)
let yb = vector(1)
let xb = vector(1)
let skb[0] = v(sk1)
let yb[0] = v(x1.y)
let xb[0] = v(x1.vx)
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
let sh = mean(ex3) - mean(op2.e)
let shs = vector(4)
let shs[0] = op4.sh
let shs[1] = op6.sh
let shs[2] = op8.sh
let shs[3] = op10.sh
let ok = op2.ok_e * op4.ok_ex0 * op6.ok_ex1 * op8.ok_ex2 * op10.ok_ex3
let ps = vecmax(abs(shs))
let pm = mean(op2.e)
echo info: point at enrollment $&pm mV, shifts at 1.62/0, 1.62/70, 1.98/0, 1.98/70: $&shs mV, ok $&ok
if ok = 1
  echo point_mv = $&pm
  echo point_shift_mv = $&ps
end
.endc
.end
