#!/usr/bin/env python3
"""flips: reproduction of the whole macro against enrollment (fleckmap specification, sections 1 and 7).

At the corner's process: a settled start at 1.8 V, 27 C, the margin scan through fm_ctrl (three passes at
-5, 0, +5 mV: enrollment is the 0 mV pass, the mask is the controller's MASK), then one read from a
settled start at each of 1.62/1.98 V x 0/70 C. Prints:
  flip_pct        unmasked bits that differ from enrollment, worst extreme, over the unmasked bits
  flips_unmasked  their count
  weak_pct        masked bits of all 256
  valid_bits_min  the fewest bits latched at a logic level in any read of the run (all three scan passes
                  and the four reads; Q sampled where the controller samples it)
  sk_stray_mv     worst distance of SK from its tap at every SEL and STB of the scan (must be <= 0.1 mV:
                  the bench fails otherwise, R8)
"""
import sys

import macro_bench as mb
from fleckmap import flips

ENROLL = (1.8, 27)
EXTREMES = [(1.62, 0), (1.62, 70), (1.98, 0), (1.98, 70)]
SCAN_TAPS_MV = [-5] * mb.N + [0] * mb.N + [5] * mb.N


def scan_tstop():
    # reset and start, three settles, three passes of 16 rows; stop after the last pass's last VALID.
    # The tester's timer is an event of ngspice's digital domain, which reaches the analog side (SETTLED)
    # at the next analog time point: up to the deck's largest step (TMAX) after tsettle.
    return (mb.START_NS * 1e-9 + 3 * (mb.TSETTLE + mb.TMAX + 1e-6)
            + 3 * mb.N * mb.ROW_CLKS * mb.CLK_NS * 1e-9 + 2e-6)


def read_tstop():
    return mb.START_NS * 1e-9 + mb.N * mb.ROW_CLKS * mb.CLK_NS * 1e-9 + 1e-6


def enroll_scan():
    """The margin scan at enrollment (1.8 V, 27 C): DOUT, MASK (None if unresolved), the valid bits of
    each pass and SK's worst distance from its tap."""
    vdd, temp = ENROLL
    cols = mb.run(mb.deck(mb.header(vdd=vdd, temp=temp), True, scan_tstop(), "@OUT@"), "enroll_scan")
    scan = mb.Read(cols, vdd)
    scan.check_timing(passes=3)
    stray, glitch = scan.sk_strays(SCAN_TAPS_MV)
    print(f"info: SK during the scan: worst {glitch:.4f} mV from its tap between a SEL and its STB")
    valid = [scan.valid_bits(scan.q_rows[p * mb.N:(p + 1) * mb.N]) for p in range(3)]
    enroll = mb.as_map(scan.dout, "enrollment (DOUT of the scan)")
    mask = mb.as_map(scan.mask, "mask (MASK of the scan)")
    print(f"scan: valid bits of the three passes {valid}; worst SK distance from its tap {stray:.4f} mV")
    if enroll is not None:
        mb.print_map("enrollment", enroll)
    if mask is not None:
        mb.print_map("mask", mask)
    return enroll, mask, valid, stray


def main():
    enroll, mask, valid, stray = enroll_scan()

    reads = []
    for vdd_x, temp_x in EXTREMES:
        name = f"read_{vdd_x}V_{temp_x}C".replace(".", "p")
        cols = mb.run(mb.deck(mb.header(vdd=vdd_x, temp=temp_x), False, read_tstop(), "@OUT@"), name)
        rd = mb.Read(cols, vdd_x)
        rd.check_timing()
        valid.append(rd.valid_bits(rd.q_rows))
        bits = mb.as_map(rd.dout, name)
        print(f"{name}: valid bits {valid[-1]}")
        if bits is not None:
            mb.print_map(name, bits)
        reads.append(bits)

    print(f"sk_stray_mv = {stray:.4f}")
    print(f"valid_bits_min = {min(valid)}")
    if stray > mb.SK_TOL_MV:
        mb.fail(f"SK strayed {stray:.4f} mV from its tap during the scan (limit {mb.SK_TOL_MV} mV)")
    if enroll is None or mask is None or any(r is None for r in reads):
        mb.fail("an unresolved bit in DOUT or MASK: no flip figure")
    weak = sum(map(sum, mask))
    print(f"weak_pct = {100.0 * weak / (mb.N * mb.N):.4f}")
    if weak == mb.N * mb.N:
        mb.fail("every bit is masked: no flip figure")
    pct, count = flips(enroll, mask, reads)
    print(f"flip_pct = {pct:.4f}")
    print(f"flips_unmasked = {count}")


if __name__ == "__main__":
    main()
    sys.exit(0)
