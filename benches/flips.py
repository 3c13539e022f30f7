#!/usr/bin/env python3
import sys

import macro_bench as mb
from fleckmap import flips

ENROLL = (1.8, 27)
EXTREMES = [(1.62, 0), (1.62, 70), (1.98, 0), (1.98, 70)]
SCAN_TAPS_MV = [-5] * mb.N + [0] * mb.N + [5] * mb.N


def scan_tstop(wait, tmax):
    # four waits before the last pass (after reset, then one a pass); the tester's timer reaches the analog
    # side at the next time point: up to tmax after each wait
    return mb.START_NS * 1e-9 + 4 * (wait + tmax + 1e-6) + 3 * mb.N * mb.ROW_CLKS * mb.CLK_NS * 1e-9 + 2e-6


def scan_setup():
    """The margin scan's deck at enrollment (1.8 V, 27 C) from a settled start, its waits from a one-cell
    settle at the same condition: (make, check, gain, pre, vdd, wait), make(scale) the deck's text at a scale
    of its largest step (run_timed)."""
    vdd, temp = ENROLL
    tau, tset, gain = mb.cell_settle(vdd, temp, "settle_enroll")
    wait = mb.WAIT_FACTOR * tset
    tmax = wait / 50
    settle, check = mb.settle_args(tau)
    pre = mb.PRE_TAUS * tau
    span = min(2 * tau, wait / 4)
    head = mb.header(vdd=vdd, temp=temp)
    def make(scale):
        return mb.deck(head, True, scan_tstop(wait, scale * tmax), "@OUT@", tsettle=wait, settle=settle,
                       check=check, pre=pre, tmax=scale * tmax, control=mb.wait_checks(4, span, vdd),
                       chgtol=mb.chgtol_for(scale))
    return make, check, gain, pre, vdd, wait


def enroll_scan():
    """The margin scan at enrollment (scan_setup()): DOUT, MASK (None if unresolved), the valid bits of each
    pass and SK's worst distance from its tap."""
    make, check, gain, pre, vdd, wait = scan_setup()
    print(f"info: scan wait {1e3 * wait:.2f} ms ({mb.WAIT_FACTOR} x the one-cell t_settle)")
    print(f"scan_wait_ms = {1e3 * wait:.3f}")
    cols, scan = mb.run_timed(make, "enroll_scan", vdd, passes=3)
    mb.check_start(cols, check, gain, "enrollment scan", pre)
    mb.check_waits(cols, 3, gain, vdd)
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
        rd = mb.read_settled(name, vdd_x, temp_x)
        valid.append(rd.valid_bits(rd.q_rows))
        bits = mb.as_map(rd.dout, name)
        print(f"{name}: valid bits {valid[-1]}")
        if bits is not None:
            mb.print_map(name, bits)
        reads.append(bits)

    # R8 is the row scan_sk_hold (SK within 0.1 mV of its tap at every SEL and STB of the scan)
    print(f"sk_stray_mv = {stray:.4f}")
    print(f"valid_bits_min = {min(valid)}")
    if enroll is None or mask is None or any(r is None for r in reads):
        mb.fail("an unresolved bit in DOUT or MASK: no flip figure")
    weak = sum(map(sum, mask))
    print(f"weak_pct = {100.0 * weak / (mb.N * mb.N):.4f}")
    if weak == mb.N * mb.N:
        mb.fail("every bit is masked: no flip figure")
    pct, count = flips(enroll, mask, reads)
    print(f"flip_pct = {pct:.4f}")
    print(f"flips_unmasked = {count}")
    mb.print_cpu()


if __name__ == "__main__":
    main()
    sys.exit(0)
