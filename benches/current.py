#!/usr/bin/env python3
"""current: mean supply current of fm_macro during continuous reads (fleckmap specification, section 7:
typical, DAC off, controller excluded).

One normal read of the 16 rows through fm_ctrl in Icarus, one row every 3 us at 20 MHz, from the operating
point with EN high (settled dividers). The mean runs over the 16 rows, 48 us from the first SEL, and takes
VDD and both reference inputs (zero with DEN low); the 1 GOhm bleeders of the deck are subtracted.
Prints ivdd_mean_ua.
"""
import sys

import macro_bench as mb

SAVE = ["v(VDD)", "v(VRP)", "v(VRN)", "v(DEN)", "i(VDD)", "i(VRP)", "i(VRN)", "v(STB)"]
SAVE += [f"v(SEL{r})" for r in range(mb.N)]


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
    tstop = mb.START_NS * 1e-9 + mb.N * period + 1e-6
    cols = mb.run(mb.deck(mb.header(), False, tstop, "@OUT@", save=SAVE), "continuous_reads")
    rd = mb.Read(cols, vdd)
    rd.check_timing()
    t0 = mb.edges(cols, "v(sel0)", 0.5 * vdd)[0]
    t1 = t0 + mb.N * period
    if t1 > cols["time"][-1]:
        mb.fail("the run ends before the 16th row's period")
    if max(cols["v(den)"]) > 0.1 * vdd:
        mb.fail("DEN rose during a normal read: the DAC is not off")
    supply = [-i - v / 1e9 for i, v in zip(cols["i(vdd)"], cols["v(vdd)"])]
    refs = [abs(-ip - vp / 1e9) + abs(-in_ - vn / 1e9) for ip, vp, in_, vn in
            zip(cols["i(vrp)"], cols["v(vrp)"], cols["i(vrn)"], cols["v(vrn)"])]
    total = [a + b for a, b in zip(supply, refs)]
    mean = mean_between(cols["time"], total, t0, t1)
    print(f"info: from VDD {1e6 * mean_between(cols['time'], supply, t0, t1):.3f} uA, from the references "
          f"{1e9 * mean_between(cols['time'], refs, t0, t1):.3f} nA, over {1e6 * (t1 - t0):.1f} us")
    print(f"ivdd_mean_ua = {1e6 * mean:.4f}")


if __name__ == "__main__":
    main()
    sys.exit(0)
