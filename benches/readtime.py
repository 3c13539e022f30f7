#!/usr/bin/env python3
import sys

import macro_bench as mb
from flips import enroll_scan


def main():
    # E3: this sample's own enrollment at the process's 1.8 V, 27 C gives the mask
    enroll, mask, valid, stray = enroll_scan()
    if mask is None:
        mb.fail("the enrollment scan left an unresolved bit in MASK")
    vdd = float(mb.env("SIGNOFF_VDD"))
    prod = mb.read_settled("production_strobe")
    late = mb.read_settled("late_strobe", late=True)
    unmasked, masked = 0, 0
    for r, (a_row, b_row) in enumerate(zip(prod.q_rows, late.q_rows)):
        for c, (a, b) in enumerate(zip(a_row, b_row)):
            if a is None or b is None or a != b:
                if mask[r][c]:
                    masked += 1
                else:
                    unmasked += 1
                    print(f"row {r} column {c}: production {a} late {b}, unmasked")
    print(f"strobe_mismatch_bits = {unmasked}")
    print(f"strobe_masked_bits = {masked}")
    if unmasked:
        print("info: an unmasked bit differs between the production and the late strobe: the read time is "
              "not defined, and no read_time_ns is printed")
        mb.print_cpu()
        return
    cols = prod.cols
    sel = [mb.edges(cols, f"v(sel{r})", 0.5 * vdd) for r in range(mb.N)]
    times = cols["time"]
    worst = 0.0
    # SEL rising to the last unmasked Q within 10% of VDD of the late strobe's value, never before the strobe
    for r in range(mb.N):
        if len(sel[r]) != 1:
            mb.fail(f"row {r} was selected {len(sel[r])} times, expected once")
        t0, t_end = sel[r][0], sel[r][0] + mb.ROW_CLKS * mb.CLK_NS * 1e-9
        done = next(t for t in prod.stb if t > t0)
        for c in range(mb.N):
            if mask[r][c]:
                continue
            want = late.q_rows[r][c] * vdd
            for t, v in zip(times, cols[f"v(q{c})"]):
                if t0 <= t <= t_end and abs(v - want) > 0.1 * vdd:
                    done = max(done, t)
        worst = max(worst, done - t0)
        print(f"row {r}: read in {1e9 * (done - t0):.1f} ns")
    print(f"read_time_ns = {1e9 * worst:.2f}")
    mb.print_cpu()


if __name__ == "__main__":
    main()
    sys.exit(0)
