#!/usr/bin/env python3
"""idle: power-down current of fm_macro's analog blocks, controller excluded (fleckmap specification,
section 7: fast, 1.98 V, 70 C; R12).

From the operating point with EN high, one normal read of the 16 rows through fm_ctrl, then power-down as
the SoC does it: EN low after the read, the controller idle (SEL, RD, DEN, STB low, PRE_N low: bitlines held
at VDD; the latches hold). The current from VDD and both reference inputs (the deck's 1 GOhm bleeders
subtracted) is averaged over two windows, 0.5-1.0 ms and 1.0-1.5 ms after EN falls; they must agree within
5%. No figure is printed if they do not, if the operating point fails, or if any latch output Q or bitline
rests between 0.2 and 0.8 VDD at the end. Prints iddq_na.
"""
import sys

import macro_bench as mb
from current import mean_between

SAVE = ["v(VDD)", "v(VRP)", "v(VRN)", "v(EN)", "i(VDD)", "i(VRP)", "i(VRN)", "v(STB)"]
SAVE += [f"v(SEL{r})" for r in range(mb.N)]
SAVE += [f"v(Q{c})" for c in range(mb.N)] + [f"v(xm.bl{c})" for c in range(mb.N)]


def main():
    vdd = float(mb.env("SIGNOFF_VDD"))
    period = mb.ROW_CLKS * mb.CLK_NS * 1e-9
    t_off = mb.START_NS * 1e-9 + mb.N * period + 1e-6
    tstop = t_off + 1.5e-3
    cols = mb.run(mb.deck(mb.header(), False, tstop, "@OUT@", save=SAVE, en_off=t_off), "power_down")
    rd = mb.Read(cols, vdd)
    rd.check_timing()
    mid = []
    for node in [f"v(q{c})" for c in range(mb.N)] + [f"v(xm.bl{c})" for c in range(mb.N)]:
        v_end = cols[node][-1]
        if 0.2 * vdd < v_end < 0.8 * vdd:
            mid.append(f"{node} {v_end:.3f} V")
    if mid:
        mb.fail("latch outputs or bitlines at mid-rail in power-down: " + ", ".join(mid))
    times = cols["time"]
    total = [abs(-i - v / 1e9) + abs(-ip - vp / 1e9) + abs(-in_ - vn / 1e9) for i, v, ip, vp, in_, vn in
             zip(cols["i(vdd)"], cols["v(vdd)"], cols["i(vrp)"], cols["v(vrp)"], cols["i(vrn)"],
                 cols["v(vrn)"])]
    w1 = mean_between(times, total, t_off + 0.5e-3, t_off + 1.0e-3)
    w2 = mean_between(times, total, t_off + 1.0e-3, t_off + 1.5e-3)
    print(f"info: power-down windows {1e9 * w1:.3f} nA and {1e9 * w2:.3f} nA")
    if abs(w1 - w2) > 0.05 * max(abs(w1), abs(w2)):
        mb.fail("the two power-down windows differ by more than 5%: not settled")
    print(f"iddq_na = {1e9 * w2:.4f}")


if __name__ == "__main__":
    main()
    sys.exit(0)
