#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor

import macro_bench as mb
from fleckmap import hd_mean_pct, ones_pct

# Reads side by side: the four in a row were the run's last job to end (47 minutes, CI run of 2026-12-25
# 19:09); two at a time keep the macro decks in memory below the machine's 23.5 GB (README, Simulation cost).
JOBS = 2


def main():
    if not mb.has_mismatch():
        mb.fail("uniq needs a mismatch sample (samples >= 2 in its rows)")
    sample = int(mb.env("SIGNOFF_SEED"))
    # four instances a sample: seeds 4(s-1)+1 .. 4s, two reads at a time (JOBS)
    seeds = list(range(4 * (sample - 1) + 1, 4 * sample + 1))
    with ThreadPoolExecutor(JOBS) as pool:
        reads = list(pool.map(lambda seed: mb.read_settled(f"instance_seed{seed}", seed=seed), seeds))
    maps = []
    for seed, rd in zip(seeds, reads):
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
