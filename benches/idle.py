#!/usr/bin/env python3
import sys

import macro_bench as mb
from current import mean_between

RAILS_MS = 10            # core rails discharged by then
WINDOW_MS = 5            # each of two windows

SAVE = ["v(VDD)", "v(VRP)", "v(VRN)", "v(EN)", "i(VDD)", "i(VRP)", "i(VRN)", "v(STB)"]
SAVE += [f"v(SEL{r})" for r in range(mb.N)]
SAVE += [f"v(xm.vddc{r})" for r in range(mb.N)]
SAVE += [f"v(Q{c})" for c in range(mb.N)] + [f"v(xm.bl{c})" for c in range(mb.N)]


def main():
    # one read, then EN low with the controller idle; two windows once the core rails have discharged
    t_rails, t_win = RAILS_MS * 1e-3, WINDOW_MS * 1e-3
    vdd = float(mb.env("SIGNOFF_VDD"))
    t_off = mb.read_tstop()
    # gear: trap rang after EN's edge, its current samples alternating -52 and +39 nA at ff_hot; ngspice's
    # own charge tolerance, as the deck of every earlier power_down figure
    rd = mb.read_settled("power_down", save=SAVE, en_off=t_off, tstop=t_off + t_rails + 2 * t_win,
                         method="gear", chgtol=1e-14)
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
    # the rows' core rails still discharge 1.5 ms after EN falls, and the current rises as they do
    rails = [mb.value_at(cols, f"v(xm.vddc{r})", t_off + t_rails) for r in range(mb.N)]
    high = [f"VDDC{r} {v:.3f} V" for r, v in enumerate(rails) if v > 0.1 * vdd]
    if high:
        mb.fail(f"core rails not discharged {RAILS_MS} ms after EN falls: " + ", ".join(high))
    print(f"info: core rails {min(rails):.3f} to {max(rails):.3f} V {RAILS_MS} ms after EN falls")
    # each source's mean drawn current, less its 1 GOhm bleeder; magnitudes summed after the means
    def window(t0, t1):
        parts = []
        for src in ("vdd", "vrp", "vrn"):
            drawn = [-i - v / 1e9 for i, v in zip(cols[f"i({src})"], cols[f"v({src})"])]
            parts.append(mean_between(times, drawn, t0, t1))
        return parts
    p1 = window(t_off + t_rails, t_off + t_rails + t_win)
    p2 = window(t_off + t_rails + t_win, t_off + t_rails + 2 * t_win)
    w1, w2 = sum(abs(x) for x in p1), sum(abs(x) for x in p2)
    for src, a, b in zip(("VDD", "VRP", "VRN"), p1, p2):
        print(f"info: {src} {1e9 * a:.3f} nA and {1e9 * b:.3f} nA")
    print(f"info: power-down windows {1e9 * w1:.3f} nA and {1e9 * w2:.3f} nA")
    if abs(w1 - w2) > 0.05 * max(abs(w1), abs(w2)):
        mb.fail("the two power-down windows differ by more than 5%: not settled")
    print(f"iddq_na = {1e9 * w2:.4f}")
    mb.print_cpu()


if __name__ == "__main__":
    main()
    sys.exit(0)
