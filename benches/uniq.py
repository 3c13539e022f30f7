#!/usr/bin/env python3
"""uniq: uniqueness of the whole macro (fleckmap specification, section 7).

Four mismatch instances for sample s (seeds 4(s-1)+1 .. 4s), one normal read each at the corner, from a
settled start. Prints ones_pct once for each instance and hd_mean_pct, the mean Hamming distance over the
six pairs. A run without a mismatch sample fails: one instance cannot show uniqueness.
"""
import os
import sys

import macro_bench as mb
from fleckmap import hd_mean_pct, ones_pct


def main():
    if not mb.has_mismatch():
        mb.fail("uniq needs a mismatch sample (samples >= 2 in its rows)")
    sample = int(mb.env("SIGNOFF_SEED"))
    vdd = float(mb.env("SIGNOFF_VDD"))
    tstop = mb.START_NS * 1e-9 + mb.N * mb.ROW_CLKS * mb.CLK_NS * 1e-9 + 1e-6
    maps = []
    for seed in range(4 * (sample - 1) + 1, 4 * sample + 1):
        cols = mb.run(mb.deck(mb.header(seed=seed), False, tstop, "@OUT@"), f"instance_seed{seed}")
        rd = mb.Read(cols, vdd)
        rd.check_timing()
        bits = mb.as_map(rd.dout, f"seed {seed}")
        if bits is None:
            mb.fail(f"seed {seed}: an unresolved bit in DOUT")
        mb.print_map(f"seed {seed}", bits)
        maps.append(bits)
    for bits in maps:
        print(f"ones_pct = {ones_pct(bits):.4f}")
    print(f"hd_mean_pct = {hd_mean_pct(maps):.4f}")


if __name__ == "__main__":
    main()
    sys.exit(0)
