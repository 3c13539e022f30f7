#!/usr/bin/env python3
import sys
from pathlib import Path

import bitcell_rows as br
import macro_bench as mb


EDGE_MV = 5.0
STEP_MV = 5.0
BAND = 0.01
WAKE_TAUS = 14
STEP_TAUS = 4
T_EN = 1e-6
# the rest of each row: cells at typical offsets (sigma about 22 mV at SK), so the header loads a real row
SPREAD_MV = [-40, -30, -20, -15, -10, -7, -3, 3, 7, 10, 15, 20, 30]
CROW_STEP_MV = 0.2
CROW_MOVES = 3
MP = "@m.xc0_{}.xmp.msky130_fd_pr__pfet_01v8_lvt[id]"
MN = "@m.xc0_{}.xmn.msky130_fd_pr__nfet_01v8[id]"


def cond():
    return float(mb.env("SIGNOFF_VDD")), float(mb.env("SIGNOFF_TEMP"))


def row_cells(p):
    """SK (mV) of a row's 16 cells: the mask-edge pair, the settle cell, the spread."""
    return [p + EDGE_MV, p - EDGE_MV, p] + [p + s for s in SPREAD_MV]


def read_times(t_sel):
    clk = br.CLK
    return dict(sel=t_sel, rd=t_sel + 4 * clk, stb=t_sel + 6 * clk, end=t_sel + 7 * clk,
                q=t_sel + 7 * clk + 50e-9, stop=t_sel + 7 * clk + 100e-9)


def pulse(name, node, vdd, t_on, t_off):
    """bitcell_rows.pulse with times to 12 digits: a read after seconds of settling needs them."""
    i = vdd * 1e-3
    return [f"I{name} 0 {node} PWL(0 0 {t_on:.12g} 0 {t_on + br.EDGE:.12g} {i:.6g} {t_off:.12g} {i:.6g} "
            f"{t_off + br.EDGE:.12g} 0)", f"R{name} {node} 0 1k"]


def wake_deck(vdd, temp, sks, settle, t_step, t_sel, tmax, out):
    tr = read_times(t_sel)
    en_i = vdd * 1e-3
    lines = [f"* fm_bitcell wake and settle at {vdd} V {temp} C, written by benches/bitcell_wake.py",
             br.header(vdd, temp, mismatch=False).rstrip(), br.OPTIONS, f".include {mb.env('SIGNOFF_NETLIST')}",
             f"VDD vdd 0 {vdd}", "RBLEED vdd 0 1G",
             # EN of row 0: low through the settle (the powered-down row), high from T_EN
             f"IEN0 0 en0 PWL(0 0 {T_EN:.12g} 0 {T_EN + br.EDGE:.12g} {en_i:.12g})", "REN0 en0 0 1k"]
    lines += br.norton("EN1", "en1", f"{en_i:.12g}")
    lines += pulse("SEL", "sel", vdd, tr["sel"], tr["end"])
    lines += pulse("RD", "rd", vdd, tr["rd"], tr["end"])
    lines += pulse("PRE", "pre_n", vdd, tr["rd"], tr["end"])
    lines += pulse("STB", "stb", vdd, tr["stb"], tr["end"])
    save, meas = ["v(vddc0)", "v(en0)"], []
    for r in (0, 1):
        lines += [f"XH{r} vdd 0 en{r} sel rd vddc{r} vddr{r} rwl{r} vddrb{r} fm_header",
                  f"CVDDC{r} vddc{r} 0 30f", f"CVDDR{r} vddr{r} 0 30f", f"CVDDRB{r} vddrb{r} 0 30f",
                  f"CRWL{r} rwl{r} 0 20f"]
        for k, sk in enumerate(sks):
            i0 = f"{sk * 1e-6:.9g}"
            if r == 1 and k == 2:
                i1 = f"{(sk + STEP_MV) * 1e-6:.9g}"
                src = [f"ISK1_2 0 sk1_2 PWL(0 {i0} {t_step:.12g} {i0} {t_step + 1e-6:.12g} {i1})",
                       "RSK1_2 sk1_2 0 1k"]
            else:
                src = br.norton(f"SK{r}_{k}", f"sk{r}_{k}", i0)
            lines += br.cell(r, k, src)
            meas += [f"meas tran q{r}_{k} find v(q{r}_{k}) at={tr['q']:.12g}",
                     f"meas tran vx{r}_{k} find v(xc{r}_{k}.vx) at={t_sel - 10e-9:.12g}"]
            save.append(f"v(q{r}_{k})")
            save.append(f"v(xc{r}_{k}.vx)")
    vecs = [v for v in save if not v.startswith("v(q")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"optran 0 0 0 {settle[0]:.4g} {settle[1]:.4g} 0",
              "save " + " ".join(save), f"tran 1n {tr['stop']:.12g} 0 {tmax:.4g}"]
    lines += meas + [f"meas tran vddc0_en find v(vddc0) at={T_EN:.12g}",
                     f"meas tran vx0_en find v(xc0_0.vx) at={T_EN:.12g}",
                     f"wrdata {out} " + " ".join(vecs), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crowbar_deck(vdd, temp, sks, settle):
    """A static row (EN and SEL high, RD low, BL held high); prints each cell's VX, Y and the drain currents
    of MP and MN (0 V ammeters in VDDR stalled optran at sf)."""
    lines = [f"* fm_bitcell crowbar at {vdd} V {temp} C, written by benches/bitcell_wake.py",
             br.header(vdd, temp, mismatch=False).rstrip(), br.OPTIONS, f".include {mb.env('SIGNOFF_NETLIST')}",
             f"VDD vdd 0 {vdd}", "RBLEED vdd 0 1G"]
    lines += br.norton("EN", "en", f"{vdd * 1e-3:.6g}") + br.norton("SELS", "sels", f"{vdd * 1e-3:.6g}")
    lines += br.norton("RD", "rd", "0") + br.norton("BLH", "blh", f"{vdd * 1e-3:.6g}")
    lines += br.row(0, True)
    for k, sk in enumerate(sks):
        lines += br.norton(f"SK{k}", f"sk{k}", f"{sk * 1e-6:.9g}")
        lines.append(f"XC0_{k} vddc0 vddr0 0 rwl0 blh sk{k} vddrb0 fm_bitcell")
    lines += [".control", "set num_threads=1", f"optran 0 0 0 {settle[0]:.4g} {settle[1]:.4g} 0", "op"]
    for k in range(len(sks)):
        lines.append(f"print v(xc0_{k}.vx) v(xc0_{k}.y) {MP.format(k)} {MN.format(k)}")
    lines += ["print v(vddr0)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crowbar(vdd, temp, p_static, settle):
    """Supply current of the output inverter at its trip (Y = VDDR/2): MP's drain current, which MN's must
    equal (MA is off), interpolated between the two cells of a 0.2 mV ladder at SK around the static point
    whose outputs straddle VDDR/2; the ladder moves by its span while none do."""
    center = p_static
    for move in range(CROW_MOVES + 1):
        sks = br.ladder(center, CROW_STEP_MV)
        name = f"crowbar_{move + 1}"
        fig = br.figures(br.run(crowbar_deck(vdd, temp, sks, settle), name), r"v\([\w.]+\)|@[\w.]+\[id\]")
        vddr = fig.get("v(vddr0)")
        if vddr is None:
            br.fail(f"{name}: no VDDR")
        rows = []
        for k in range(br.N):
            got = [fig.get(f"v(xc0_{k}.vx)"), fig.get(f"v(xc0_{k}.y)"), fig.get(MP.format(k)),
                   fig.get(MN.format(k))]
            if None in got:
                br.fail(f"{name}: no VX, Y or inverter current of cell {k}")
            if abs(abs(got[2]) - abs(got[3])) > 1e-3 * abs(got[2]) + 1e-12:
                br.fail(f"{name}: MP and MN of cell {k} carry {got[2]:.4g} and {got[3]:.4g} A")
            rows.append([got[0], got[1], abs(got[2])])
        half = vddr / 2
        for k in range(br.N - 1):
            (x0, y0, i0), (x1, y1, i1) = rows[k], rows[k + 1]
            if (y0 - half) * (y1 - half) <= 0 and y0 != y1:
                f = (half - y0) / (y1 - y0)
                peak = max(r[2] for r in rows)
                return dict(i=i0 + f * (i1 - i0), vx=x0 + f * (x1 - x0), sk=sks[k] + f * (sks[k + 1] - sks[k]),
                            vddr=vddr, peak=peak)
        center += br.N * CROW_STEP_MV * (1 if rows[0][1] < half else -1)
    br.fail(f"Y of the crowbar ladder never crossed VDDR/2 within {CROW_MOVES + 1} ladders")


def crossing(t, v, lo, hi, t_from, t_to):
    """First time after which v stays inside [lo, hi] up to t_to (interpolated), or None if v is outside at
    t_to."""
    last = None
    for i in range(len(t)):
        if t[i] < t_from:
            continue
        if t[i] > t_to:
            break
        if not lo <= v[i] <= hi:
            last = i
    if last is None:
        return t_from
    if last + 1 >= len(t) or t[last + 1] > t_to:
        return None
    a, b = v[last], v[last + 1]
    edge = lo if a < lo else hi
    f = (edge - a) / (b - a) if b != a else 1.0
    return t[last] + f * (t[last + 1] - t[last])


def main():
    vdd, temp = cond()
    step, final, tau, gain = br.settle_for(vdd, temp)
    points, done, info = br.find_points(vdd, temp, [True, False], (step, final), "point", mismatch=False)
    for line in info:
        print(f"info: {line}")
    p_static, p = points[0], points[1]
    fig, r, sks = done[1]
    ladder_bits = br.bits_of(fig, r, br.N, vdd, "point ladder")
    if ladder_bits[0] != 0 or ladder_bits[-1] != 1:
        br.fail(f"the settled switched ladder does not give 0 below and 1 above its point: {ladder_bits}")
    print(f"info: {vdd} V {temp} C: switched point {p:+.2f} mV, static point {p_static:+.2f} mV at SK (kick "
          f"{p - p_static:+.2f} mV); settled ladder: bit 1 above the point; one-cell tau {1e3 * tau:.1f} ms, "
          f"gain {gain:.1f}")

    sks = row_cells(p)
    span = WAKE_TAUS * tau
    t_sel = T_EN + span
    out = Path(mb.env("SIGNOFF_DIR")) / "wake.dat"
    if out.exists():
        out.unlink()
    t_step = STEP_TAUS * tau
    text = wake_deck(vdd, temp, sks, (step, final), t_step, t_sel, span / 2000, out)
    log = br.run(text, "wake")
    res = br.figures(log)
    cols = mb.read_wrdata(out)
    t = cols["time"]
    for name in ("vddc0_en", "vx0_en"):
        if name not in res:
            br.fail(f"wake: no measure {name}")
    print(f"info: wake row powered down: VDDC {1e3 * res['vddc0_en']:.1f} mV, VX of the P+5 cell "
          f"{1e3 * res['vx0_en']:.1f} mV at EN's rise")

    # wake: final VX from row 1 (settled, same SK), which must hold still over the second half of the run
    t_end = t_sel - 10e-9
    drift, start = 0.0, 0.0
    for k in range(br.N):
        if k == 2:
            continue
        vk = cols[f"v(xc1_{k}.vx)"]
        ref = res.get(f"vx1_{k}")
        if ref is None:
            br.fail(f"wake: no settled VX of cell 1,{k}")
        late = [abs(vk[i] - ref) for i in range(len(t)) if t_sel / 2 <= t[i] <= t_end]
        drift = max(drift, max(late) / (BAND * abs(ref)))
        start = max(start, abs(vk[0] - ref))
    print(f"info: settled row: VX within {100 * drift:.2f}% of the 1% band over the second half of the run; "
          f"optran's end state at most {1e3 * start:.3f} mV from it")
    if drift > 0.1:
        br.fail("the settled row's VX moved more than a tenth of the 1% band late in the run: not a settled "
                "reference")
    # Each wake cell against two final values: row 1's settled VX and its own VX at the read. At ss_cold a
    # transient's VX comes to rest up to 6 mV (0.25 mV at SK) from the settled value and stays there, and
    # the settled value itself moves 2 mV between KLU and Sparse or gear and trap (gmin and abstol at 1e-21
    # or reltol 1e-4 change nothing): the later of the two times counts. A rest beyond 2% of VX from the
    # settled value is a cell not woken.
    wakes, not_in, finals, notes = {}, [], {}, {}
    for k in range(br.N):
        fv = res.get(f"vx1_{k}")
        if k == 2:
            # row 1's twin of this cell has stepped: its VX before the step is the final value
            fv = mb.value_at(cols, "v(xc1_2.vx)", t_step - 1e-9)
        own = res.get(f"vx0_{k}")
        if fv is None or own is None:
            br.fail(f"wake: no settled VX of cell 1,{k} or no VX of cell 0,{k} at the read")
        finals[k] = fv
        vk = cols[f"v(xc0_{k}.vx)"]
        band = BAND * abs(fv)
        rest = max(abs(vk[i] - own) for i in range(len(t)) if 0.75 * t_sel <= t[i] <= t_end)
        if rest > 0.1 * band:
            if k in (0, 1):
                br.fail(f"wake cell 0,{k} still moves {1e3 * rest:.3f} mV in the last quarter of the run")
            not_in.append(k)
            notes[k] = f"still moves {1e3 * rest:.3f} mV in the last quarter of the run"
            continue
        t_ref = crossing(t, vk, fv - band, fv + band, T_EN, t_end)
        t_own = crossing(t, vk, own - band, own + band, T_EN, t_end)
        gap = own - fv
        notes[k] = (f"rests {1e3 * gap:+.3f} mV from the settled VX ({1e3 * gap / abs(gain):+.3f} mV at SK); "
                    f"to 1% of the settled VX " + (f"{1e3 * (t_ref - T_EN):.1f} ms" if t_ref else "never")
                    + f", of its own rest {1e3 * (t_own - T_EN):.1f} ms")
        if abs(gap) > 2 * band:
            not_in.append(k)
        else:
            wakes[k] = max(t_ref or t_own, t_own) - T_EN
    bits0 = []
    for k in range(br.N):
        q = res.get(f"q0_{k}")
        if q is None:
            br.fail(f"wake read: no Q for cell 0,{k}")
        # an unresolved bit after the wake is a wrong bit, not a failed bench
        bits0.append(1 if q > 0.8 * vdd else 0 if q < 0.2 * vdd else "x")
    bits1 = br.bits_of(res, 1, br.N, vdd, "settled read")
    if bits1[0] != 1 or bits1[1] != 0:
        br.fail(f"the settled row's mask-edge cells read {bits1[0]} at P+5 and {bits1[1]} at P-5 mV, against "
                "the ladder's polarity (1 above the point)")
    wake_ok = int(bits0[0] == bits1[0] and bits0[1] == bits1[1])
    for k in range(br.N):
        tw = f"{1e3 * wakes[k]:.1f} ms" if k in wakes else f"not within 1% by {1e3 * span:.0f} ms"
        print(f"info: wake cell SK {sks[k] - p:+.0f} mV from the point: {tw}; settled VX {finals[k]:.4f} V, "
              f"{notes[k]}; bits after wake {bits0[k]}, settled {bits1[k]}")
    edge = [0, 1]
    if any(k in not_in for k in edge):
        print(f"info: a mask-edge cell rests more than 2% of VX from its settled value {1e3 * span:.0f} ms "
              "after EN: t_wake_ms is a lower bound")
        t_wake = span
    else:
        t_wake = max(wakes[k] for k in edge)
    print(f"info: slowest of the whole row: "
          + (f"{1e3 * max(wakes.values()):.1f} ms" if not not_in else f"{len(not_in)} cells not woken"))

    # settle: row 1's cell at P steps +5 mV at t_step; its final VX is its own at the read
    v = cols["v(xc1_2.vx)"]
    v0 = mb.value_at(cols, "v(xc1_2.vx)", t_step - 1e-9)
    vf = res["vx1_2"]
    d = vf - v0
    pre = abs(v0 - mb.value_at(cols, "v(xc1_2.vx)", t_step / 2))
    if pre > 0.1 * BAND * abs(d):
        br.fail(f"the settle cell moved {1e3 * pre:.3f} mV in the {1e3 * t_step / 2:.0f} ms before its step")
    ts = crossing(t, v, vf - BAND * abs(d), vf + BAND * abs(d), t_step, t_end)
    print(f"info: settle: VX {v0:.4f} V before the step, {vf:.4f} V at the read; the settled P+5 cell "
          f"{res['vx1_0']:.4f} V (difference {1e3 * (vf - res['vx1_0']):+.3f} mV, band {1e3 * BAND * abs(d):.2f} mV)")
    if abs(vf - res["vx1_0"]) > 0.25 * BAND * abs(d):
        print("info: settle: the stepped cell rests more than a quarter of the 1% band from the settled P+5 "
              "cell: t_settle_ms is within the simulator's resolution at femtoamps here")
    if ts is None:
        br.fail(f"the settle cell's VX was not within 1% of its step at the read ({1e3 * span:.0f} ms)")
    t_settle = ts - t_step

    cb = crowbar(vdd, temp, p_static, (step, final))
    print(f"info: crowbar: Y = VDDR/2 ({cb['vddr']:.3f} V) at VX {cb['vx']:.4f} V, SK {cb['sk']:+.2f} mV; "
          f"{1e6 * cb['i']:.3f} uA there, {1e6 * cb['peak']:.3f} uA the most of the ladder")
    print("info: ngspice CPU by deck: " + ", ".join(f"{k} {v:.1f} s" for k, v in {**mb.CPU, **br.CPU}.items()))
    print(f"t_wake_ms = {1e3 * t_wake:.2f}")
    print(f"wake_ok = {wake_ok}")
    print(f"t_settle_ms = {1e3 * t_settle:.2f}")
    print(f"crowbar_ua = {1e6 * cb['i']:.3f}")
    print(f"cpu_s = {br.cpu_total():.1f}")


if __name__ == "__main__":
    main()
    sys.exit(0)
