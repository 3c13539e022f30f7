#!/usr/bin/env python3
import sys
from pathlib import Path

import bitcell_rows as br
import macro_bench as mb

# R7: a switched row of 16 mismatch-free cells, cell k held at SK = point + LADDER[k] + skew, read four times
# in one transient: twice at skew 0 (one row every 3 us), then at +SKEW_MV and at -SKEW_MV, each after a
# wait of WAIT_FACTOR x the one-cell t_settle.
SKEW_MV = 8.0
LADDER = [(k - 7.5) * 2.0 for k in range(br.N)]
ROW_PERIOD = 60 * br.CLK


def pulses(name, node, vdd, edges):
    """A control high over each (t_on, t_off), through 1 kOhm."""
    i = vdd * 1e-3
    pts = ["0 0"]
    for t_on, t_off in edges:
        pts += [f"{t_on:.15g} 0", f"{t_on + br.EDGE:.15g} {i:.6g}", f"{t_off:.15g} {i:.6g}",
                f"{t_off + br.EDGE:.15g} 0"]
    return [f"I{name} 0 {node} PWL({' '.join(pts)})", f"R{name} {node} 0 1k"]


def deck(vdd, temp, point, settle, wait, out):
    """The row settled at skew 0; reads at T_SEL and T_SEL + ROW_PERIOD; skew +SKEW_MV, wait, read; skew
    -SKEW_MV, wait, read. Returns (text, the four reads' SEL times)."""
    t_sel = [br.T_SEL, br.T_SEL + ROW_PERIOD]
    t_plus = t_sel[1] + ROW_PERIOD
    t_sel.append(t_plus + wait)
    t_minus = t_sel[2] + ROW_PERIOD
    t_sel.append(t_minus + wait)
    t_stop = t_sel[3] + ROW_PERIOD
    off = br.T_END - br.T_SEL
    lines = [f"* R7: one row read twice, then at +{SKEW_MV:g} and -{SKEW_MV:g} mV, written by "
             "benches/bitcell_repeat.py", br.header(vdd, temp, mismatch=False).rstrip(), br.OPTIONS,
             f".include {mb.env('SIGNOFF_NETLIST')}", f"VDD vdd 0 {vdd}", "RBLEED vdd 0 1G"]
    lines += br.norton("EN", "en", f"{vdd * 1e-3:.6g}")
    lines += pulses("SEL", "sel", vdd, [(t, t + off) for t in t_sel])
    lines += pulses("RD", "rd", vdd, [(t + br.T_RD - br.T_SEL, t + off) for t in t_sel])
    lines += pulses("PRE", "pre_n", vdd, [(t + br.T_RD - br.T_SEL, t + off + br.CLK) for t in t_sel])
    lines += pulses("STB", "stb", vdd, [(t + br.T_STB - br.T_SEL, t + off) for t in t_sel])
    # the skew in series with each cell's own SK, as a current into 1 kOhm
    skew = (f"PWL(0 0 {t_plus:.15g} 0 {t_plus + br.EDGE:.15g} {SKEW_MV * 1e-6:.6g} {t_minus:.15g} "
            f"{SKEW_MV * 1e-6:.6g} {t_minus + br.EDGE:.15g} {-SKEW_MV * 1e-6:.6g})")
    lines += br.row(0, False)
    save = []
    for k in range(br.N):
        sk = (point + LADDER[k]) * 1e-6
        lines += [f"ISK0_{k} 0 sk0_{k} {sk:.15g}", f"ISKW0_{k} 0 sk0_{k} {skew}", f"RSK0_{k} sk0_{k} 0 1k"]
        lines += br.cell(0, k, [])
        save.append(f"v(q0_{k})")
    save += ["v(sk0_0)", "v(vddr0)"]
    lines += [".control", "set num_threads=1", f"optran 0 0 0 {settle[0]:.4g} {settle[1]:.4g} 0",
              "set wr_singlescale", "set wr_vecnames", "save " + " ".join(save),
              f"tran 1n {t_stop:.15g} 0 {wait / 200:.6g}", f"wrdata {out} " + " ".join(save)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_sel


def main():
    vdd, temp = float(mb.env("SIGNOFF_VDD")), float(mb.env("SIGNOFF_TEMP"))
    step, final, tau, _ = br.settle_for(vdd, temp)
    _, tset, _ = mb.cell_settle(vdd, temp, "settle_repeat")
    wait = mb.WAIT_FACTOR * tset
    points, _, _ = br.find_points(vdd, temp, [False], (step, final), "repeat_point", mismatch=False)
    point = points[0]
    print(f"info: switched point of the mismatch-free cell at {vdd} V {temp} C: {point:+.2f} mV at SK; cells at "
          f"point {', '.join(f'{x:+g}' for x in LADDER)} mV; wait {1e3 * wait:.1f} ms after each skew step "
          f"({mb.WAIT_FACTOR} x the one-cell t_settle)")
    out = Path(mb.env("SIGNOFF_DIR")) / "repeat.dat"
    text, t_sel = deck(vdd, temp, point, (step, final), wait, out)
    br.run(text, "repeat")
    cols = mb.read_wrdata(out)
    # one measure per vector: ngspice's meas find-at failed on a second instant of the same vector
    for t, want in ((t_sel[0], point + LADDER[0]), (t_sel[2], point + LADDER[0] + SKEW_MV),
                    (t_sel[3], point + LADDER[0] - SKEW_MV)):
        got = 1e3 * mb.value_at(cols, "v(sk0_0)", t)
        if abs(got - want) > 0.01:
            mb.fail(f"cell 0's SK at {1e3 * t:.4f} ms: {got:+.4f} mV, expected {want:+.4f} mV")
    reads = []
    for j in range(4):
        t_q = t_sel[j] + br.T_Q - br.T_SEL
        bits = []
        for k in range(br.N):
            q = mb.value_at(cols, f"v(q0_{k})", t_q)
            if 0.2 * vdd < q < 0.8 * vdd:
                mb.fail(f"Q of cell {k} in read {j + 1} at {q:.3f} V, between 0.2 and 0.8 VDD")
            bits.append(1 if q > vdd / 2 else 0)
        reads.append(bits)
        print(f"info: read {j + 1} (SEL at {1e3 * t_sel[j]:.4f} ms): {''.join(map(str, bits))}")
    repeat_diff = sum(a != b for a, b in zip(reads[0], reads[1]))
    inside = [abs(x) < SKEW_MV for x in LADDER]
    moved = [a != b for a, b in zip(reads[2], reads[3])]
    wrong = sum(m != i for m, i in zip(moved, inside))
    expect = [1 if x > 0 else 0 for x in LADDER]
    at_zero = sum(a != b for a, b in zip(reads[0], expect))
    print(f"info: cells inside +-{SKEW_MV:g} mV: {sum(inside)}; moved between the +{SKEW_MV:g} and "
          f"-{SKEW_MV:g} mV reads: {sum(moved)}; read 1 against bit 1 above the point: {at_zero} differ")
    print(f"repeat_diff_bits = {repeat_diff}")
    print(f"skew_wrong_cells = {wrong}")
    print(f"zero_wrong_cells = {at_zero}")
    print(f"cpu_s = {br.cpu_total():.1f}")


if __name__ == "__main__":
    main()
    sys.exit(0)
