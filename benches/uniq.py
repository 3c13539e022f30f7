#!/usr/bin/env python3
import sys

import macro_bench as mb
from fleckmap import hd_mean_pct, ones_pct


def main():
    if not mb.has_mismatch():
        mb.fail("uniq needs a mismatch sample (samples >= 2 in its rows)")
    sample = int(mb.env("SIGNOFF_SEED"))
    maps = []
    # four instances a sample: seeds 4(s-1)+1 .. 4s
    for seed in range(4 * (sample - 1) + 1, 4 * sample + 1):
        rd = mb.read_settled(f"instance_seed{seed}", seed=seed)
        bits = mb.as_map(rd.dout, f"seed {seed}")
        if bits is None:
            mb.fail(f"seed {seed}: an unresolved bit in DOUT")
        mb.print_map(f"seed {seed}", bits)
        maps.append(bits)
    for bits in maps:
        print(f"ones_pct = {ones_pct(bits):.4f}")
    print(f"hd_mean_pct = {hd_mean_pct(maps):.4f}")
    mb.print_cpu()


if __name__ == "__main__":
    main()
    sys.exit(0)
