#!/usr/bin/env python3
"""Writes the fm_bitcell benches benches/bitcell_mc.sp, bitcell_drift.sp and bitcell_point.sp.

Usage: gen_decks.py [N_MC] [N_DRIFT]   (defaults 200 and 64)

Method (all three decks, see SERVO_NOTE): each cell's decision offset is read from one DC operating point, not
from a slow SK ramp. Each cell has its own SK node, driven by a servo (SK = 0.3 V x tanh(10 x (VDDR/2 - V(Y)))),
so the point is the one where the cell's inverter output sits at VDDR/2, and V(SK) there is its offset.
Known limit (build/bitcell/failures.md, note 10): the point of many cells fails at 0 C; the decks then print
no figure.
"""
import sys

N_MC = int(sys.argv[1]) if len(sys.argv) > 1 else 200
N_DR = int(sys.argv[2]) if len(sys.argv) > 2 else 64
ROOT = str(__import__("pathlib").Path(__file__).resolve().parent.parent)

SUPPLY_NOTE = """* Supplies: one master voltage Vm (it drives only controlling inputs and is altered for the extremes) sets each
* cell's own VDDC (G into 1 kOhm: the divider's picoamps drop nanovolts) and VDDR (G into 10 Ohm: 2.7 uA of
* crowbar at mid-rail drops 27 uV, the same in every cell and at every extreme to 10%). Norton sources as in
* benches/bitcell_wake.sp. VSS and RWL are ground; each cell's own BL is held at the supply (precharged): the access device is
* off. Cells share no node but ground and the controlling Vm (shared BL or RWL nodes made the
* operating point of 3 or more cells fail at ss_cold)."""

SERVO_NOTE = """* Method: one DC operating point finds every cell's decision offset at once. Each cell has its own SK, driven by
* a servo (a B source into 1 kOhm): SK = 0.3 V x tanh(10 x (VDDR/2 - V(Y))), so at the operating point the
* cell's inverter output sits near VDDR/2, its decision point, and V(SK) is the cell's offset at SK (the DAC's
* units). The loop gain is 3 V/V x dY/dSK (dY/dSK about +500 to +700: the divider's dVX/dSK of about -10
* times the inverter's gain), so V(SK) reads the offset low by 1/(1 + loop gain), under 0.1%, the same in
* every run (it cancels in drift and in R13's check). A cell whose offset passes 200 mV or whose output sits
* over 100 mV from VDDR/2 voids the figures. The divider is monostable (build/bitcell/failures.md, note 1),
* so the point is unique; .nodeset starts each cell near it. Slow SK ramps (the first cut: about 50 min a
* run) and DC sweeps of SK (false convergence after a failed operating point) are not used; R13's rerun with
* gmin and abstol 10x lower checks the point."""


def cells(n, prefix="c"):
    out = []
    for k in range(1, n + 1):
        out.append(
            f"G{prefix}c{k} 0 vddc{k} vm 0 1m\nR{prefix}c{k} vddc{k} 0 1k\n"
            f"G{prefix}r{k} 0 vddr{k} vm 0 0.1\nR{prefix}r{k} vddr{k} 0 10\n"
            f"B{prefix}s{k} 0 sk{k} I = 0.3m * tanh(10 * (v(vddr{k}) / 2 - v(x{k}.y)))\n"
            f"R{prefix}s{k} sk{k} 0 1k\n"

            f"G{prefix}b{k} 0 bl{k} vm 0 1m\nR{prefix}b{k} bl{k} 0 1k\n"
            f"X{k} vddc{k} vddr{k} 0 0 bl{k} sk{k} fm_bitcell")
    ns = []
    for k in range(1, n + 1):
        ns.append(f".nodeset v(x{k}.vx)={{vdd/2}} v(x{k}.a)={{vdd/2}} v(x{k}.b)=1m v(x{k}.y)={{vdd/2}} v(sk{k})=0")
    return "\n".join(out) + "\n" + "\n".join(ns)


COMMON = """.csparam vsup = {vdd}
Vm vm 0 {vdd}
"""


OPS = [0]   # ngspice names each operating point's plot op1, op2, ...: later lines reach a result as opN.name


def offsets(n, name, note, temp=None):
    """Control lines: one operating point (at TEMP if given, else the corner's own); per cell the servo's SK
    (NAME, mV), and ok_NAME (0 if a cell is out of the servo's range or its output strays from VDDR/2). All in
    the point's plot, whose name is returned with the text."""
    OPS[0] += 1
    p = f"op{OPS[0]}"
    L = [f"* {note}"] + ([f"option temp = {temp}"] if temp is not None else []) + \
        ["op", f"let {name} = vector({n})", f"let yres = vector({n})"]
    for k in range(1, n + 1):
        L.append(f"let {name}[{k-1}] = v(sk{k}) * 1000\nlet yres[{k-1}] = v(x{k}.y) - v(vddr{k}) / 2")
    L += [f"let omax = vecmax(abs({name}))",
          "let rmax = vecmax(abs(yres))",
          f"let ok_{name} = 1",
          "if omax > 200",
          f"  let ok_{name} = 0",
          "end",
          "if rmax > 0.1",
          f"  let ok_{name} = 0",
          "end",
          f"echo info: {note}: largest offset magnitude $&omax mV, largest output distance from VDDR/2 $&rmax V"]
    return "\n".join(L), p


def stats(v, mu, sg):
    return f"let {mu} = mean({v})\nlet {sg} = sqrt(mean(({v} - {mu}) * ({v} - {mu})))"


EXTREMES = [("1.62", "0"), ("1.62", "70"), ("1.98", "0"), ("1.98", "70")]


def mc():
    n = N_MC
    OPS[0] = 0
    t1, p1 = offsets(n, "o", "the corner")
    t2, p2 = offsets(n, "o2", "gmin and abstol 10x lower")
    alt = []
    for k in range(1, n + 1):
        alt.append(f"let d1 = @m.x{k}.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.005\n"
                   f"alter @m.x{k}.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d1")
    t3, p3 = offsets(n, "o3", "every M1 threshold +5 mV")
    return f"""* fm_bitcell Monte Carlo bench: {n} cells, each its own instance (its own mismatch draw, every device its own),
* at the corner's own process, vdd and temperature. Run with mismatch samples (signoff --samples).
{SERVO_NOTE}
* Figures: offset_sigma_mv, offset_mean_mv, offset_mean_over_sigma (of the {n} offsets at SK); sk_gain (5 mV / the
* mean change of the offsets when every M1's threshold moves by +5 mV, an ideal offset between the M1/M2 gate
* ties: mV at the ties per mV at SK; the per-cell mean and spread as an info line); gmin_shift_pct (R13: the
* offset sigma again with gmin and abstol both 10x below the header's, % change). Without mismatch (all cells
* alike, sigma under 1 mV) it prints only info lines: benches/bitcell_point.sp measures that cell.
{SUPPLY_NOTE}
{COMMON}{cells(n)}
.control
set num_threads=1
{t1}
* R13: gmin and abstol 10x below the header's (1e-19)
option gmin = 1e-20 abstol = 1e-20
{t2}
option gmin = 1e-19 abstol = 1e-19
* sk_gain: +5 mV on every M1's threshold, on top of its own mismatch draw
{chr(10).join(alt)}
{t3}
let o = {p1}.o
let o2 = {p2}.o2
let ok = {p1}.ok_o * {p2}.ok_o2 * ok_o3
{stats("o", "mu", "sg")}
{stats("o2", "mu2", "sg2")}
echo info: ok $&ok, mean $&mu mV, sigma $&sg mV, with gmin and abstol 10x lower: mean $&mu2 mV, sigma $&sg2 mV
if ok = 1
  if sg > 1
    let dd = abs(o3 - o)
    let ddmin = vecmin(dd)
    let ddmu = mean(o3 - o)
    let dv1 = @m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
    echo info: offset change with every M1 threshold +5 mV: mean $&ddmu mV, smallest magnitude $&ddmin mV (delvto of cell 1 M1 now $&dv1 V)
    if abs(ddmu) > 0.001
      let g = 5 / (dd + 1e-6)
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
"""


def drift():
    n = N_DR
    OPS[0] = 0
    te, pe = offsets(n, "e", "enrollment, 1.8 V 27 C", 27)
    runs = ["alter vm dc = 1.8\n" + te]
    plots = []
    for j, (v, t) in enumerate(EXTREMES):
        tx, px = offsets(n, f"ex{j}", f"extreme {v} V {t} C", t)
        plots.append(px)
        runs.append(f"alter vm dc = {v}\n{tx}\nlet d = ex{j} - {pe}.e\n" + stats("d", "dmu", "dsg"))
    return f"""* fm_bitcell drift bench: {n} cells, each its own instance (its own mismatch draw), at the corner's process.
* Each cell's offset at SK at enrollment (1.8 V, 27 C) and at the four extremes 1.62/1.98 V x 0/70 C (leakage at
* 70 C included). Run with mismatch samples (signoff --samples).
{SERVO_NOTE}
* Figures: drift_sigma3_mv, 3 sigma of the per-cell change (extreme minus enrollment) at the worst extreme;
* drift_mean_mv, the mean change at the extreme where its magnitude is largest, signed. The common term (the
* mean) is also the mismatch-free point's shift (benches/bitcell_point.sp); budget 3 sigma <= 3 mV at SK.
{SUPPLY_NOTE}
{COMMON}{cells(n)}
.control
set num_threads=1
{chr(10).join(runs)}
let dmus = vector(4)
let dsgs = vector(4)
{chr(10).join(f"let dmus[{j}] = {px}.dmu{chr(10)}let dsgs[{j}] = {px}.dsg" for j, px in enumerate(plots))}
let ok = {pe}.ok_e * {" * ".join(f"{px}.ok_ex{j}" for j, px in enumerate(plots))}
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
let e = {pe}.e
{stats("e", "emu", "esg")}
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
"""


def point():
    OPS[0] = 0
    te, pe = offsets(1, "e", "enrollment, 1.8 V 27 C", 27)
    runs = ["alter vm dc = 1.8\n" + te]
    plots = []
    for j, (v, t) in enumerate(EXTREMES):
        tx, px = offsets(1, f"ex{j}", f"extreme {v} V {t} C", t)
        plots.append(px)
        runs.append(f"alter vm dc = {v}\n{tx}\nlet sh = mean(ex{j}) - mean({pe}.e)")
    return f"""* fm_bitcell decision-point bench: one cell, no mismatch (run without samples), at the corner's process.
* The mismatch-free decision point at SK at enrollment (1.8 V, 27 C) and at the four extremes 1.62/1.98 V x
* 0/70 C (R3; leakage at 70 C included).
{SERVO_NOTE}
* Figures: point_mv (enrollment); point_shift_mv, the worst magnitude of (point at an extreme - point at
* enrollment), architecture budget 2 mV at SK.
{SUPPLY_NOTE}
{COMMON}{cells(1)}
.control
set num_threads=1
{chr(10).join(runs)}
let shs = vector(4)
{chr(10).join(f"let shs[{j}] = {px}.sh" for j, px in enumerate(plots))}
let ok = {pe}.ok_e * {" * ".join(f"{px}.ok_ex{j}" for j, px in enumerate(plots))}
let ps = vecmax(abs(shs))
let pm = mean({pe}.e)
echo info: point at enrollment $&pm mV, shifts at 1.62/0, 1.62/70, 1.98/0, 1.98/70: $&shs mV, ok $&ok
if ok = 1
  echo point_mv = $&pm
  echo point_shift_mv = $&ps
end
.endc
.end
"""


for name, text in [("bitcell_mc", mc()), ("bitcell_drift", drift()), ("bitcell_point", point())]:
    lines = text.split("\n", 1)
    text = lines[0] + "\n* Generated by benches/gen_bitcell_decks.py: edit the generator, not this file.\n" + lines[1]
    open(f"{ROOT}/benches/{name}.sp", "w").write(text)
