#!/usr/bin/env python3
"""One normal read of the 16 rows (make typical, make array-mc): at the corner, from a settled start,
through fm_ctrl. Prints the 16x16 map (DOUT), valid_bits and ones_pct; fails on an unresolved bit."""
import sys

import macro_bench as mb
from fleckmap import ones_pct


def main():
    vdd = float(mb.env("SIGNOFF_VDD"))
    tstop = mb.START_NS * 1e-9 + mb.N * mb.ROW_CLKS * mb.CLK_NS * 1e-9 + 1e-6
    cols = mb.run(mb.deck(mb.header(), False, tstop, "@OUT@"), "read")
    rd = mb.Read(cols, vdd)
    rd.check_timing()
    print(f"valid_bits = {rd.valid_bits(rd.q_rows)}")
    bits = mb.as_map(rd.dout, "DOUT")
    if bits is None:
        mb.fail("an unresolved bit in DOUT")
    mb.print_map(f"{mb.env('SIGNOFF_CORNER')}, mismatch seed {mb.env('SIGNOFF_SEED')}", bits)
    print(f"ones_pct = {ones_pct(bits):.4f}")


if __name__ == "__main__":
    main()
    sys.exit(0)
