#!/usr/bin/env python3
"""wakeread: a read that starts from the powered-down macro (issue case: wake-up; architecture, budgets:
t_wake at ss_cold, aim 100 ms).

Two reads of the 16 rows with the same mismatch sample at the corner: one from the settled operating point
with EN high (as every reading bench starts), and one that starts with EN low, raises EN at 1 us and lets
the controller start only T_WAKE later, as a SoC that waits t_wake would. Prints both maps and
wake_read_flips, the bits of the second read that differ from the first (or are unresolved). A SoC that
waits T_WAKE reads right only if this is 0.
"""
import sys

import macro_bench as mb

T_WAKE = 100e-3          # the architecture's aim for t_wake at ss_cold


def read(en_on, name):
    vdd = float(mb.env("SIGNOFF_VDD"))
    span = mb.START_NS * 1e-9 + mb.N * mb.ROW_CLKS * mb.CLK_NS * 1e-9 + 1e-6
    tstop = span + (0 if en_on is None else 1e-6 + en_on)
    cols = mb.run(mb.deck(mb.header(), False, tstop, "@OUT@", en_on=en_on), name)
    rd = mb.Read(cols, vdd)
    rd.check_timing()
    return rd.dout


def main():
    settled = mb.as_map(read(None, "settled_read"), "settled read")
    if settled is None:
        mb.fail("the read from the settled operating point has an unresolved bit")
    mb.print_map("from the settled operating point", settled)
    woken = read(T_WAKE, "wake_read")
    wrong = 0
    for r in range(mb.N):
        for c in range(mb.N):
            wrong += woken[r][c] is None or woken[r][c] != settled[r][c]
    print(f"map {1e3 * T_WAKE:g} ms after EN rises (x: unresolved):")
    for row in woken:
        print("".join("x" if b is None else str(b) for b in row))
    print(f"wake_read_flips = {wrong}")


if __name__ == "__main__":
    main()
    sys.exit(0)
