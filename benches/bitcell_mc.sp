* fm_bitcell Monte Carlo bench: 20 cells, each its own instance (its own mismatch draw, every device its own),
* at the corner's own process, vdd and temperature. Run with mismatch samples (signoff --samples).
* Method: one DC operating point finds every cell's decision offset at once. Each cell has its own SK, driven by
* a servo (a B source into 1 kOhm): SK = 0.3 V x tanh(30 x (VDDR/2 - V(Y))), so at the operating point the
* cell's inverter output sits at VDDR/2, the decision point, and V(SK) is the cell's offset at SK (the DAC's
* units). Loop gain: 9 x dY/dSK, a few thousand. The residual V(Y) - VDDR/2 is removed to first order by a
* second operating point with the servo's target 50 mV higher (it also gives each cell's dY/dSK and dVX/dSK):
* offset = V(SK) - (V(Y) - VDDR/2) / (dY/dSK). A cell whose |offset| passes 250 mV (the servo's range) or
* whose V(Y) sits more than 20 mV from VDDR/2 voids the figures. Slow SK ramps (the first cut, about 50 min
* a run) and DC sweeps of SK (false convergence from a failed operating point with many cells) are not used:
* a servo point starts from .nodeset near the answer, and R13's rerun with gmin and abstol 10x lower checks it.
* Figures: offset_sigma_mv, offset_mean_mv, offset_mean_over_sigma (of the 20 offsets at SK); sk_gain (5 mV / the
* mean change of the offsets when every M1's threshold moves by +5 mV, an ideal offset between the M1/M2 gate
* ties: mV at the ties per mV at SK; the per-cell mean and spread as an info line); gmin_shift_pct (R13: the
* offset sigma again with gmin and abstol both 10x below the header's, % change). Without mismatch (all cells
* alike, sigma under 1 mV) it prints only info lines: benches/bitcell_point.sp measures that cell.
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
Gcc9 0 vddc9 vm 0 1m
Rcc9 vddc9 0 1k
Gcr9 0 vddr9 vm 0 0.1
Rcr9 vddr9 0 10
Bcs9 0 sk9 I = 0.3m * tanh(30 * (v(vddr9) / 2 + v(ytg) - v(x9.y)))
Rcs9 sk9 0 1k
X9 vddc9 vddr9 0 rwl bl sk9 fm_bitcell
Gcc10 0 vddc10 vm 0 1m
Rcc10 vddc10 0 1k
Gcr10 0 vddr10 vm 0 0.1
Rcr10 vddr10 0 10
Bcs10 0 sk10 I = 0.3m * tanh(30 * (v(vddr10) / 2 + v(ytg) - v(x10.y)))
Rcs10 sk10 0 1k
X10 vddc10 vddr10 0 rwl bl sk10 fm_bitcell
Gcc11 0 vddc11 vm 0 1m
Rcc11 vddc11 0 1k
Gcr11 0 vddr11 vm 0 0.1
Rcr11 vddr11 0 10
Bcs11 0 sk11 I = 0.3m * tanh(30 * (v(vddr11) / 2 + v(ytg) - v(x11.y)))
Rcs11 sk11 0 1k
X11 vddc11 vddr11 0 rwl bl sk11 fm_bitcell
Gcc12 0 vddc12 vm 0 1m
Rcc12 vddc12 0 1k
Gcr12 0 vddr12 vm 0 0.1
Rcr12 vddr12 0 10
Bcs12 0 sk12 I = 0.3m * tanh(30 * (v(vddr12) / 2 + v(ytg) - v(x12.y)))
Rcs12 sk12 0 1k
X12 vddc12 vddr12 0 rwl bl sk12 fm_bitcell
Gcc13 0 vddc13 vm 0 1m
Rcc13 vddc13 0 1k
Gcr13 0 vddr13 vm 0 0.1
Rcr13 vddr13 0 10
Bcs13 0 sk13 I = 0.3m * tanh(30 * (v(vddr13) / 2 + v(ytg) - v(x13.y)))
Rcs13 sk13 0 1k
X13 vddc13 vddr13 0 rwl bl sk13 fm_bitcell
Gcc14 0 vddc14 vm 0 1m
Rcc14 vddc14 0 1k
Gcr14 0 vddr14 vm 0 0.1
Rcr14 vddr14 0 10
Bcs14 0 sk14 I = 0.3m * tanh(30 * (v(vddr14) / 2 + v(ytg) - v(x14.y)))
Rcs14 sk14 0 1k
X14 vddc14 vddr14 0 rwl bl sk14 fm_bitcell
Gcc15 0 vddc15 vm 0 1m
Rcc15 vddc15 0 1k
Gcr15 0 vddr15 vm 0 0.1
Rcr15 vddr15 0 10
Bcs15 0 sk15 I = 0.3m * tanh(30 * (v(vddr15) / 2 + v(ytg) - v(x15.y)))
Rcs15 sk15 0 1k
X15 vddc15 vddr15 0 rwl bl sk15 fm_bitcell
Gcc16 0 vddc16 vm 0 1m
Rcc16 vddc16 0 1k
Gcr16 0 vddr16 vm 0 0.1
Rcr16 vddr16 0 10
Bcs16 0 sk16 I = 0.3m * tanh(30 * (v(vddr16) / 2 + v(ytg) - v(x16.y)))
Rcs16 sk16 0 1k
X16 vddc16 vddr16 0 rwl bl sk16 fm_bitcell
Gcc17 0 vddc17 vm 0 1m
Rcc17 vddc17 0 1k
Gcr17 0 vddr17 vm 0 0.1
Rcr17 vddr17 0 10
Bcs17 0 sk17 I = 0.3m * tanh(30 * (v(vddr17) / 2 + v(ytg) - v(x17.y)))
Rcs17 sk17 0 1k
X17 vddc17 vddr17 0 rwl bl sk17 fm_bitcell
Gcc18 0 vddc18 vm 0 1m
Rcc18 vddc18 0 1k
Gcr18 0 vddr18 vm 0 0.1
Rcr18 vddr18 0 10
Bcs18 0 sk18 I = 0.3m * tanh(30 * (v(vddr18) / 2 + v(ytg) - v(x18.y)))
Rcs18 sk18 0 1k
X18 vddc18 vddr18 0 rwl bl sk18 fm_bitcell
Gcc19 0 vddc19 vm 0 1m
Rcc19 vddc19 0 1k
Gcr19 0 vddr19 vm 0 0.1
Rcr19 vddr19 0 10
Bcs19 0 sk19 I = 0.3m * tanh(30 * (v(vddr19) / 2 + v(ytg) - v(x19.y)))
Rcs19 sk19 0 1k
X19 vddc19 vddr19 0 rwl bl sk19 fm_bitcell
Gcc20 0 vddc20 vm 0 1m
Rcc20 vddc20 0 1k
Gcr20 0 vddr20 vm 0 0.1
Rcr20 vddr20 0 10
Bcs20 0 sk20 I = 0.3m * tanh(30 * (v(vddr20) / 2 + v(ytg) - v(x20.y)))
Rcs20 sk20 0 1k
X20 vddc20 vddr20 0 rwl bl sk20 fm_bitcell
.nodeset v(x1.vx)={vdd/2} v(x1.a)={vdd-0.1} v(x1.b)=0.1 v(x1.y)={vdd/2} v(sk1)=0
.nodeset v(x2.vx)={vdd/2} v(x2.a)={vdd-0.1} v(x2.b)=0.1 v(x2.y)={vdd/2} v(sk2)=0
.nodeset v(x3.vx)={vdd/2} v(x3.a)={vdd-0.1} v(x3.b)=0.1 v(x3.y)={vdd/2} v(sk3)=0
.nodeset v(x4.vx)={vdd/2} v(x4.a)={vdd-0.1} v(x4.b)=0.1 v(x4.y)={vdd/2} v(sk4)=0
.nodeset v(x5.vx)={vdd/2} v(x5.a)={vdd-0.1} v(x5.b)=0.1 v(x5.y)={vdd/2} v(sk5)=0
.nodeset v(x6.vx)={vdd/2} v(x6.a)={vdd-0.1} v(x6.b)=0.1 v(x6.y)={vdd/2} v(sk6)=0
.nodeset v(x7.vx)={vdd/2} v(x7.a)={vdd-0.1} v(x7.b)=0.1 v(x7.y)={vdd/2} v(sk7)=0
.nodeset v(x8.vx)={vdd/2} v(x8.a)={vdd-0.1} v(x8.b)=0.1 v(x8.y)={vdd/2} v(sk8)=0
.nodeset v(x9.vx)={vdd/2} v(x9.a)={vdd-0.1} v(x9.b)=0.1 v(x9.y)={vdd/2} v(sk9)=0
.nodeset v(x10.vx)={vdd/2} v(x10.a)={vdd-0.1} v(x10.b)=0.1 v(x10.y)={vdd/2} v(sk10)=0
.nodeset v(x11.vx)={vdd/2} v(x11.a)={vdd-0.1} v(x11.b)=0.1 v(x11.y)={vdd/2} v(sk11)=0
.nodeset v(x12.vx)={vdd/2} v(x12.a)={vdd-0.1} v(x12.b)=0.1 v(x12.y)={vdd/2} v(sk12)=0
.nodeset v(x13.vx)={vdd/2} v(x13.a)={vdd-0.1} v(x13.b)=0.1 v(x13.y)={vdd/2} v(sk13)=0
.nodeset v(x14.vx)={vdd/2} v(x14.a)={vdd-0.1} v(x14.b)=0.1 v(x14.y)={vdd/2} v(sk14)=0
.nodeset v(x15.vx)={vdd/2} v(x15.a)={vdd-0.1} v(x15.b)=0.1 v(x15.y)={vdd/2} v(sk15)=0
.nodeset v(x16.vx)={vdd/2} v(x16.a)={vdd-0.1} v(x16.b)=0.1 v(x16.y)={vdd/2} v(sk16)=0
.nodeset v(x17.vx)={vdd/2} v(x17.a)={vdd-0.1} v(x17.b)=0.1 v(x17.y)={vdd/2} v(sk17)=0
.nodeset v(x18.vx)={vdd/2} v(x18.a)={vdd-0.1} v(x18.b)=0.1 v(x18.y)={vdd/2} v(sk18)=0
.nodeset v(x19.vx)={vdd/2} v(x19.a)={vdd-0.1} v(x19.b)=0.1 v(x19.y)={vdd/2} v(sk19)=0
.nodeset v(x20.vx)={vdd/2} v(x20.a)={vdd-0.1} v(x20.b)=0.1 v(x20.y)={vdd/2} v(sk20)=0
.control
set num_threads=1
* the corner
alter vytg dc = 0
op
let ska = vector(20)
let ya = vector(20)
let xa = vector(20)
let vra = vector(20)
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
let ska[8] = v(sk9)
let ya[8] = v(x9.y)
let xa[8] = v(x9.vx)
let vra[8] = v(vddr9)
let ska[9] = v(sk10)
let ya[9] = v(x10.y)
let xa[9] = v(x10.vx)
let vra[9] = v(vddr10)
let ska[10] = v(sk11)
let ya[10] = v(x11.y)
let xa[10] = v(x11.vx)
let vra[10] = v(vddr11)
let ska[11] = v(sk12)
let ya[11] = v(x12.y)
let xa[11] = v(x12.vx)
let vra[11] = v(vddr12)
let ska[12] = v(sk13)
let ya[12] = v(x13.y)
let xa[12] = v(x13.vx)
let vra[12] = v(vddr13)
let ska[13] = v(sk14)
let ya[13] = v(x14.y)
let xa[13] = v(x14.vx)
let vra[13] = v(vddr14)
let ska[14] = v(sk15)
let ya[14] = v(x15.y)
let xa[14] = v(x15.vx)
let vra[14] = v(vddr15)
let ska[15] = v(sk16)
let ya[15] = v(x16.y)
let xa[15] = v(x16.vx)
let vra[15] = v(vddr16)
let ska[16] = v(sk17)
let ya[16] = v(x17.y)
let xa[16] = v(x17.vx)
let vra[16] = v(vddr17)
let ska[17] = v(sk18)
let ya[17] = v(x18.y)
let xa[17] = v(x18.vx)
let vra[17] = v(vddr18)
let ska[18] = v(sk19)
let ya[18] = v(x19.y)
let xa[18] = v(x19.vx)
let vra[18] = v(vddr19)
let ska[19] = v(sk20)
let ya[19] = v(x20.y)
let xa[19] = v(x20.vx)
let vra[19] = v(vddr20)
alter vytg dc = 0.05
op
let skb = vector(20)
let yb = vector(20)
let xb = vector(20)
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
let skb[8] = v(sk9)
let yb[8] = v(x9.y)
let xb[8] = v(x9.vx)
let skb[9] = v(sk10)
let yb[9] = v(x10.y)
let xb[9] = v(x10.vx)
let skb[10] = v(sk11)
let yb[10] = v(x11.y)
let xb[10] = v(x11.vx)
let skb[11] = v(sk12)
let yb[11] = v(x12.y)
let xb[11] = v(x12.vx)
let skb[12] = v(sk13)
let yb[12] = v(x13.y)
let xb[12] = v(x13.vx)
let skb[13] = v(sk14)
let yb[13] = v(x14.y)
let xb[13] = v(x14.vx)
let skb[14] = v(sk15)
let yb[14] = v(x15.y)
let xb[14] = v(x15.vx)
let skb[15] = v(sk16)
let yb[15] = v(x16.y)
let xb[15] = v(x16.vx)
let skb[16] = v(sk17)
let yb[16] = v(x17.y)
let xb[16] = v(x17.vx)
let skb[17] = v(sk18)
let yb[17] = v(x18.y)
let xb[17] = v(x18.vx)
let skb[18] = v(sk19)
let yb[18] = v(x19.y)
let xb[18] = v(x19.vx)
let skb[19] = v(sk20)
let yb[19] = v(x20.y)
let xb[19] = v(x20.vx)
alter vytg dc = 0
let gy = (yb - op1.ya) / (skb - op1.ska)
let res = op1.ya - op1.vra / 2
let o = (op1.ska - res / gy) * 1000
let o_g = abs((xb - op1.xa) / (skb - op1.ska))
let rmax = vecmax(abs(res))
let omax = vecmax(abs(o))
let gymin = vecmin(gy)
let ok_o = 1
if rmax > 0.02
  let ok_o = 0
end
if omax > 250
  let ok_o = 0
end
if gymin < 10
  let ok_o = 0
end
echo info: the corner: largest offset magnitude $&omax mV, largest Y - VDDR/2 magnitude $&rmax V, smallest dY/dSK $&gymin
* R13: gmin and abstol 10x below the header's (1e-19)
option gmin = 1e-20 abstol = 1e-20
* gmin and abstol 10x lower
alter vytg dc = 0
op
let ska = vector(20)
let ya = vector(20)
let xa = vector(20)
let vra = vector(20)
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
let ska[8] = v(sk9)
let ya[8] = v(x9.y)
let xa[8] = v(x9.vx)
let vra[8] = v(vddr9)
let ska[9] = v(sk10)
let ya[9] = v(x10.y)
let xa[9] = v(x10.vx)
let vra[9] = v(vddr10)
let ska[10] = v(sk11)
let ya[10] = v(x11.y)
let xa[10] = v(x11.vx)
let vra[10] = v(vddr11)
let ska[11] = v(sk12)
let ya[11] = v(x12.y)
let xa[11] = v(x12.vx)
let vra[11] = v(vddr12)
let ska[12] = v(sk13)
let ya[12] = v(x13.y)
let xa[12] = v(x13.vx)
let vra[12] = v(vddr13)
let ska[13] = v(sk14)
let ya[13] = v(x14.y)
let xa[13] = v(x14.vx)
let vra[13] = v(vddr14)
let ska[14] = v(sk15)
let ya[14] = v(x15.y)
let xa[14] = v(x15.vx)
let vra[14] = v(vddr15)
let ska[15] = v(sk16)
let ya[15] = v(x16.y)
let xa[15] = v(x16.vx)
let vra[15] = v(vddr16)
let ska[16] = v(sk17)
let ya[16] = v(x17.y)
let xa[16] = v(x17.vx)
let vra[16] = v(vddr17)
let ska[17] = v(sk18)
let ya[17] = v(x18.y)
let xa[17] = v(x18.vx)
let vra[17] = v(vddr18)
let ska[18] = v(sk19)
let ya[18] = v(x19.y)
let xa[18] = v(x19.vx)
let vra[18] = v(vddr19)
let ska[19] = v(sk20)
let ya[19] = v(x20.y)
let xa[19] = v(x20.vx)
let vra[19] = v(vddr20)
alter vytg dc = 0.05
op
let skb = vector(20)
let yb = vector(20)
let xb = vector(20)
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
let skb[8] = v(sk9)
let yb[8] = v(x9.y)
let xb[8] = v(x9.vx)
let skb[9] = v(sk10)
let yb[9] = v(x10.y)
let xb[9] = v(x10.vx)
let skb[10] = v(sk11)
let yb[10] = v(x11.y)
let xb[10] = v(x11.vx)
let skb[11] = v(sk12)
let yb[11] = v(x12.y)
let xb[11] = v(x12.vx)
let skb[12] = v(sk13)
let yb[12] = v(x13.y)
let xb[12] = v(x13.vx)
let skb[13] = v(sk14)
let yb[13] = v(x14.y)
let xb[13] = v(x14.vx)
let skb[14] = v(sk15)
let yb[14] = v(x15.y)
let xb[14] = v(x15.vx)
let skb[15] = v(sk16)
let yb[15] = v(x16.y)
let xb[15] = v(x16.vx)
let skb[16] = v(sk17)
let yb[16] = v(x17.y)
let xb[16] = v(x17.vx)
let skb[17] = v(sk18)
let yb[17] = v(x18.y)
let xb[17] = v(x18.vx)
let skb[18] = v(sk19)
let yb[18] = v(x19.y)
let xb[18] = v(x19.vx)
let skb[19] = v(sk20)
let yb[19] = v(x20.y)
let xb[19] = v(x20.vx)
alter vytg dc = 0
let gy = (yb - op3.ya) / (skb - op3.ska)
let res = op3.ya - op3.vra / 2
let o2 = (op3.ska - res / gy) * 1000
let o2_g = abs((xb - op3.xa) / (skb - op3.ska))
let rmax = vecmax(abs(res))
let omax = vecmax(abs(o2))
let gymin = vecmin(gy)
let ok_o2 = 1
if rmax > 0.02
  let ok_o2 = 0
end
if omax > 250
  let ok_o2 = 0
end
if gymin < 10
  let ok_o2 = 0
end
echo info: gmin and abstol 10x lower: largest offset magnitude $&omax mV, largest Y - VDDR/2 magnitude $&rmax V, smallest dY/dSK $&gymin
option gmin = 1e-19 abstol = 1e-19
* sk_gain: +5 mV on every M1's threshold, on top of its own mismatch draw
let d1 = @m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x2.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x2.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x3.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x3.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x4.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x4.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x5.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x5.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x6.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x6.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x7.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x7.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x8.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x8.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x9.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x9.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x10.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x10.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x11.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x11.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x12.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x12.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x13.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x13.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x14.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x14.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x15.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x15.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x16.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x16.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x17.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x17.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x18.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x18.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x19.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x19.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
let d1 = @m.x20.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005
alter @m.x20.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1
* every M1 threshold +5 mV
alter vytg dc = 0
op
let ska = vector(20)
let ya = vector(20)
let xa = vector(20)
let vra = vector(20)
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
let ska[8] = v(sk9)
let ya[8] = v(x9.y)
let xa[8] = v(x9.vx)
let vra[8] = v(vddr9)
let ska[9] = v(sk10)
let ya[9] = v(x10.y)
let xa[9] = v(x10.vx)
let vra[9] = v(vddr10)
let ska[10] = v(sk11)
let ya[10] = v(x11.y)
let xa[10] = v(x11.vx)
let vra[10] = v(vddr11)
let ska[11] = v(sk12)
let ya[11] = v(x12.y)
let xa[11] = v(x12.vx)
let vra[11] = v(vddr12)
let ska[12] = v(sk13)
let ya[12] = v(x13.y)
let xa[12] = v(x13.vx)
let vra[12] = v(vddr13)
let ska[13] = v(sk14)
let ya[13] = v(x14.y)
let xa[13] = v(x14.vx)
let vra[13] = v(vddr14)
let ska[14] = v(sk15)
let ya[14] = v(x15.y)
let xa[14] = v(x15.vx)
let vra[14] = v(vddr15)
let ska[15] = v(sk16)
let ya[15] = v(x16.y)
let xa[15] = v(x16.vx)
let vra[15] = v(vddr16)
let ska[16] = v(sk17)
let ya[16] = v(x17.y)
let xa[16] = v(x17.vx)
let vra[16] = v(vddr17)
let ska[17] = v(sk18)
let ya[17] = v(x18.y)
let xa[17] = v(x18.vx)
let vra[17] = v(vddr18)
let ska[18] = v(sk19)
let ya[18] = v(x19.y)
let xa[18] = v(x19.vx)
let vra[18] = v(vddr19)
let ska[19] = v(sk20)
let ya[19] = v(x20.y)
let xa[19] = v(x20.vx)
let vra[19] = v(vddr20)
alter vytg dc = 0.05
op
let skb = vector(20)
let yb = vector(20)
let xb = vector(20)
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
let skb[8] = v(sk9)
let yb[8] = v(x9.y)
let xb[8] = v(x9.vx)
let skb[9] = v(sk10)
let yb[9] = v(x10.y)
let xb[9] = v(x10.vx)
let skb[10] = v(sk11)
let yb[10] = v(x11.y)
let xb[10] = v(x11.vx)
let skb[11] = v(sk12)
let yb[11] = v(x12.y)
let xb[11] = v(x12.vx)
let skb[12] = v(sk13)
let yb[12] = v(x13.y)
let xb[12] = v(x13.vx)
let skb[13] = v(sk14)
let yb[13] = v(x14.y)
let xb[13] = v(x14.vx)
let skb[14] = v(sk15)
let yb[14] = v(x15.y)
let xb[14] = v(x15.vx)
let skb[15] = v(sk16)
let yb[15] = v(x16.y)
let xb[15] = v(x16.vx)
let skb[16] = v(sk17)
let yb[16] = v(x17.y)
let xb[16] = v(x17.vx)
let skb[17] = v(sk18)
let yb[17] = v(x18.y)
let xb[17] = v(x18.vx)
let skb[18] = v(sk19)
let yb[18] = v(x19.y)
let xb[18] = v(x19.vx)
let skb[19] = v(sk20)
let yb[19] = v(x20.y)
let xb[19] = v(x20.vx)
alter vytg dc = 0
let gy = (yb - op5.ya) / (skb - op5.ska)
let res = op5.ya - op5.vra / 2
let o3 = (op5.ska - res / gy) * 1000
let o3_g = abs((xb - op5.xa) / (skb - op5.ska))
let rmax = vecmax(abs(res))
let omax = vecmax(abs(o3))
let gymin = vecmin(gy)
let ok_o3 = 1
if rmax > 0.02
  let ok_o3 = 0
end
if omax > 250
  let ok_o3 = 0
end
if gymin < 10
  let ok_o3 = 0
end
echo info: every M1 threshold +5 mV: largest offset magnitude $&omax mV, largest Y - VDDR/2 magnitude $&rmax V, smallest dY/dSK $&gymin
let o = op2.o
let o2 = op4.o2
let gvx = op2.o_g
let ok = op2.ok_o * op4.ok_o2 * ok_o3
let mu = mean(o)
let sg = sqrt(mean((o - mu) * (o - mu)))
let mu2 = mean(o2)
let sg2 = sqrt(mean((o2 - mu2) * (o2 - mu2)))
let gvmu = mean(gvx)
let gvsg = sqrt(mean((gvx - gvmu) * (gvx - gvmu)))
echo info: dVX/dSK mean $&gvmu, spread (sigma over the cells) $&gvsg
echo info: ok $&ok, mean $&mu mV, sigma $&sg mV, with gmin and abstol 10x lower: mean $&mu2 mV, sigma $&sg2 mV
if ok = 1
  if sg > 1
    let dd = abs(o3 - o)
    let ddmin = vecmin(dd)
    let ddmu = mean(o3 - o)
    let dv1 = @m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
    echo info: offset change with every M1 threshold +5 mV: mean $&ddmu mV, smallest magnitude $&ddmin mV (delvto of cell 1 M1 now $&dv1 V)
    if ddmin > 0.0001
      let g = 5 / dd
      let gmu = mean(g)
      let gsg = sqrt(mean((g - gmu) * (g - gmu)))
      let gmed = 5 / abs(ddmu)
      echo info: sk_gain per cell: mean $&gmu, spread (sigma over the cells) $&gsg
      echo sk_gain = $&gmed
    end
    let mos = mu / sg
    let gpct = 100 * (sg2 - sg) / sg
    echo offset_sigma_mv = $&sg
    echo offset_mean_mv = $&mu
    echo offset_mean_over_sigma = $&mos
    echo gmin_shift_pct = $&gpct
  else
    echo info: no mismatch (sigma $&sg mV): no figures, see benches/bitcell_point.sp
  end
end
.endc
.end
