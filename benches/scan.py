#!/usr/bin/env python3
import sys

import macro_bench as mb
from flips import enroll_scan


def main():
    enroll, mask, valid, stray = enroll_scan()
    print(f"sk_stray_mv = {stray:.4f}")
    print(f"valid_bits_min = {min(valid)}")
    if stray > mb.SK_TOL_MV:
        mb.fail(f"SK strayed {stray:.4f} mV from its tap during the scan (limit {mb.SK_TOL_MV} mV)")
    if enroll is None or mask is None:
        mb.fail("an unresolved bit in DOUT or MASK")
    print(f"weak_pct = {100.0 * sum(map(sum, mask)) / (mb.N * mb.N):.4f}")
    mb.print_cpu()


if __name__ == "__main__":
    main()
    sys.exit(0)
