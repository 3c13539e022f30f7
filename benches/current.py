#!/usr/bin/env python3
import sys

import macro_bench as mb

# The read is a plain read of this sample's seed at ngspice's own charge tolerance, not uniq's deck: the mean
# supply current is a small difference of large charges, and chgtol 1e-13 gave 2.92 against 1.81 uA on the
# same read (docs/failures.md, "CI past its 120 minutes again").


def mean_between(times, vals, t0, t1):
    """Trapezoidal mean of a waveform between t0 and t1 (both inside the run)."""
    area = 0.0
    for i in range(1, len(times)):
        a, b = max(times[i - 1], t0), min(times[i], t1)
        if b <= a:
            continue
        va = mb.value_at_index(times, vals, i, a)
        vb = mb.value_at_index(times, vals, i, b)
        area += 0.5 * (va + vb) * (b - a)
    return area / (t1 - t0)


def main():
    vdd = float(mb.env("SIGNOFF_VDD"))
    period = mb.ROW_CLKS * mb.CLK_NS * 1e-9
    rd = mb.read_settled("continuous_reads", chgtol=1e-14)
    cols = rd.cols
    t0 = mb.edges(cols, "v(sel0)", 0.5 * vdd)[0]
    t1 = t0 + mb.N * period
    if t1 > cols["time"][-1]:
        mb.fail("the run ends before the 16th row's period")
    if max(cols["v(den)"]) > 0.1 * vdd:
        mb.fail("DEN rose during a normal read: the DAC is not off")
    # the 1 GOhm bleeders of the deck are subtracted
    supply = [-i - v / 1e9 for i, v in zip(cols["i(vdd)"], cols["v(vdd)"])]
    # VRP and VRN are ideal sources at +-VREF, each with its 1 GOhm bleeder
    refs = [abs(-ip - mb.VREF / 1e9) + abs(-in_ + mb.VREF / 1e9) for ip, in_ in zip(cols["i(vrp)"], cols["i(vrn)"])]
    total = [a + b for a, b in zip(supply, refs)]
    mean = mean_between(cols["time"], total, t0, t1)
    print(f"info: from VDD {1e6 * mean_between(cols['time'], supply, t0, t1):.3f} uA, from the references "
          f"{1e9 * mean_between(cols['time'], refs, t0, t1):.3f} nA, over {1e6 * (t1 - t0):.1f} us")
    print(f"ivdd_mean_ua = {1e6 * mean:.4f}")
    mb.print_cpu()


if __name__ == "__main__":
    main()
    sys.exit(0)
