#!/usr/bin/env python3
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import bitcell_mc
import bitcell_point
import bitcell_rows as br
import flips
import macro_bench as mb

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "fm_array_model.sv", ROOT / "tb" / "fm_model_sweep_tb.sv"]
ARRAYS = 64
SEED0 = 1001
MARGINS = range(1, 9)
SCAN_MV = 5
# bit 1 above the decision point (bitcell_rows.point_of)
ONE_BELOW = 0
DEVICES = ("m1", "m2", "m3", "m4")


def solve(a, b):
    """x with a x = b (Gaussian elimination, partial pivoting)."""
    n = len(b)
    m = [list(row) + [v] for row, v in zip(a, b)]
    for i in range(n):
        p = max(range(i, n), key=lambda k: abs(m[k][i]))
        if abs(m[p][i]) < 1e-12:
            mb.fail("the offset law's normal equations are singular")
        m[i], m[p] = m[p], m[i]
        for k in range(i + 1, n):
            f = m[k][i] / m[i][i]
            m[k] = [x - f * y for x, y in zip(m[k], m[i])]
    x = [0.0] * n
    for i in reversed(range(n)):
        x[i] = (m[i][n] - sum(m[i][k] * x[k] for k in range(i + 1, n))) / m[i][i]
    return x


def offset_law(offsets, draws):
    """Least squares of the Monte Carlo's offsets (mV at SK) on each cell's M1-M4 delvto draws (mV):
    (c0, [c1, c2, c3, c4], residual sigma)."""
    rows = [[1.0] + [1e3 * draws[i // br.N][(i % br.N, d)] for d in DEVICES] for i in range(len(offsets))]
    a = [[sum(r[j] * r[k] for r in rows) for k in range(5)] for j in range(5)]
    b = [sum(r[j] * y for r, y in zip(rows, offsets)) for j in range(5)]
    c = solve(a, b)
    res = [y - sum(cj * x for cj, x in zip(c, r)) for r, y in zip(rows, offsets)]
    return c[0], c[1:], statistics.pstdev(res)


def fit():
    """The model's parameters from this corner's block simulations at enrollment: the Monte Carlo's offsets
    and the law that gives them from each cell's threshold draws, the mismatch-free point (static and
    switched) and its coefficients over the four extremes."""
    vdd, temp = br.ENROLL
    step, final, tau, _ = br.settle_for(vdd, temp)
    settle = (step, final)
    level = br.flip_level(vdd, temp, settle, "mc_level")
    offsets, _, draws, passes = br.solve_rows(vdd, temp, bitcell_mc.ROWS, settle, level, "mc_base")
    mu, sg = statistics.mean(offsets), statistics.pstdev(offsets)
    if sg < 1:
        mb.fail(f"offset sigma {sg:.3f} mV: no mismatch acted")
    print(f"info: Monte Carlo: {len(offsets)} cells ({passes} passes), mean {mu:+.3f} mV, sigma {sg:.3f} mV "
          f"at SK; static point of the mismatch-free cell {level['point']:+.2f} mV")
    c0, law, rms = offset_law(offsets, draws)
    print(f"info: offset law over the Monte Carlo's cells: {c0:+.3f} mV "
          + " ".join(f"{k:+.4f} x {d.upper()}" for k, d in zip(law, DEVICES))
          + f" (mV of delvto), residual {rms:.3f} mV rms against the offsets' {sg:.3f}")
    conds = [br.ENROLL] + br.EXTREMES
    res = br.each(lambda c: bitcell_point.condition(c, mismatch=False), conds)
    enroll = res[0]
    kick = enroll["switched"] - enroll["static"]
    # least squares over the four extremes: shift = tc (T - 27) + vc (V - 1.8)
    xs = [(c["temp"] - temp, c["vdd"] - vdd, c["switched"] - enroll["switched"]) for c in res[1:]]
    stt = sum(t * t for t, _, _ in xs)
    svv = sum(v * v for _, v, _ in xs)
    stv = sum(t * v for t, v, _ in xs)
    sts = sum(t * s for t, _, s in xs)
    svs = sum(v * s for _, v, s in xs)
    det = stt * svv - stv * stv
    tc = (sts * svv - svs * stv) / det
    vc = (svs * stt - sts * stv) / det
    worst = max(abs(s - tc * t - vc * v) for t, v, s in xs)
    print(f"info: switched points at 1.62/0, 1.62/70, 1.98/0, 1.98/70 against enrollment: "
          + ", ".join(f"{s:+.2f}" for _, _, s in xs) + f" mV; fit {tc:+.4f} mV/C, {vc:+.3f} mV/V, worst "
          f"residual {worst:.2f} mV")
    # a noiseless transient's VX tolerance, referred to SK: kT/C of VX (about 0.04 mV) is not modelled
    noise = 2e-3 * level["vx"] / level["gain"] * 1e3
    _, tset, _ = mb.cell_settle(vdd, temp, "settle_model")
    return {
        "mean_mv": mu - level["point"], "sigma_mv": sg, "point_mv": level["point"], "tc_mv_per_c": tc,
        "vc_mv_per_v": vc, "kick_mv": kick, "noise_mv": noise, "step_mv": 1.0, "one_below": ONE_BELOW,
        "t_settle_ns": tset * 1e9, "vdd": vdd, "temp": temp, "law_c0_mv": c0,
        **{f"law_{d}": k for d, k in zip(DEVICES, law)}}


def run_model(params, folder, draws=None):
    """The fine DAC sweep of ARRAYS model arrays, or of the one array whose cells' delvto draws are given
    ({(row, column): {device: mV}}): {margin: mean weak %}, mean ones %."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            mb.fail(f"{tool} is missing: the model cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    pfile = folder / "model_params.txt"
    pfile.write_text("# fitted by benches/model.py from this run's block simulations\n"
                     + "".join(f"{k} {v:.6g}\n" for k, v in params.items()))
    vvp = folder / "sweep.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)], capture_output=True,
                           text=True)
    if build.returncode:
        mb.fail(f"the model does not build: {build.stderr.strip()}")
    args = [f"+arrays={ARRAYS}", f"+seed0={SEED0}"]
    name = "sweep"
    if draws is not None:
        dfile = folder / "draws.txt"
        lines = ["# row column and M1-M4 delvto in mV: the kit's draws of the transistor scan's deck"]
        lines += [f"{r} {c} " + " ".join(f"{draws[(r, c)][d]:.6g}" for d in DEVICES) for r, c in sorted(draws)]
        dfile.write_text("\n".join(lines) + "\n")
        args, name = [f"+draws={dfile}"], "seed_array"
    try:
        res = subprocess.run(["vvp", "-n", str(vvp), f"+params={pfile}", *args], capture_output=True, text=True,
                             timeout=1800)
    except subprocess.TimeoutExpired:
        mb.fail("the model's sweep ran out of time")
    (folder / f"{name}.log").write_text(res.stdout + res.stderr)
    if res.returncode:
        mb.fail(f"the model's sweep failed: {res.stderr.strip()[-400:]}")
    weak = {}
    for m in MARGINS:
        hit = re.search(rf"^weak_pct_m{m} = ([-+0-9.eE]+)$", res.stdout, re.M)
        if not hit:
            mb.fail(f"the model's sweep printed no weak_pct_m{m}")
        weak[m] = float(hit.group(1))
    hit = re.search(r"^ones_pct = ([-+0-9.eE]+)$", res.stdout, re.M)
    if not hit:
        mb.fail("the model's sweep printed no ones_pct")
    return weak, float(hit.group(1))


def main():
    # --fit-only: the parameters and the model's sweep, without the transistor scan (the model_fit bench)
    fit_only = sys.argv[1:] == ["--fit-only"]
    if sys.argv[1:] not in ([], ["--fit-only"]):
        mb.fail(f"unknown arguments {sys.argv[1:]}")
    if not mb.has_mismatch():
        mb.fail("the model bench needs a mismatch sample (signoff --samples)")
    params = fit()
    for k, v in params.items():
        print(f"info: model parameter {k} {v:.6g}")
    weak, ones = run_model(params, Path(mb.env("SIGNOFF_DIR")) / "model_run")  # its own run folder
    print(f"info: model, {ARRAYS} arrays (seeds {SEED0} to {SEED0 + ARRAYS - 1}): weak % at margins "
          + ", ".join(f"+-{m} mV {weak[m]:.2f}" for m in MARGINS) + f"; ones {ones:.2f} %")
    for m in MARGINS:
        print(f"sweep_weak_pct_m{m} = {weak[m]:.4f}")
    print(f"ones_pct = {ones:.4f}")
    if fit_only:
        print(f"cpu_s = {br.cpu_total():.1f}")
        return
    enroll, mask, _, _ = flips.enroll_scan()
    if mask is None or enroll is None:
        mb.fail("an unresolved bit in the transistor scan's DOUT or MASK: no weak fraction")
    tr = 100.0 * sum(map(sum, mask)) / (mb.N * mb.N)
    # the model's array of the same seed: the scan deck's own threshold draws through the offset law
    draws = mb.cell_draws(flips.scan_setup()[0](1.0), "draws_enroll")
    own, own_ones = run_model(params, Path(mb.env("SIGNOFF_DIR")) / "model_run", draws)
    ones_tr = 100.0 * sum(map(sum, enroll)) / (mb.N * mb.N)
    print(f"info: weak fraction at +-{SCAN_MV} mV: the model's array of this sample's seed {own[SCAN_MV]:.2f} % "
          f"(ones {own_ones:.2f} %), transistor scan {tr:.2f} % (ones {ones_tr:.2f} %), 1.8 V 27 C; the mean "
          f"of the model's {ARRAYS} drawn arrays {weak[SCAN_MV]:.2f} %")
    print(f"model_weak_pct = {own[SCAN_MV]:.4f}")
    print(f"scan_weak_pct = {tr:.4f}")
    print(f"weak_error_pp = {abs(own[SCAN_MV] - tr):.4f}")
    print(f"cpu_s = {br.cpu_total():.1f}")


if __name__ == "__main__":
    main()
    sys.exit(0)
