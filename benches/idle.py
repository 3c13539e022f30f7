#!/usr/bin/env python3
import sys

import macro_bench as mb
from current import mean_between

SAVE = ["v(VDD)", "v(VRP)", "v(VRN)", "v(EN)", "i(VDD)", "i(VRP)", "i(VRN)", "v(STB)"]
SAVE += [f"v(SEL{r})" for r in range(mb.N)]
SAVE += [f"v(Q{c})" for c in range(mb.N)] + [f"v(xm.bl{c})" for c in range(mb.N)]


def main():
    # one read, then EN low with the controller idle; two windows 0.5-1.0 and 1.0-1.5 ms after EN falls
    vdd = float(mb.env("SIGNOFF_VDD"))
    t_off = mb.read_tstop()
    # reltol 1e-3, not the reads' 2e-3: with 2e-3 the quiescent nodes wandered enough to read 3.6 and 4.6 uA
    rd = mb.read_settled("power_down", save=SAVE, en_off=t_off, tstop=t_off + 1.5e-3, reltol=1e-3)
    cols = rd.cols
    t_off += rd.t0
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
    mb.print_cpu()


if __name__ == "__main__":
    main()
    sys.exit(0)
