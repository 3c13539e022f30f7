* fm_bitcell decision-point bench: one cell, no mismatch (run without samples), at the corner's process.
* The mismatch-free decision point at SK at enrollment (1.8 V, 27 C) and at the four extremes 1.62/1.98 V x
* 0/70 C (R3; leakage at 70 C included).
* Method: one DC operating point finds every cell's decision offset at once. Each cell has its own SK, driven by
* a servo (a B source into 1 kOhm): SK = 0.3 V x tanh(10 x (VDDR/2 - V(Y))), so at the operating point the
* cell's inverter output sits near VDDR/2, its decision point, and V(SK) is the cell's offset at SK (the DAC's
* units). The loop gain is 3 V/V x dY/dSK (dY/dSK about +500 to +700: the divider's dVX/dSK of about -10
* times the inverter's gain), so V(SK) reads the offset low by 1/(1 + loop gain), under 0.1%, the same in
* every run (it cancels in drift and in R13's check). A cell whose offset passes 200 mV or whose output sits
* over 100 mV from VDDR/2 voids the figures. The divider is monostable (build/bitcell/failures.md, note 1),
* so the point is unique; .nodeset starts each cell near it. Slow SK ramps (the first cut: about 50 min a
* run) and DC sweeps of SK (false convergence after a failed operating point) are not used; R13's rerun with
* gmin and abstol 10x lower checks the point.
* Figures: point_mv (enrollment); point_shift_mv, the worst magnitude of (point at an extreme - point at
* enrollment), architecture budget 2 mV at SK.
* Supplies: one master voltage Vm (it drives only controlling inputs and is altered for the extremes) sets each
* cell's own VDDC (G into 1 kOhm: the divider's picoamps drop nanovolts) and VDDR (G into 10 Ohm: 2.7 uA of
* crowbar at mid-rail drops 27 uV, the same in every cell and at every extreme to 10%). Norton sources as in
* benches/bitcell_wake.sp. VSS and RWL are ground; each cell's own BL is held at the supply (precharged): the access device is
* off. Cells share no node but ground and the controlling Vm (shared BL or RWL nodes made the
* operating point of 3 or more cells fail at ss_cold).
.csparam vsup = {vdd}
Vm vm 0 {vdd}
Gcc1 0 vddc1 vm 0 1m
Rcc1 vddc1 0 1k
Gcr1 0 vddr1 vm 0 0.1
Rcr1 vddr1 0 10
Bcs1 0 sk1 I = 0.3m * tanh(10 * (v(vddr1) / 2 - v(x1.y)))
Rcs1 sk1 0 1k
Gcb1 0 bl1 vm 0 1m
Rcb1 bl1 0 1k
X1 vddc1 vddr1 0 0 bl1 sk1 fm_bitcell
.nodeset v(x1.vx)={vdd/2} v(x1.a)={vdd/2} v(x1.b)=1m v(x1.y)={vdd/2} v(sk1)=0
.control
set num_threads=1
alter vm dc = 1.8
* enrollment, 1.8 V 27 C
option temp = 27
op
let e = vector(1)
let yres = vector(1)
let e[0] = v(sk1) * 1000
let yres[0] = v(x1.y) - v(vddr1) / 2
let omax = vecmax(abs(e))
let rmax = vecmax(abs(yres))
let ok_e = 1
if omax > 200
  let ok_e = 0
end
if rmax > 0.1
  let ok_e = 0
end
echo info: enrollment, 1.8 V 27 C: largest offset magnitude $&omax mV, largest output distance from VDDR/2 $&rmax V
alter vm dc = 1.62
* extreme 1.62 V 0 C
option temp = 0
op
let ex0 = vector(1)
let yres = vector(1)
let ex0[0] = v(sk1) * 1000
let yres[0] = v(x1.y) - v(vddr1) / 2
let omax = vecmax(abs(ex0))
let rmax = vecmax(abs(yres))
let ok_ex0 = 1
if omax > 200
  let ok_ex0 = 0
end
if rmax > 0.1
  let ok_ex0 = 0
end
echo info: extreme 1.62 V 0 C: largest offset magnitude $&omax mV, largest output distance from VDDR/2 $&rmax V
let sh = mean(ex0) - mean(op1.e)
alter vm dc = 1.62
* extreme 1.62 V 70 C
option temp = 70
op
let ex1 = vector(1)
let yres = vector(1)
let ex1[0] = v(sk1) * 1000
let yres[0] = v(x1.y) - v(vddr1) / 2
let omax = vecmax(abs(ex1))
let rmax = vecmax(abs(yres))
let ok_ex1 = 1
if omax > 200
  let ok_ex1 = 0
end
if rmax > 0.1
  let ok_ex1 = 0
end
echo info: extreme 1.62 V 70 C: largest offset magnitude $&omax mV, largest output distance from VDDR/2 $&rmax V
let sh = mean(ex1) - mean(op1.e)
alter vm dc = 1.98
* extreme 1.98 V 0 C
option temp = 0
op
let ex2 = vector(1)
let yres = vector(1)
let ex2[0] = v(sk1) * 1000
let yres[0] = v(x1.y) - v(vddr1) / 2
let omax = vecmax(abs(ex2))
let rmax = vecmax(abs(yres))
let ok_ex2 = 1
if omax > 200
  let ok_ex2 = 0
end
if rmax > 0.1
  let ok_ex2 = 0
end
echo info: extreme 1.98 V 0 C: largest offset magnitude $&omax mV, largest output distance from VDDR/2 $&rmax V
let sh = mean(ex2) - mean(op1.e)
alter vm dc = 1.98
* extreme 1.98 V 70 C
option temp = 70
op
let ex3 = vector(1)
let yres = vector(1)
let ex3[0] = v(sk1) * 1000
let yres[0] = v(x1.y) - v(vddr1) / 2
let omax = vecmax(abs(ex3))
let rmax = vecmax(abs(yres))
let ok_ex3 = 1
if omax > 200
  let ok_ex3 = 0
end
if rmax > 0.1
  let ok_ex3 = 0
end
echo info: extreme 1.98 V 70 C: largest offset magnitude $&omax mV, largest output distance from VDDR/2 $&rmax V
let sh = mean(ex3) - mean(op1.e)
let shs = vector(4)
let shs[0] = op2.sh
let shs[1] = op3.sh
let shs[2] = op4.sh
let shs[3] = op5.sh
let ok = op1.ok_e * op2.ok_ex0 * op3.ok_ex1 * op4.ok_ex2 * op5.ok_ex3
let ps = vecmax(abs(shs))
let pm = mean(op1.e)
echo info: point at enrollment $&pm mV, shifts at 1.62/0, 1.62/70, 1.98/0, 1.98/70: $&shs mV, ok $&ok
if ok = 1
  echo point_mv = $&pm
  echo point_shift_mv = $&ps
end
.endc
.end
