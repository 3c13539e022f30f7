#!/usr/bin/env python3
import sys

import bitcell_rows as br



def condition(cond, mismatch=True):
    """The static and switched points at one condition; mismatch=False for a bench run with a sample."""
    vdd, temp = cond
    name = br.cond_name(vdd, temp)
    # A broken cell still gets a figure: no gain check, and a point out of reach prints as its bound.
    step, final, tau, gain = br.settle_for(vdd, temp, need_gain=False)
    points, done, info = br.find_points(vdd, temp, [True, False], (step, final), f"point_{name}", bound=True,
                                      mismatch=mismatch)
    droop = 0.0
    for i, (fig, r, _) in done.items():
        vmin = fig.get(f"vddrmin{r}")
        if vmin is None:
            br.fail(f"{name}: no VDDR measure")
        droop = max(droop, 1e3 * (vdd - vmin))
    return dict(vdd=vdd, temp=temp, static=points[0], switched=points[1], droop=droop, tau=tau,
                gain=gain, info=info)


def main():
    conds = [br.ENROLL] + br.EXTREMES
    res = br.each(condition, conds)
    for c in res:
        for line in c["info"]:
            print(f"info: {c['vdd']} V {c['temp']} C: {line}")
    enroll = res[0]
    shifts, kicks = [], []
    for c in res:
        kick = c["switched"] - c["static"]
        kicks.append(kick)
        if c is not enroll:
            shifts.append(c["switched"] - enroll["switched"])
        print(f"info: {c['vdd']} V {c['temp']} C: switched point {c['switched']:+.2f} mV, static point "
              f"{c['static']:+.2f} mV, kick {kick:+.2f} mV at SK, VDDR droop {c['droop']:.1f} mV, one-cell "
              f"tau {1e3 * c['tau']:.1f} ms, gain {c['gain']:.1f}")
    print("info: points to +-0.05 mV (the 0.1 mV ladder); shifts at 1.62/0, 1.62/70, 1.98/0, 1.98/70: "
          + ", ".join(f"{s:+.2f}" for s in shifts) + " mV")
    print(f"info: ngspice CPU {br.cpu_total():.1f} s for this run")
    print(f"point_mv = {enroll['switched']:.3f}")
    print(f"point_shift_mv = {max(abs(s) for s in shifts):.3f}")
    print(f"kick_mv = {max(abs(k) for k in kicks):.3f}")
    print(f"droop_mv = {max(c['droop'] for c in res):.2f}")


if __name__ == "__main__":
    main()
    sys.exit(0)
