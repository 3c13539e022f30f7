#!/usr/bin/env python3
import sys

import macro_bench as mb

T_WAKE = 100e-3          # the architecture's aim for t_wake at ss_cold


def main():
    rd = mb.read_settled("settled_read")
    settled = mb.as_map(rd.dout, "settled read")
    if settled is None:
        mb.fail("the read from the settled operating point has an unresolved bit")
    mb.print_map("from the settled operating point", settled)
    # from power-down: the powered-down state settled by optran, EN rises at 1 us, the read T_WAKE later
    vdd = float(mb.env("SIGNOFF_VDD"))
    tau, _, _ = mb.cell_settle(vdd, float(mb.env("SIGNOFF_TEMP")), "settle_wake")
    settle, _ = mb.settle_args(tau)
    head = mb.header()
    _, woken = mb.run_timed(lambda scale: mb.deck(head, False, mb.read_tstop(), "@OUT@", en_on=T_WAKE,
                                                  settle=settle, tmax=scale * 1e-3,
                                                  chgtol=mb.chgtol_for(scale)), "wake_read", vdd)
    wrong = sum(woken.dout[r][c] is None or woken.dout[r][c] != settled[r][c]
                for r in range(mb.N) for c in range(mb.N))
    print(f"map {1e3 * T_WAKE:g} ms after EN rises (x: unresolved):")
    for row in woken.dout:
        print("".join("x" if b is None else str(b) for b in row))
    print(f"wake_read_flips = {wrong}")
    mb.print_cpu()


if __name__ == "__main__":
    main()
    sys.exit(0)
