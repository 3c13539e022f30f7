#!/usr/bin/env python3
import statistics
import sys

import bitcell_rows as br
import macro_bench as mb

ROWS = 4
SETTLE_TAUS = 12


def condition(vdd, temp, init=None):
    name = br.cond_name(vdd, temp)
    _, _, tau, gain = br.settle_for(vdd, temp)
    final = SETTLE_TAUS * tau
    step = final / 100
    level = br.flip_level(vdd, temp, (step, final), f"drift_level_{name}")
    offs, _, draws, passes = br.solve_rows(vdd, temp, ROWS, (step, final), level, f"drift_{name}", init=init)
    return dict(vdd=vdd, temp=temp, offs=offs, draws=draws, passes=passes, point=level["point"], tau=tau)


def main():
    if not mb.has_mismatch():
        br.fail("bitcell_drift needs a mismatch sample (signoff --samples)")
    enroll = condition(*br.ENROLL)
    res = [condition(vdd, temp, init=enroll["offs"]) for vdd, temp in br.EXTREMES]
    firsts = {enroll["draws"][r][(0, "m1")] for r in range(ROWS)}
    if len(firsts) != ROWS:
        br.fail("two rows drew the same mismatch (cell 0's M1 delvto)")
    for c in res:
        if c["draws"] != enroll["draws"]:
            br.fail(f"{c['vdd']} V {c['temp']} C: the rows did not draw enrollment's mismatch")
    e = enroll["offs"]
    print(f"info: enrollment {br.ENROLL[0]} V {br.ENROLL[1]} C: {len(e)} cells, offset mean "
          f"{statistics.mean(e):+.3f} mV, sigma {statistics.pstdev(e):.3f} mV; mismatch-free point "
          f"{enroll['point']:+.2f} mV; {enroll['passes']} passes, one-cell tau {1e3 * enroll['tau']:.1f} ms")
    sig3, means = [], []
    for c in res:
        d = [a - b for a, b in zip(c["offs"], e)]
        mu, sd = statistics.mean(d), statistics.pstdev(d)
        worst = max(abs(x - mu) for x in d)
        sig3.append(3 * sd)
        means.append(mu)
        print(f"info: {c['vdd']} V {c['temp']} C: offset change mean {mu:+.3f} mV, sigma {sd:.3f} mV "
              f"(3 sigma {3 * sd:.3f} mV), worst cell {worst:.3f} mV from the mean; offset sigma "
              f"{statistics.pstdev(c['offs']):.3f} mV; mismatch-free point {c['point']:+.2f} mV "
              f"({c['point'] - enroll['point']:+.2f} from enrollment, 0.1 mV ladders); {c['passes']} passes, "
              f"one-cell tau {1e3 * c['tau']:.1f} ms")
    print("info: each offset carries the settle's scatter (VX within about 0.1 mV at tt, 2 mV at ss 1.62 V 0 C, "
          "from deck to deck: 0.004 and 0.1 mV at SK), which the 3 sigma figures include")
    print(f"info: ngspice CPU {br.cpu_total():.1f} s for this run")
    print(f"cpu_s = {br.cpu_total():.1f}")
    print(f"drift_sigma3_mv = {max(sig3):.4f}")
    print(f"drift_mean_mv = {max(means, key=abs):.4f}")


if __name__ == "__main__":
    main()
    sys.exit(0)
