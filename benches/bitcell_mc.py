#!/usr/bin/env python3
import math
import os
import statistics
import sys

import bitcell_rows as br
import macro_bench as mb

# 13 rows (208 cells) in CI; make bitcell-mc-1000 sets 65 (1040 cells; rows seed 100 x sample + row)
ROWS = int(os.environ.get("BITCELL_MC_ROWS", "13"))
# the variants on the first rows only: 13 rows of each took 17 minutes at ss 1.62 V 0 C
GMIN_ROWS = 6
DELTA_ROWS = 6
DELTA_MV = 5.0
DEVICES = br.DIVIDER
# the cell's divider devices (xschem/fm_bitcell.sizes.json) for the threshold Monte Carlo
SIZES = {"pfet_01v8_lvt": (0.42, 0.35), "nfet_01v8_lvt": (0.42, 0.25)}
VT_DEVICES = 200
# constant-current threshold: |ID| = 100 nA x W/L at |VDS| = 0.1 V, body at source
ICC = 100e-9
CHECK_ROWS = 1
CHECK_TAUS = 30


def delvto_lines(draws):
    """+DELTA_MV on one divider device of each cell of a row deck, M1, M2, M3, M4 in turn, from the row's base
    draws (an alter through a control variable keeps only 6 digits)."""
    lines = []
    for k in range(br.N):
        dev, model = DEVICES[k % 4]
        lines.append(f"alter {br.delvto(f'0_{k}', dev, model)} = {draws[(k, dev)] + DELTA_MV * 1e-3:.10g}")
    return lines


def vt_deck(vdd, temp):
    lines = ["* threshold Monte Carlo of the divider devices, written by benches/bitcell_mc.py",
             mb.header(vdd=vdd, temp=temp).rstrip(), br.OPTIONS]
    lines += br.norton("G", "g", "0") + ["VDN dn 0 0.1", "VDP dp 0 -0.1", "EGP gp 0 g 0 -1"]
    meas = []
    for kind, (w, l) in SIZES.items():
        pol, gate, drain = ("n", "g", "dn") if kind.startswith("n") else ("p", "gp", "dp")
        icc = ICC * w / l
        for i in range(VT_DEVICES):
            lines += [f"V{pol}{i} {drain} {pol}d{i} 0",
                      f"X{pol}{i} {pol}d{i} {gate} 0 0 sky130_fd_pr__{kind} L={l} W={w} nf=1 ad={w * 0.29:.4g} "
                      f"as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g} nrd={0.29 / w:.4g} "
                      f"nrs={0.29 / w:.4g} sa=0 sb=0 sd=0 mult=1 m=1"]
            # the drain current flows out of the nfet's drain source and into the pfet's
            level = icc if pol == "n" else -icc
            meas.append(f"meas dc vt{pol}{i} when i(v{pol}{i})={level:.6g}")
    lines += [".control", "set num_threads=1", "dc IG 0 1.2m 1u"] + meas + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vt_sigmas(out):
    fig = br.figures(out, r"vt[np]\d+")
    sig = {}
    for pol, kind in (("n", "nfet_01v8_lvt"), ("p", "pfet_01v8_lvt")):
        vts = [fig.get(f"vt{pol}{i}") for i in range(VT_DEVICES)]
        if None in vts:
            br.fail(f"threshold Monte Carlo: {vts.count(None)} {kind} thresholds not measured")
        # the sweep is IG's current into 1 kOhm: 1 mA is 1 V
        sig[kind] = (1e6 * statistics.mean(vts), 1e6 * statistics.pstdev(vts))
    return sig


def same_draws(base, other, rows, what, altered=False):
    """The variant's decks drew the base's mismatch (less the +DELTA_MV alters)."""
    for r in rows:
        for (k, d), v in other[r].items():
            want = base[r][(k, d)]
            if altered and DEVICES[k % 4][0] == d:
                want += DELTA_MV * 1e-3
            if abs(v - want) > 1e-9:
                br.fail(f"{what}: row {r} cell {k} {d.upper()} delvto {v:.6g}, base {base[r][(k, d)]:.6g}: "
                        "not the base's mismatch")


def main():
    vdd, temp = float(mb.env("SIGNOFF_VDD")), float(mb.env("SIGNOFF_TEMP"))
    if not mb.has_mismatch():
        br.fail("bitcell_mc needs a mismatch sample (signoff --samples)")
    if not 1 <= ROWS <= 99:
        br.fail(f"BITCELL_MC_ROWS {ROWS}: 1 to 99 rows (a row's seed is 100 x the sample's seed + the row)")
    step, final, tau, _ = br.settle_for(vdd, temp)
    settle = (step, final)
    level = br.flip_level(vdd, temp, settle, "mc_level")
    print(f"info: mismatch-free cell at {vdd} V {temp} C: static decision point {level['point']:+.2f} mV at SK "
          f"(0.1 mV ladder), VX there {level['vx']:.5f} V, dVX/dSK {level['gain']:.1f}; the offsets are the SK "
          "at which each cell's VX reaches that VX")
    n = ROWS * br.N
    rows = range(ROWS)
    base, _, draws, passes = br.solve_rows(vdd, temp, ROWS, settle, level, "mc_base")
    print(f"info: base offsets: {passes} passes of one deck a row, rows seeded {br.row_seed(0)} to "
          f"{br.row_seed(ROWS - 1)}, settles of {final:.4g} s ({br.SETTLE_TAUS} one-cell tau of "
          f"{tau * 1e3:.1f} ms)")
    firsts = {draws[r][(0, "m1")] for r in rows}
    if len(firsts) != ROWS:
        br.fail("two rows drew the same mismatch (cell 0's M1 delvto)")
    mu, sg = statistics.mean(base), statistics.pstdev(base)
    print("info: offsets_mv " + " ".join(f"{x:.3f}" for x in base))
    if sg < 1:
        br.fail(f"offset sigma {sg:.3f} mV: no mismatch acted")

    # settle check: CHECK_ROWS rows at their offsets with a settle of CHECK_TAUS one-cell tau
    long_final = CHECK_TAUS * tau
    moved = []
    for r in range(CHECK_ROWS):
        tag = f"mc_check_r{r}"
        out = br.run(br.row_deck(f"{tag}: row {r} at its offsets, settle {long_final:.4g} s", vdd, temp, r,
                                 base[r * br.N:(r + 1) * br.N], (long_final / 100, long_final)), tag)
        vx, _, _ = br.static_state(out, 1, tag)
        moved += [1e3 * (v - level["vx"]) / level["gain"] for v in vx]
    rms = math.sqrt(statistics.mean(x * x for x in moved))
    print(f"info: settle check: {CHECK_ROWS * br.N} cells at their offsets settled {CHECK_TAUS} one-cell tau "
          f"instead of {br.SETTLE_TAUS}: their offsets would move {rms:.4f} mV rms, "
          f"{max(abs(x) for x in moved):.4f} mV at most (the solver's last Newton step is below {br.SK_TOL} mV)")

    # R13: gmin and abstol 10x below the header's 1e-19
    g_rows = min(GMIN_ROWS, ROWS)
    gmin, _, gdraws, gpasses = br.solve_rows(vdd, temp, g_rows, settle, level, "mc_gmin", init=base,
                                             before_of=lambda r: ["option gmin=1e-20 abstol=1e-20"])
    same_draws(draws, gdraws, range(g_rows), "mc_gmin")
    gn = g_rows * br.N
    sg_b, sg_g = statistics.pstdev(base[:gn]), statistics.pstdev(gmin)
    gpct = 100 * (sg_g - sg_b) / sg_b
    d_gmin = [a - b for a, b in zip(gmin, base)]
    print(f"info: gmin and abstol 1e-20 on {g_rows} rows ({gn} cells, {gpasses} passes): sigma {sg_g:.4f} mV "
          f"against {sg_b:.4f} mV ({gpct:+.4f} %), mean change {statistics.mean(d_gmin):+.4f} mV, largest change "
          f"of a cell {max(abs(x) for x in d_gmin):.4f} mV")
    if g_rows < ROWS:
        print(f"info: the gmin variant ran on {g_rows} of the {ROWS} rows, against the same rows' base offsets")

    # D7: sensitivities to each divider device's threshold, and their thresholds' sigma
    d_rows = min(DELTA_ROWS, ROWS)
    dlt, _, ddraws, dpasses = br.solve_rows(vdd, temp, d_rows, settle, level, "mc_delvto", init=base,
                                            before_of=lambda r: delvto_lines(draws[r]))
    same_draws(draws, ddraws, range(d_rows), "mc_delvto", altered=True)
    sig = vt_sigmas(br.run(vt_deck(vdd, temp), "mc_vt"))
    sens = {}
    for j, (dev, kind) in enumerate(DEVICES):
        s = [(dlt[i] - base[i]) / DELTA_MV for i in range(d_rows * br.N) if i % br.N % 4 == j]
        sens[dev] = (statistics.mean(s), statistics.pstdev(s), len(s))
        print(f"info: {dev.upper()} ({kind} {SIZES[kind][0]}/{SIZES[kind][1]}): offset change per mV of "
              f"delvto {sens[dev][0]:+.5f} mV/mV (spread {sens[dev][1]:.5f} over {sens[dev][2]} cells), "
              f"threshold sigma {sig[kind][1]:.2f} mV (mean {sig[kind][0]:.1f} mV)")
    share = {}
    for pair, devs in (("m12", ("m1", "m2")), ("m34", ("m3", "m4"))):
        var = sum((sens[d][0] * sig[DEVICES[int(d[1]) - 1][1]][1]) ** 2 for d in devs)
        share[pair] = 100 * var / (sg * sg)
    print(f"info: variance shares: each device's contribution is (its mean offset change per mV of delvto, "
          f"from +{DELTA_MV:g} mV on that device in every fourth cell of the first {d_rows} rows, {dpasses} "
          f"passes) x (its constant-current "
          f"threshold sigma, {VT_DEVICES} devices alone at this corner, |ID| = {ICC * 1e9:g} nA x W/L at |VDS| "
          f"0.1 V), squared, over the offset variance; the rest ({100 - share['m12'] - share['m34']:.1f} %) is "
          "the terms left out (the offset is taken at VX: the inverter's and MA's mismatch are not in it)")
    own, own_mean = {}, 0.0
    for pair, devs in (("m12", ("m1", "m2")), ("m34", ("m3", "m4"))):
        terms = [sum(sens[d][0] * 1e3 * draws[r][(k, d)] for d in devs) for r in rows for k in range(br.N)]
        own[pair] = 100 * statistics.pvariance(terms) / (sg * sg)
        own_mean += statistics.mean(terms)
    print(f"info: the same shares from this sample's own delvto draws of each cell's M1-M4: "
          f"M1/M2 {own['m12']:.4g} %, M3/M4 {own['m34']:.4g} % (the device Monte Carlo's sigma and the "
          f"{n}-cell sigma each carry about {100 / math.sqrt(2 * VT_DEVICES):.0f} and "
          f"{100 / math.sqrt(2 * n):.0f} % of sampling error); those draws alone give a mean offset of "
          f"{own_mean:+.3f} mV")
    m1, m1_spread, m1_n = sens["m1"]
    m1_se = m1_spread / math.sqrt(m1_n)
    if abs(m1) < 3 * m1_se:
        print(f"info: M1's offset change per mV ({m1:+.5f}) is within 3 standard errors ({m1_se:.5f}) of "
              "zero: no sk_gain")
    else:
        lo, hi = 1 / (abs(m1) + m1_se), 1 / max(abs(m1) - m1_se, 1e-12)
        print(f"info: sk_gain from every fourth cell's M1: {1 / abs(m1):.0f} (one standard error: {lo:.0f} "
              f"to {hi:.0f}); SK to an ideal offset between the M1/M2 gate ties, mV at the ties per mV at SK")
        print(f"sk_gain = {1 / abs(m1):.1f}")
    se = sg / math.sqrt(n)
    print(f"info: {n} cells at {vdd} V {temp} C: mean {mu:+.3f} mV (standard error {se:.3f} mV, "
          f"{se / sg:.3f} sigma), sigma {sg:.3f} mV")
    print("info: ngspice CPU by step: " + ", ".join(
        f"{step_name} {sum(v for k, v in {**br.CPU, **mb.CPU}.items() if k.startswith(step_name)):.1f} s"
        for step_name in ("tau", "mc_level", "mc_base", "mc_check", "mc_gmin", "mc_delvto", "mc_vt")))
    print(f"cpu_s = {br.cpu_total():.1f}")
    print(f"offset_sigma_mv = {sg:.4f}")
    print(f"offset_mean_mv = {mu:.4f}")
    print(f"offset_mean_over_sigma = {mu / sg:.5f}")
    print(f"gmin_shift_pct = {abs(gpct):.4f}")
    print(f"var_share_m12_pct = {share['m12']:.5g}")
    print(f"var_share_m34_pct = {share['m34']:.4g}")


if __name__ == "__main__":
    main()
    sys.exit(0)
