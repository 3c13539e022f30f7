#!/usr/bin/env python3
"""readtime: row read time of the whole macro (fleckmap specification, section 7; R6).

Two reads of all 16 rows at the corner with the same mismatch sample, from a settled start: one with the
production strobe (clock N_RD + 2 of the row) and one with a late strobe (clock 56). The read time of a
row runs from its SEL rising to the last of its 16 Q settling within 10% of VDD of the value that the
late strobe gives (never earlier than the strobe, which is when the latch takes the bitline). The figure
is the worst row. It also prints strobe_mismatch_bits, the bits of the production read that differ from
the late read or are unresolved; if there is any, no read_time_ns is printed: a fixed strobe must not hide
a cell that had not resolved (R6).
"""
import sys

import macro_bench as mb


def main():
    vdd = float(mb.env("SIGNOFF_VDD"))
    tstop = mb.START_NS * 1e-9 + mb.N * mb.ROW_CLKS * mb.CLK_NS * 1e-9 + 1e-6
    head = mb.header()
    runs = {}
    for late in (False, True):
        name = "late_strobe" if late else "production_strobe"
        cols = mb.run(mb.deck(head, False, tstop, "@OUT@", late=late), name)
        rd = mb.Read(cols, vdd)
        rd.check_timing(stb_at=mb.STB_LATE if late else mb.STB_PRODUCTION)
        runs[late] = (cols, rd)
    cols, prod = runs[False]
    late = runs[True][1]
    differ = sum(1 for a_row, b_row in zip(prod.q_rows, late.q_rows) for a, b in zip(a_row, b_row)
                 if a is None or b is None or a != b)
    print(f"strobe_mismatch_bits = {differ}")
    if differ:
        for k, (a, b) in enumerate(zip(prod.q_rows, late.q_rows)):
            if a != b:
                print(f"row {k}: production {a} late {b}")
        print("info: the production strobe and the late strobe give different or unresolved bits: "
              "the read time is not defined, and no read_time_ns is printed")
        return
    sel = [mb.edges(cols, f"v(sel{r})", 0.5 * vdd) for r in range(mb.N)]
    times = cols["time"]
    worst = 0.0
    for r in range(mb.N):
        if len(sel[r]) != 1:
            mb.fail(f"row {r} was selected {len(sel[r])} times, expected once")
        t0, t_end = sel[r][0], sel[r][0] + mb.ROW_CLKS * mb.CLK_NS * 1e-9
        t_stb = next(t for t in prod.stb if t > t0)
        done = t_stb
        for c in range(mb.N):
            want = late.q_rows[r][c] * vdd
            qv = cols[f"v(q{c})"]
            for t, v in zip(times, qv):
                if t0 <= t <= t_end and abs(v - want) > 0.1 * vdd:
                    done = max(done, t)
        worst = max(worst, done - t0)
        print(f"row {r}: read in {1e9 * (done - t0):.1f} ns")
    print(f"read_time_ns = {1e9 * worst:.2f}")


if __name__ == "__main__":
    main()
    sys.exit(0)
