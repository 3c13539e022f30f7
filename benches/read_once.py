#!/usr/bin/env python3
import sys

import macro_bench as mb
from fleckmap import ones_pct


def main():
    rd = mb.read_settled("read")
    print(f"valid_bits = {rd.valid_bits(rd.q_rows)}")
    bits = mb.as_map(rd.dout, "DOUT")
    if bits is None:
        mb.fail("an unresolved bit in DOUT")
    mb.print_map(f"{mb.env('SIGNOFF_CORNER')}, mismatch seed {mb.env('SIGNOFF_SEED')}", bits)
    print(f"ones_pct = {ones_pct(bits):.4f}")
    mb.print_cpu()


if __name__ == "__main__":
    main()
    sys.exit(0)
