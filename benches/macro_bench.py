import bisect
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fleckmap import format_map  # noqa: E402

N = 16
CLK_NS = 50.0            # 20 MHz (specification, section 6)
ROW_CLKS = 60            # one row every 3 us
STB_PRODUCTION = 6       # fm_ctrl's strobe clock, N_RD + 2 (rtl/fm_ctrl.sv)
STB_LATE = 56            # the late strobe of the read-time bench (Makefile: fm_ctrl_cosim_late.vvp)
START_NS = 300.0         # START is raised here, after reset
VREF = 0.5               # production-test reference pair: VRP = +0.5 V, VRN = -0.5 V (architecture "Skew")
EDGE_TOL_NS = 2.0       # controller edges on their clock edges within 2 ns (check_timing)
SK_TOL_MV = 0.1          # SK within 0.1 mV of its tap at every SEL and STB of a scan (R8)
SETTLE_TAUS = 100        # pseudo-transient settle: slow cells at 0 C still moved 2.7 mV at SK after 30
# optran's steps at most 0.5 s: at ss_cold 0 C its 2 s steps failed Newton and were cut again and again
# (25157 iterations for the start against 2501 with 0.5 s steps)
OPTRAN_STEP_MAX = 0.5
# optran's end is not a settled state for every cell: at tt one cell of 256 (seed 5) was 82 mV of VX from
# its final state after optran's 100 one-cell tau and reached it in 11 tau of the real transient; after 20 tau
# a cell of the drawn array at fs, 1.98 V, 0 C was still 1.02 mV at SK from its state (CI deck, 2026-12-24 23:28)
PRE_TAUS = 30
WAIT_FACTOR = 3          # scan wait: 3 x the one-cell t_settle (mismatch makes some cells 2-3x slower)
SETTLED_SK_MV = 1.0      # a cell near its point must be within 1 mV at SK of its final state (D5, E4)
NEAR_MV = 10.0           # "near its point": VX within 10 mV x gain of VDDC/2
# fm_ctrl waits after every reset (WAIT, SETTLED). A read deck holds DEN low and TAP at the middle from its
# start, so that wait has nothing to settle: its tester answers after 0.4 us, before it would stop the clock.
TSETTLE_READ = 0.4e-6
RESET_WAIT = TSETTLE_READ + 10 * CLK_NS * 1e-9
PASS_TAPS = {0: 3, 1: 8, 2: 13}   # scan pass: its one-hot tap (-5, 0, +5 mV)
# Charge tolerance of the macro decks, 10x ngspice's 1e-14 C. With abstol at 1e-19, the truncation error
# of a charge under it is judged against this floor, and the array's charges are fF: the floor set the
# 0.4 ns steps after each controller edge. 1e-13 takes 16 to 18% of a read's and a scan's Newton iterations
# with the same bits and scan mask on the decks measured, the start within 0.014 mV of VX (tt and ss 0 C);
# 3e-13 and 1e-12 moved a cold start by 3.1 to 3.3 mV of VX (docs/failures.md, "CI past its 120 minutes
# again"). Hazard: in CI one latch at sf, 1.98 V, 0 C decided 1 where 1e-14 reads 0 (pending
# chgtol-false-flip).
CHGTOL = 1e-13

LEVELS = ["spice/fm_macro.spice", "spice/fm_ctrl_cosim.spice"]
# ngspice reads .spiceinit from its working folder: the settings that signoff gives its own decks. numdgt 15:
# wrdata writes numdgt + 1 digits, and with 10 a read at 51 s (1.62 V, 0 C) had its time points printed
# 1 ns apart, two of them at one time, under edges and strobes that the benches interpolate.
SPICEINIT = ("set ng_nomodcheck\nset norefvalue\nset numdgt=15\nset ngbehavior=hsa\nset num_threads=1\n")
# glibc's malloc asks for transparent huge pages: the same arithmetic, about 11% less CPU on a read deck
# (fewer TLB misses over the per-instance mismatch models; pre-start deck, 71.4 against 63.3 s, same data)
NGSPICE_ENV = dict(os.environ, GLIBC_TUNABLES="glibc.malloc.hugetlb=1")
WELLS = ROOT / "build" / "layout" / "fm_wells.json"
JUNCTIONS = ROOT / "build" / "models" / "fm_junctions.spice"


CPU = {}


def print_cpu():
    """The bench's ngspice CPU time: each deck and the total (D8, E5)."""
    print("info: ngspice CPU by deck: " + ", ".join(f"{k} {v:.1f} s" for k, v in CPU.items()))
    print(f"cpu_s = {sum(CPU.values()):.1f}")


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if value is None:
        fail(f"{name} is not set: run this bench through signoff")
    return value


def header(vdd=None, temp=None, seed=None):
    """signoff's header for this corner and sample, with the supply, temperature or seed replaced."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    if vdd is not None:
        text, n = re.subn(r"^\.param vdd=\S+", f".param vdd={vdd}", text, flags=re.M)
        if n != 1:
            fail("the header has no single '.param vdd=' line")
    if temp is not None:
        text, n = re.subn(r"^\.temp \S+", f".temp {temp}", text, flags=re.M)
        if n != 1:
            fail("the header has no single '.temp' line")
    if seed is not None:
        text, n = re.subn(r"seed=\d+", f"seed={seed}", text)
        if n != 1:
            fail("the header has no single 'seed=' option (a bench with mismatch needs a sample)")
    return text


def no_mismatch(text):
    """The same header without mismatch (the one-cell settle is a mismatch-free cell). Its seed is set to 1:
    the kit multiplies every random draw by MC_MM_SWITCH or MC_PR_SWITCH, both 0 here, so the seed has no
    effect, and a mismatch-free deck of any sample is then the same deck (run())."""
    text = re.sub(r"^\.param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0", text, flags=re.M)
    if re.search(r"^\.param MC_PR_SWITCH=0", text, re.M):
        text = re.sub(r"\bseed=\d+", "seed=1", text)
    return text


def has_mismatch():
    return re.search(r"^\.param MC_MM_SWITCH=1", Path(env("SIGNOFF_HEADER")).read_text(), re.M) is not None


def vvp(late=False):
    """The controller's name for d_cosim, linked into the run folder: ngspice lowercases the string
    parameters of a .model line, so an absolute path with capitals fails to open."""
    path = ROOT / "build" / "rtl" / ("fm_ctrl_cosim_late.vvp" if late else "fm_ctrl_cosim.vvp")
    if not path.is_file():
        fail(f"{path} is missing: run 'make rtl' first")
    link = Path(env("SIGNOFF_DIR")) / path.name
    if not (link.is_symlink() and os.readlink(link) == str(path)):
        tmp = link.with_name(f"{link.name}.{os.getpid()}.{threading.get_ident()}")
        tmp.symlink_to(path)
        tmp.replace(link)
    return path.name


def macro_lines():
    nets = " ".join(f"SEL{i}" for i in range(N - 1, -1, -1))
    taps = " ".join(f"TAP{i}" for i in range(16, -1, -1))
    qs = " ".join(f"Q{i}" for i in range(N - 1, -1, -1))
    dout = " ".join(f"DOUT{i}" for i in range(N - 1, -1, -1))
    mask = " ".join(f"MASK{i}" for i in range(N - 1, -1, -1))
    return [
        f"XM VDD 0 VRP VRN EN {nets} RD PRE_N STB DEN {taps} {qs} fm_macro",
        f"XC RUN RST_N START SCAN SETTLED {qs} {nets} RD PRE_N STB DEN {taps} {dout} {mask} "
        "ROW3 ROW2 ROW1 ROW0 VALID BUSY WAIT VBLEED fm_ctrl_cosim",
    ]


def deck(head, scan, tstop, out, late=False, tsettle=None, extra=(), save=None, en_off=None,
         en_on=None, settle=None, check=0.0, pre=0.0, tmax=1e-3, control=(), reltol=2e-3, method="trap",
         chgtol=None):
    """A whole-macro deck: reset, START at START_NS after `pre` + `check` (a scan if scan), run to tstop
    after them, write `out`. settle: (step, final) of the pseudo-transient operating point that settles the
    dividers first (ngspice's plain operating point converges to false states here, docs/failures.md);
    pre: real transient with the clock stopped after that settle; check: a window with the clock still
    stopped after pre, over which every cell's VX is measured (check_start). tsettle: the tester's wait
    after each WAIT of the controller (after reset, and after each TAP or DEN change of a scan). With
    en_off (seconds after `pre` + `check`), EN falls then: the SoC's power-down. With en_on (seconds), EN
    starts low, rises at 1 us, and the controller's clock, reset and START come en_on later: the SoC waits
    en_on after EN before it reads.
    tmax: the largest analog step (the tester's timer reaches the analog side only at a time point);
    reltol: ngspice's relative tolerance (2e-3); method: ngspice's integration method (idle's gear: trap
    rings after a step and its current samples alternate in sign); chgtol: ngspice's charge tolerance
    (CHGTOL unless given; idle and current keep ngspice's own 1e-14)."""
    netlist = array_netlist()
    vdd_src = "{vdd}"
    d = pre + check if en_on is None else 1e-6 + en_on
    tstop += d
    lines = [f"* fm_macro read, written by benches/macro_bench.py", head.rstrip(),
             f".param tsettle={tsettle or TSETTLE_READ}",
             f".include {netlist}"]
    lines += [f".include {ROOT / p}" for p in LEVELS]
    lines += [f".include {ROOT / 'benches' / 'fm_tester.inc'}",
              f'.model fm_ctrl_icarus d_cosim simulation="ivlng" sim_args=["{vvp(late)}"]',
              f"VDD VDD 0 {vdd_src}",
              f"VRP VRP 0 {VREF}",
              f"VRN VRN 0 {-VREF}",
              f"VEN EN 0 {vdd_src}" if en_off is None and en_on is None else
              f"VEN EN 0 pwl(0 0 1e-6 0 {1e-6 + 10e-9} {{vdd}})" if en_on is not None else
              f"VEN EN 0 pwl(0 {{vdd}} {d + en_off} {{vdd}} {d + en_off + 10e-9} 0)",
              # Bleeders of 1 GOhm: a source that feeds only gates or an open switch carries a branch
              # current of femtoamps, which fails ngspice's convergence test at abstol near 1e-19;
              # benches that measure these sources subtract the bleeder's V/1G.
              "RBLEED_RP VRP 0 1G", "RBLEED_RN VRN 0 1G", "RBLEED_EN EN 0 1G", "RBLEED_DD VDD 0 1G",
              "VBLEED VBLEED 0 {vdd/2}",
              # Strobe guard: ngspice stepped over STB's 1 ns edge (2 to 28 ns steps at 0 C) and a column's
              # latch took a false decision inside that step (docs/failures.md); the truncation error of
              # this 0.2 ns RC, which loads only the controller's bridge, makes it resolve every edge.
              "RSTBG STB STBG 1k", "CSTBG STBG 0 0.2p",
              f"VENA ENA 0 pwl(0 0 {d + 20e-9} 0 {d + 21e-9} {{vdd}})",
              f"VRST RST_N 0 pwl(0 0 {d + 100e-9} 0 {d + 101e-9} {{vdd}})",
              f"VSTART START 0 pwl(0 0 {d + START_NS * 1e-9} 0 {d + (START_NS + 1) * 1e-9} {{vdd}} "
              f"{d + (START_NS + 100) * 1e-9} {{vdd}} {d + (START_NS + 101) * 1e-9} 0)",
              f"VSCAN SCAN 0 {vdd_src if scan else 0}"]
    lines += macro_lines()
    lines += list(extra)
    vectors = save or default_vectors()
    # KLU: about 15x faster than Sparse on the macro's transient. reltol 2e-3: a VX tolerance of 2 mV is
    # 0.08 mV at SK; against 1e-3 it cuts a read's Newton iterations by a quarter, with the same bits and
    # VX within 0.72 mV at the start window (one tt deck, docs/failures.md).
    # bypass=0: with bypass, settled dividers ended up to 20 mV off (docs/failures.md); it costs 13% of a
    # read. gmin and abstol stay as signoff sets them.
    # xtrtol=7: XSPICE lowers trtol to 1 when a deck has A devices; SPICE's 7 halves a read's time and
    # read the same map at tt (docs/failures.md); check_timing still holds every controller edge.
    chgtol = CHGTOL if chgtol is None else chgtol
    lines += [f".option klu bypass=0 reltol={reltol:g} method={method} chgtol={chgtol:g}", ".control",
              "set num_threads=1",
              "set xtrtol=7", "set wr_singlescale",
              "set wr_vecnames"]
    if settle:
        lines.append(f"optran 0 0 0 {settle[0]:.4g} {settle[1]:.4g} 0")
    if check or any(line.startswith("meas tran w") for line in control):
        vectors_saved = vectors + [f"v({node})" for _, _, node in cells()]
    else:
        vectors_saved = vectors
    lines += ["save " + " ".join(vectors_saved),
              f"tran 1n {tstop} 0 {min(tstop / 20, tmax)}",
              f"wrdata {out} " + " ".join(vectors)]
    if check:
        for r, c, node in cells():
            lines += [f"meas tran vxa_{r}_{c} find v({node}) at={pre}",
                      f"meas tran vxb_{r}_{c} find v({node}) at={pre + check / 2}",
                      f"meas tran vxc_{r}_{c} find v({node}) at={pre + check}"]
    lines += list(control) + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wait_checks(waits, span, vdd):
    """Control lines that measure every cell's VX at the end of each of the first `waits` settling waits
    (WAIT's falls: the wait after reset, then one before each scan pass, one clock before its first SEL) and
    `span` earlier: the lines of check_waits()."""
    lines = []
    for p in range(1, waits + 1):
        # $& prints 6 digits: at 0.5 s a time 2 ns before SEL became one 300 ns inside the row's read
        lines += [f"meas tran twe{p} when v(wait)={vdd / 2} fall={p}",
                  f"let tcm{p} = twe{p} - {span / 2}", f"let tcb{p} = twe{p} - {span}"]
        for r, c, node in cells():
            lines += [f"meas tran wb{p}_{r}_{c} find v({node}) at=$&tcb{p}",
                      f"meas tran wm{p}_{r}_{c} find v({node}) at=$&tcm{p}",
                      f"meas tran we{p}_{r}_{c} find v({node}) when v(wait)={vdd / 2} fall={p}"]
    return lines


def pass_waits(cols, passes, vdd):
    """G2: the wait that ends before each scan pass, found by its tap: the WAIT pulse during which DEN is
    high and the pass's tap (PASS_TAPS) is the one tap on. Returns the WAIT fall numbers (1 = first), one a
    pass; fails unless each pass has exactly one such wait."""
    rises = edges(cols, "v(wait)", 0.5 * vdd)
    falls = edges(cols, "v(wait)", 0.5 * vdd, False)
    found = {}
    for k, t1 in enumerate(falls, 1):
        t0 = max((t for t in rises if t < t1), default=None)
        if t0 is None:
            fail(f"WAIT fall {k} has no rise before it")
        t = 0.5 * (t0 + t1)
        on = [i for i in range(17) if value_at(cols, f"v(tap{i})", t) > 0.5 * vdd]
        den = value_at(cols, "v(den)", t) > 0.5 * vdd
        for p in range(passes):
            if den and on == [PASS_TAPS[p]]:
                found.setdefault(p, []).append(k)
    waits = []
    for p in range(passes):
        if len(found.get(p, [])) != 1:
            fail(f"scan pass {p + 1} (tap {PASS_TAPS[p]}, DEN high): {len(found.get(p, []))} waits found, expected 1")
        waits.append(found[p][0])
    return waits


def check_waits(cols, passes, gain, vdd):
    """E4: at the end of the wait before each scan pass (pass_waits()), every cell near its point (VX within
    NEAR_MV x gain of VDDC/2) is within SETTLED_SK_MV at SK of its final state, from its VX at three times
    before the pass (remaining()). Prints the worst and fails beyond the limit."""
    meas = cols["_meas"]
    worst, where, near = 0.0, None, 0
    for n, p in enumerate(pass_waits(cols, passes, vdd), 1):
        for r, c, _ in cells():
            vals = [meas.get(f"w{k}{p}_{r}_{c}") for k in "bme"]
            if None in vals:
                fail(f"no VX measure at the end of wait {p} (pass {n}) for cell {r},{c}")
            if abs(vals[2] - vdd / 2) > NEAR_MV * abs(gain) * 1e-3:
                continue
            near += 1
            dist = remaining(*vals) / abs(gain) * 1e3
            if dist > worst:
                worst, where = dist, (n, r, c)
    print(f"info: scan waits: {near} cells near their points at the ends of {passes} waits, the worst "
          f"{worst:.3f} mV at SK from its final state (pass, row, column {where})")
    if worst > SETTLED_SK_MV:
        fail(f"a cell near its point was {worst:.3f} mV at SK from its final state at the end of a wait "
             f"(limit {SETTLED_SK_MV})")
    return worst


def read_tstop():
    return START_NS * 1e-9 + RESET_WAIT + N * ROW_CLKS * CLK_NS * 1e-9 + 1e-6


def read_settled(name, vdd=None, temp=None, seed=None, late=False, save=None, en_off=None, tstop=None,
                 reltol=2e-3, method="trap", chgtol=None):
    """One normal read of the 16 rows through fm_ctrl from a settled start at the corner (or at vdd, temp,
    seed): the one-cell settle at the same condition sets the pseudo-transient settle and the check window,
    and the start is checked (check_start). Returns the Read, after check_timing (run_timed)."""
    vdd = float(env("SIGNOFF_VDD")) if vdd is None else vdd
    temp = float(env("SIGNOFF_TEMP")) if temp is None else temp
    tau, _, gain = cell_settle(vdd, temp, f"settle_{name}")
    settle, check = settle_args(tau)
    pre = PRE_TAUS * tau
    head = header(vdd=vdd, temp=temp, seed=seed)
    def make(scale):
        return deck(head, False, tstop or read_tstop(), "@OUT@", late=late, settle=settle, check=check,
                    pre=pre, save=save, en_off=en_off, tmax=scale * max(1e-3, check / 10),
                    reltol=reltol, method=method, chgtol=chgtol_for(scale) if chgtol is None else chgtol)
    cols, rd = run_timed(make, name, vdd, stb_at=STB_LATE if late else STB_PRODUCTION)
    check_start(cols, check, gain, name, pre)
    rd.t0 = pre + check
    return rd


def cells():
    """(row, column, VX node) of every cell of the extracted array (signoff's names: x1/n becomes x1_n)."""
    return [(r, c, f"xm.xa.xr{r}_xc{c}_vx") for r in range(N) for c in range(N)]


# A divider device of a cell by its gate: M1 and M2 are the PMOS pair with their gates at A and B, M3 the
# NMOS with its gate at VX, M4 the NMOS with its gate on SK (xschem/fm_bitcell.sch).
DIVIDER_GATES = {"m1": ("pfet_01v8_lvt", "a"), "m2": ("pfet_01v8_lvt", "b"), "m3": ("nfet_01v8_lvt", "vx"),
                 "m4": ("nfet_01v8_lvt", "sk")}


def divider_devices(netlist):
    """{(row, column): {"m1".."m4": (instance, model)}} of the extracted fm_array in `netlist` (a file that
    array_netlist() wrote), found by the gate and one other terminal of each device."""
    found = {}
    body = re.search(r"^\.subckt fm_array\b.*?^\.ends\b", Path(netlist).read_text(), re.M | re.S | re.I)
    if not body:
        fail(f"{netlist} holds no fm_array")
    for m in re.finditer(r"^(X\S+) (\S+) (\S+) (\S+) \S+ sky130_fd_pr__(\w+) ", body.group(0), re.M):
        name, d, g, s, model = m.groups()
        cell = {re.match(r"xr(\d+)_xc(\d+)_", t).groups() for t in (d, g, s) if re.match(r"xr\d+_xc\d+_", t)}
        if len(cell) != 1:
            continue
        r, c = map(int, cell.pop())
        for dev, (kind, gate) in DIVIDER_GATES.items():
            want = "SK" if gate == "sk" else f"xr{r}_xc{c}_{gate}"
            if model == kind and g == want:
                if dev in found.setdefault((r, c), {}):
                    fail(f"{netlist}: two devices of cell {r},{c} look like its {dev.upper()}")
                found[(r, c)][dev] = (name.lower(), model)
    if len(found) != N * N or any(len(v) != 4 for v in found.values()):
        fail(f"{netlist}: M1 to M4 not found in each of the {N * N} cells")
    return found


def run_plain(text, name):
    """ngspice on a deck with no co-simulation, in $SIGNOFF_DIR: (exit code, log text, log path); its CPU in
    CPU[name]."""
    work = Path(env("SIGNOFF_DIR"))
    deck_path, log = work / f"{name}.sp", work / f"{name}.log"
    deck_path.write_text(text)
    write_spiceinit(work)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        res = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=work, env=NGSPICE_ENV, stdout=handle,
                             stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return res.returncode, log.read_text(errors="replace"), log


def cell_draws(deck_text, name):
    """The kit's mismatch draws of a whole-macro deck: {(row, column): {"m1".."m4": delvto in mV}} of every
    cell's divider devices. ngspice reads the deck's circuit, which draws every device's mismatch in netlist
    order, and prints the draws without running an analysis."""
    work = Path(env("SIGNOFF_DIR"))
    circuit = deck_text[:deck_text.index("\n.control")]
    devices = divider_devices(work / "fm_array_wells.spice")
    keys, lines = [], []
    for (r, c), devs in sorted(devices.items()):
        for dev in sorted(devs):
            inst, model = devs[dev]
            keys.append((r, c, dev))
            lines.append(f"print @m.xm.xa.{inst}.msky130_fd_pr__{model}[delvto]")
    code, out, log = run_plain(circuit + "\n.control\nset num_threads=1\n" + "\n".join(lines)
                               + "\nquit\n.endc\n.end\n", name)
    vals = re.findall(r"^@m\.xm\.xa\.\S+\[delvto\] = ([-+0-9.eE]+)$", out, re.M)
    if code != 0 or len(vals) != len(keys):
        fail(f"{name}: {len(vals)} of {len(keys)} delvto draws printed (log {log})")
    draws = {}
    for (r, c, dev), v in zip(keys, vals):
        draws.setdefault((r, c), {})[dev] = 1e3 * float(v)
    return draws


def array_netlist():
    """signoff's netlist with the array extracted from its layout and the drawn cells' well junctions added
    inside fm_array (Magic extracts none): per cell the n-wells at A and B against the substrate and the
    isolated p-wells against the row's deep n-well, per row the deep n-well and the VDDC n-well against the
    substrate, with areas and perimeters measured on the layout (build/layout/fm_wells.json, `make
    layout`). The dummies' own wells are left out: they hang on VDDC<r> and VSS, not on a divider node, and so
    are the tied dummies' devices whose four terminals are all on VSS (null_devices()). Fails when the array is
    not the extracted one."""
    text = Path(env("SIGNOFF_NETLIST")).read_text()
    # fm_macro comes from spice/fm_macro.spice (LEVELS) alone: a second definition would shadow it
    if re.search(r"^\.subckt fm_macro\b", text, re.M | re.I):
        fail("signoff's netlist defines fm_macro as well as spice/fm_macro.spice: list the blocks, not fm_macro, "
             "in the bench's cells")
    match = re.search(r"^\.subckt fm_array\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match or "extracted by Magic" not in text[max(0, match.start() - 200):match.start()]:
        fail("signoff's netlist holds no fm_array extracted from the layout (list fm_array, with its layout, "
             "in the bench's cells)")
    if not WELLS.is_file():
        fail(f"{WELLS} is missing: run 'make layout'")
    w = json.loads(WELLS.read_text())
    rows_dnw, rows_nw = w["DWD_dnwell_per_row"], w["VDDC_nwell_per_row"]
    if len(rows_dnw) != N + 2 or len(rows_nw) != N + 2:
        fail(f"{WELLS}: expected {N + 2} well strips (16 rows and the two dummy rows)")
    body = text[match.start():match.end()]
    for name in ("xr0_xc0_a", "xr0_xc0_b", f"xr{N - 1}_xc{N - 1}_a"):
        if not re.search(rf"\s{name}\s", body):
            fail(f"the extracted fm_array has no node {name}: the wells cannot be attached")
    body = null_devices(body)
    nw = "sky130_fd_pr__model__parasitic__diode_pd2nw"
    add = ["* well junctions of the drawn cells, added by benches/macro_bench.py from build/layout/fm_wells.json"]
    for r in range(N):
        for c in range(N):
            a, b = f"xr{r}_xc{c}_a", f"xr{r}_xc{c}_b"
            add += [f"XWN1_{r}_{c} VSS {a} {nw} area={w['DW1_nwell_A']['area']} perim={w['DW1_nwell_A']['perim']}",
                    f"XWN2_{r}_{c} VSS {b} {nw} area={w['DW2_nwell_B']['area']} perim={w['DW2_nwell_B']['perim']}",
                    f"XWP1_{r}_{c} {a} VDDC{r} fm_pw2dn area={w['DW3_pwell_A']['area']} "
                    f"perim={w['DW3_pwell_A']['perim']}",
                    f"XWP2_{r}_{c} {b} VDDC{r} fm_pw2dn area={w['DW4_pwell_B']['area']} "
                    f"perim={w['DW4_pwell_B']['perim']}"]
        # strip 0 and strip N + 1 are the dummy rows, at VSS
        d, n = rows_dnw[r + 1], rows_nw[r + 1]
        add += [f"XWD_{r} VSS VDDC{r} sky130_fd_pr__model__parasitic__diode_ps2dn area={d['area']} "
                f"perim={d['perim']}",
                f"XWV_{r} VSS VDDC{r} {nw} area={n['area_beyond_dnwell']} perim={n['perim']}"]
    end = body.rindex("\n.ends")
    out = Path(env("SIGNOFF_DIR")) / "fm_array_wells.spice"
    extra = "" if re.search(r"^\.subckt fm_pw2dn\b", text, re.M | re.I) else f".include {JUNCTIONS}\n"
    replace_text(out, extra + text[:match.start()] + body[:end] + "\n" + "\n".join(add) + body[end:]
                 + text[match.end():])
    return out


def replace_text(path, text):
    """Write a file that a deck includes whole or not at all, and only when it changes: benches run decks
    side by side in one folder (uniq), and ngspice may be reading it."""
    if path.is_file() and path.read_text() == text:
        return
    tmp = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    tmp.replace(path)


NULLED = []


def null_devices(body):
    """fm_array's extracted body without the FETs whose drain, gate, source and body are all VSS (the dummy
    ring's tied devices): they carry no current and every capacitance of theirs lies between VSS and VSS, and
    they cost about a sixth of a read's CPU. The kit draws each device's mismatch in netlist order, so the
    kept devices draw other values than with these in (docs/failures.md)."""
    lines = body.split("\n")
    if any(line.startswith("+") for line in lines):
        fail("the extracted fm_array has continuation lines: its devices cannot be read one a line")
    kept, null = [], 0
    for line in lines:
        f = line.split()
        if (len(f) >= 6 and f[0][:1] in "Xx" and re.match(r"sky130_fd_pr__[np]fet", f[5])
                and all(net == "VSS" for net in f[1:5])):
            null += 1
        else:
            kept.append(line)
    if not NULLED:
        print(f"info: {null} FETs of the extracted array with all four terminals on VSS left out (tied dummies)")
    NULLED.append(null)
    return "\n".join(kept)


def default_vectors():
    vec = [f"v(Q{i})" for i in range(N)] + [f"v(SEL{i})" for i in range(N)]
    vec += [f"v(DOUT{i})" for i in range(N)] + [f"v(MASK{i})" for i in range(N)]
    vec += ["v(STB)", "v(VALID)", "v(WAIT)", "v(DEN)", "v(xm.sk)", "v(VDD)", "i(VDD)", "i(VRP)", "i(VRN)"]
    vec += [f"v(TAP{i})" for i in range(17)]
    return vec


def deck_cache(work):
    """The folder of decks already run in this signoff run, beside its spec/ (signoff empties the run's folder
    first), or None outside a signoff run's layout (<run>/spec/<bench>/<corner>)."""
    if work.parent.parent.name != "spec":
        return None
    return work.parent.parent.parent / "deck_cache"


def deck_key(text, work):
    """A deck's identity: its text before its data file is named (@OUT@), with its run folder named alike and
    its temperature and supply as numbers (signoff writes 0.0 where a bench writes 0), .spiceinit, and the
    contents of every file that it includes (comment lines aside: signoff names the bench in its netlist's)
    and of its controller."""
    h = hashlib.sha256(SPICEINIT.encode())
    text = re.sub(r"^(\.temp |\.param vdd=)([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$",
                  lambda m: f"{m.group(1)}{float(m.group(2)):g}", text, flags=re.M)
    # comment lines aside: the header's title names the sample, and a read of another sample's seed is equal
    text = re.sub(r"(?m)^\*.*\n", "", text)
    h.update(text.replace(str(work), "@RUN@").encode())
    names = re.findall(r"^\.include\s+(\S+)", text, re.M)
    names += [str(work / n) for n in re.findall(r'sim_args=\["([^"]+)"\]', text)]
    for name in names:
        path = Path(name)
        h.update(name.replace(str(work), "@RUN@").encode())
        data = path.read_bytes() if path.is_file() else b"(no file)"
        h.update(re.sub(rb"(?m)^\*.*\n", b"", data))
    return h.hexdigest()


def write_spiceinit(work):
    """.spiceinit in the run folder, written only when it differs: a bench that runs decks side by side
    (uniq) must not truncate it while another ngspice reads it."""
    replace_text(work / ".spiceinit", SPICEINIT)


def run(deck_text, name):
    """Run one deck in $SIGNOFF_DIR; return the columns of its wrdata file as a dict of lists. The flips
    bench's enrollment scan is also the read-time and model benches' scan at their corner and seed, and its
    1.62 V, 0 C read at ss_cold the read-time bench's production read and the wake bench's settled read: a
    deck whose text and inputs equal one already run in this signoff run takes that run's data and log (the
    same deck gave byte-equal data in the CI run of 2026-12-24 22:48)."""
    work = Path(env("SIGNOFF_DIR"))
    deck_path = work / f"{name}.sp"
    out = work / f"{name}.dat"
    deck_path.write_text(deck_text.replace("@OUT@", str(out)))
    if out.exists():
        out.unlink()
    write_spiceinit(work)
    log = work / f"{name}.log"
    cache = deck_cache(work)
    done = cache / deck_key(deck_text, work) if cache else None
    if done and not (done / "origin").is_file():
        claim(done)
    try:
        return checked_run(deck_text, name, work, deck_path, out, log, done)
    finally:
        if done:
            release(done)


def checked_run(deck_text, name, work, deck_path, out, log, done):
    """run() once its claim is held: the cache's data or a fresh ngspice run, the log's checks, the data's
    columns, and the cache entry published."""
    if done and (done / "origin").is_file():
        shutil.copyfile(done / "data", out)
        shutil.copyfile(done / "log", log)
        CPU[name] = 0.0
        print(f"info: {name}: the data and log of {(done / 'origin').read_text().strip()}, an equal deck with "
              "equal inputs already run in this signoff run (no ngspice run)")
        code = 0
    else:
        code = run_ngspice(deck_path, work, log, name)
    text = log.read_text(errors="replace")
    if code != 0:
        fail(f"ngspice exited {code} on {deck_path} (log {log})")
    # d_cosim cannot roll Icarus back when ngspice rejects a time step after the controller advanced:
    # the shim then prints "Error: time reversal ... in Icarus Shim VPI!" and d_cosim "XSPICE time is
    # behind vtime", and Icarus waits until ngspice catches up. Those two diagnostics are set aside here
    # and counted; what they could harm is checked instead: check_timing() fails the bench unless every
    # controller output edge lies on its clock edge. Every other error fails the run.
    reversals = len(COSIM_REVERSAL.findall(text))
    rest = COSIM_REVERSAL.sub("", text)
    rest = COSIM_BEHIND.sub("", rest)
    # A deck that settles by optran starts from its transient operating point on purpose; elsewhere a
    # transient operating point is ngspice's silent fallback after a failed one.
    if "\noptran " in deck_text:
        if "Transient op finished successfully" not in rest:
            fail(f"the pseudo-transient settle did not finish on {deck_path} (log {log})")
        rest = rest.replace("Note: Transient op started", "").replace("Note: Transient op finished successfully", "")
    for bad in ("Error", "error:", "Unable to open", "singular matrix", "Timestep too small", "aborted",
                "ransient op", "simulated event is in the past", "impossible delay",
                "output in the past"):
        if bad in rest:
            fail(f"ngspice reported '{bad}' on {deck_path} (log {log})")
    if reversals:
        print(f"info: {name}: {reversals} co-simulation time reversals (rejected analog steps after the "
              "controller advanced); controller edges are checked")
    if not out.is_file():
        fail(f"ngspice wrote no data for {deck_path} (log {log})")
    cols = read_wrdata(out)
    cols["_meas"] = measures(text)
    if done and not (done / "origin").is_file():
        publish(done, out, log, f"{work.parent.name}/{work.name}/{name}")
    return cols


def run_ngspice(deck_path, work, log, name):
    """ngspice on one deck, run again once after a deadlock; its exit code, and CPU[name]."""
    cpu, code = 0.0, None
    for attempt in (1, 2):
        spent, code = run_watched(deck_path, work, log)
        cpu += spent
        if code is not None:
            break
        print(f"info: {name}: ngspice and the Icarus shim stopped in a deadlock (no CPU for "
              f"{STALL_S} s, both threads waiting; ngspice's ivlng); attempt {attempt} of 2")
    CPU[name] = cpu
    print(f"info: {name}: ngspice took {cpu:.1f} s of CPU")
    if code is None:
        fail(f"ngspice deadlocked twice on {deck_path} (log {log})")
    return code


CLAIM_POLL_S = 15


def claim(done):
    """Wait while another bench of this signoff run runs an equal deck: a deck being run holds a claim beside
    its cache entry (a folder with the bench's pid), and the data is published when that run has passed its
    checks. Returns once the data is there, or once this bench holds the claim (no other holder, or its
    process ended without publishing)."""
    lock = done.with_name(f"{done.name}.running")
    while not (done / "origin").is_file():
        try:
            lock.mkdir(parents=True)
        except FileExistsError:
            try:
                pid = int((lock / "pid").read_text())
            except (OSError, ValueError):
                pid = None
            gone = False
            if pid is None:
                try:
                    gone = time.time() - lock.stat().st_mtime > 60
                except OSError:
                    continue
            elif pid != os.getpid():
                try:
                    os.kill(pid, 0)
                except ProcessLookupError:
                    gone = True
            if gone:
                shutil.rmtree(lock, ignore_errors=True)
            else:
                time.sleep(CLAIM_POLL_S)
            continue
        (lock / "pid").write_text(str(os.getpid()))
        return


def release(done):
    shutil.rmtree(done.with_name(f"{done.name}.running"), ignore_errors=True)


def publish(done, out, log, origin):
    """A deck's data (none for a deck that prints its figures) and log into the run's deck cache, whole or not
    at all (a rename); a bench that ran the same deck at the same time keeps its own copy."""
    tmp = done.with_name(f"{done.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.mkdir(parents=True, exist_ok=True)
    if out is not None:
        shutil.copyfile(out, tmp / "data")
    shutil.copyfile(log, tmp / "log")
    (tmp / "origin").write_text(origin + "\n")
    try:
        tmp.rename(done)
    except OSError:
        shutil.rmtree(tmp, ignore_errors=True)


# A co-simulation time reversal can leave one controller edge off its clock (10 to 16 ns late in three decks
# of about 45 in one fleckmap run, docs/failures.md); such a deck runs again with its largest step 0.7, then
# 0.5 times as long, and the bench fails if an edge is off every time. The largest step hardly moves the
# read's own steps (a late edge at ss_cold stayed within 0.01 ns of 18.5 ns late at 1 and 0.7), so a retry
# also takes ngspice's own charge tolerance, whose steps over the edges are other ones (chgtol_for()).
RETRY_TMAX = (0.7, 0.5)
CHGTOL_RETRY = 1e-14


def chgtol_for(scale):
    """The charge tolerance of a deck run at this scale of its largest step: CHGTOL first, CHGTOL_RETRY for
    every retry of run_timed()."""
    return CHGTOL if scale == 1.0 else CHGTOL_RETRY


def run_timed(make, name, vdd, stb_at=STB_PRODUCTION, passes=1):
    """run() on make(1.0), the deck text for a scale of its largest step, and its Read; while an edge is off
    its clock (Read.timing_error()), run() again on make(scale) for each scale of RETRY_TMAX. Returns
    (cols, Read) of the first run whose every edge holds."""
    cols = run(make(1.0), name)
    rd = Read(cols, vdd)
    error = rd.timing_error(stb_at, passes)
    for k, scale in enumerate(RETRY_TMAX, 1):
        if not error:
            break
        print(f"info: {name}: {error}; the deck runs again with its largest step {scale} times as long")
        cols = run(make(scale), f"{name}_retry{k}")
        rd = Read(cols, vdd)
        error = rd.timing_error(stb_at, passes)
    if error:
        fail(error)
    return cols, rd


STALL_S = 300


def run_watched(deck_path, work, log):
    """ngspice on deck_path: (CPU seconds, exit code), or (CPU seconds, None) after STALL_S seconds in which
    it used no CPU at all (the co-simulation's deadlock); it is then killed."""
    with open(log, "w") as handle:
        proc = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=work, env=NGSPICE_ENV, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        last, since = None, time.monotonic()
        while True:
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
            if pid == proc.pid:
                return usage.ru_utime + usage.ru_stime, os.waitstatus_to_exitcode(status)
            try:
                fields = Path(f"/proc/{proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
                ticks = int(fields[11]) + int(fields[12])
            except (OSError, IndexError, ValueError):
                ticks = last
            if ticks != last:
                last, since = ticks, time.monotonic()
            if time.monotonic() - since >= STALL_S:
                proc.kill()
                usage = os.wait4(proc.pid, 0)[2]
                return usage.ru_utime + usage.ru_stime, None
            time.sleep(2)


def measures(text):
    """The `meas` results of a log (name = value), for names the benches write."""
    found = {}
    for m in re.finditer(r"^(vx[abc]_\d+_\d+|w[bme]\d_\d+_\d+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        found[m.group(1)] = float(m.group(2))
    return found


def remaining(a, b, c):
    """A cell's distance from its final state, from VX at three equally spaced times: the movement still to
    come is the geometric series of the two measured steps (one time constant per cell, whatever it is;
    a ratio above 0.95 counts as 0.95, and movements under 0.5 mV are numerical noise)."""
    m1, m2 = b - a, c - b
    if abs(m1) < 0.5e-3 and abs(m2) < 0.5e-3:
        return 0.0
    ratio = min(max(m2 / m1, 0.0), 0.95) if m1 else 0.95
    return abs(m1) / (1.0 - ratio) + (0.0 if m1 else abs(m2) / 0.05)


def check_start(cols, check, gain, what, pre=0.0):
    """D5: the start is settled when no cell would still move by more than SETTLED_SK_MV at SK: each
    cell's VX at pre, pre + check/2 and pre + check (the clock stopped) gives its remaining movement
    (remaining()), referred to SK by the mismatch-free gain. Prints the worst and fails beyond the limit."""
    meas = cols["_meas"]
    worst, where = 0.0, None
    for r, c, _ in cells():
        vals = [meas.get(f"vx{k}_{r}_{c}") for k in "abc"]
        if None in vals:
            fail(f"{what}: no VX measure for cell {r},{c}")
        dist = remaining(*vals) / abs(gain) * 1e3
        if dist > worst:
            worst, where = dist, (r, c)
    print(f"info: {what}: start settled to {worst:.3f} mV at SK (worst cell {where}, window "
          f"{1e3 * check:.1f} ms after {1e3 * pre:.1f} ms of transient)")
    if worst > SETTLED_SK_MV:
        fail(f"{what}: a cell would still move {worst:.3f} mV at SK after the settled start "
             f"(limit {SETTLED_SK_MV})")
    return worst


def cell_settle(vdd, temp, name, need_gain=True):
    """One mismatch-free fm_bitcell at (vdd, temp) of this corner's process, settled, then a +5 mV step at
    SK (a scan's DAC step): returns (tau, t_settle, gain): the time to 63% of VX's step, the time to
    within 1% of it, and dVX/dSK. The cell's row is not read (VDDR at 0 V, VDDRB at VDD). need_gain False
    lets a cell that no longer amplifies (|gain| at most 1) through, for a bench that prints what it does."""
    head = no_mismatch(header(vdd=vdd, temp=temp))
    netlist = env("SIGNOFF_NETLIST")
    text = "\n".join([
        f"* one-cell settle at {vdd} V {temp} C, written by benches/macro_bench.py", head.rstrip(),
        ".option bypass=0", f".include {netlist}",
        "VC vddc 0 {vdd}", "RBC vddc 0 1G", "VRB vddrb 0 {vdd}", "RBB vddrb 0 1G", "VBL bl 0 {vdd}",
        "RBL bl 0 1G",
        "ISK1 0 sk1 pwl(0 0 1u 0 1.001u 5u)", "RSK1 sk1 0 1k",
        "ISK2 0 sk2 1u", "RSK2 sk2 0 1k",
        "X1 vddc 0 0 0 bl sk1 vddrb fm_bitcell",
        "X2 vddc 0 0 0 bl sk2 vddrb fm_bitcell",
        ".control", "set num_threads=1", "optran 0 0 0 2 200 0",
        "save v(x1.vx) v(x2.vx)", "tran 1m 40 0 20m",
        "meas tran v0 find v(x1.vx) at=0.5u", "meas tran vg find v(x2.vx) at=0.5u",
        "meas tran vf find v(x1.vx) at=40",
        "let s63 = v0 + 0.632 * (vf - v0)", "let s99a = v0 + 0.99 * (vf - v0)",
        "let s99b = v0 + 1.01 * (vf - v0)",
        "meas tran t63 when v(x1.vx)=$&s63 cross=1",
        "meas tran t99a when v(x1.vx)=$&s99a cross=last",
        "let t99b = 0", "meas tran vext min v(x1.vx) from=1u to=40",
        "if vext < s99b", "meas tran t99b when v(x1.vx)=$&s99b cross=last", "end",
        "let tau_ms = (t63 - 1u) * 1000", "let tsettle_ms = (max(t99a, t99b) - 1u) * 1000",
        "let gain_mv = (vg - v0) * 1000",
        "echo one_tau_ms = $&tau_ms", "echo one_tsettle_ms = $&tsettle_ms",
        "echo one_gain_mv = $&gain_mv",
        "quit", ".endc", ".end"]) + "\n"
    code, out, log = run_plain(text, name)
    found = {m.group(1): float(m.group(2)) for m in
             re.finditer(r"^(one_\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    if code != 0 or len(found) != 3 or "failed" in out or "Error" in out:
        fail(f"one-cell settle at {vdd} V {temp} C did not run or measure (log {log})")
    tau, tset, gain = found["one_tau_ms"] * 1e-3, found["one_tsettle_ms"] * 1e-3, found["one_gain_mv"]
    if not (tau > 0 and tset > tau and (abs(gain) > 1 or not need_gain)):
        fail(f"one-cell settle at {vdd} V {temp} C: tau {tau} s, t_settle {tset} s, gain {gain}")
    print(f"info: one-cell settle at {vdd} V {temp} C: tau {1e3 * tau:.2f} ms, t_settle (1% of a 5 mV "
          f"step) {1e3 * tset:.2f} ms, gain {gain:.1f} V/V")
    if abs(gain) <= 1:
        print(f"info: the cell does not amplify at {vdd} V {temp} C (gain {gain:.2f} V/V)")
    return tau, tset, gain


def settle_args(tau):
    """optran (step, final) and the check window for a start at a condition whose one-cell tau is tau."""
    final = SETTLE_TAUS * tau
    return (min(final / 100, OPTRAN_STEP_MAX), final), 2 * tau


# The shim writes to stderr and ngspice to stdout, so a message can land inside another's line: the
# patterns are not anchored to line starts, and the reversal is taken out first.
COSIM_REVERSAL = re.compile(r"Error: time reversal \([0-9.e+-]+->[0-9.e+-]+\) in Icarus Shim VPI!\n?")
COSIM_BEHIND = re.compile(r"Instance: \S+\s+Message: XSPICE time is behind vtime:\n"
                          r"XSPICE\s+[0-9.e+-]+\n\s*Cosim\s+[0-9.e+-]+\n?")


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        cols = {n: [] for n in names}
        for line in handle:
            parts = line.split()
            if len(parts) != len(names):
                fail(f"{path}: a line with {len(parts)} values, expected {len(names)}")
            for n, p in zip(names, parts):
                cols[n].append(float(p))
    if not cols or "time" not in cols or len(cols["time"]) < 10:
        fail(f"{path}: no waveform")
    return {n.lower(): v for n, v in cols.items()}


def value_at(cols, name, t):
    """Linear interpolation of column `name` at time t."""
    times, vals = cols["time"], cols[name]
    lo, hi = 0, len(times) - 1
    if t <= times[0]:
        return vals[0]
    if t >= times[-1]:
        return vals[-1]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    return value_at_index(times, vals, hi, t)


def value_at_index(times, vals, i, t):
    """Linear interpolation of vals at t inside the interval times[i-1] .. times[i]."""
    span = times[i] - times[i - 1]
    w = 0.0 if span == 0 else (t - times[i - 1]) / span
    return vals[i - 1] + w * (vals[i] - vals[i - 1])


def edges(cols, name, level, rising=True):
    """Times at which column `name` crosses `level` (rising or falling), interpolated."""
    times, vals = cols["time"], cols[name]
    out = []
    for i in range(1, len(vals)):
        a, b = vals[i - 1], vals[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(times[i - 1] + (level - a) / (b - a) * (times[i] - times[i - 1]))
    return out


def logic(v, vdd):
    """1, 0, or None for a level between 0.3 and 0.7 vdd (the bridges' thresholds)."""
    if v >= 0.7 * vdd:
        return 1
    if v <= 0.3 * vdd:
        return 0
    return None


class Read:
    """Bits of the reads in one deck: q_rows[k] are the Q levels of the k-th strobe, sampled where the
    controller samples them (two clocks after STB rises); out_rows are DOUT/MASK at each VALID."""

    def __init__(self, cols, vdd):
        self.cols, self.vdd = cols, vdd
        self.stb = edges(cols, "v(stb)", 0.5 * vdd)
        self.q_rows = []
        for t in (self.stb if "v(q0)" in cols else []):
            ts = t + 2 * CLK_NS * 1e-9 - 2e-9
            self.q_rows.append([logic(value_at(cols, f"v(q{c})", ts), vdd) for c in range(N)])
        self.valid = edges(cols, "v(valid)", 0.5 * vdd) if "v(dout0)" in cols else []
        self.dout, self.mask = [], []
        for t in self.valid:
            ts = t + 10e-9
            self.dout.append([logic(value_at(cols, f"v(dout{c})", ts), vdd) for c in range(N)])
            self.mask.append([logic(value_at(cols, f"v(mask{c})", ts), vdd) for c in range(N)])

    def check_timing(self, stb_at=STB_PRODUCTION, passes=1):
        """Fail unless every row's controller edges lie on its clock edges (timing_error())."""
        error = self.timing_error(stb_at, passes)
        if error:
            fail(error)

    def timing_error(self, stb_at=STB_PRODUCTION, passes=1):
        """None when every row's controller edges lie on its clock edges: SEL rises once a row every
        ROW_CLKS clocks within a pass, STB rises stb_at clocks after SEL and falls with SEL one clock
        later. This is what a co-simulation time reversal could have displaced (see run()). Else the
        first edge that is off, in words."""
        tol = EDGE_TOL_NS * 1e-9
        clk = CLK_NS * 1e-9
        rises = sorted((t, r) for r in range(N) for t in edges(self.cols, f"v(sel{r})", 0.5 * self.vdd))
        falls = sorted(t for r in range(N) for t in edges(self.cols, f"v(sel{r})", 0.5 * self.vdd, False))
        stb_falls = edges(self.cols, "v(stb)", 0.5 * self.vdd, False)
        if not (len(rises) == len(falls) == len(self.stb) == len(stb_falls) == passes * N):
            return (f"controller edges: {len(rises)} SEL rises, {len(falls)} falls, {len(self.stb)} strobes, "
                    f"expected {passes * N} each")
        for k, (ts, row) in enumerate(rises):
            if row != k % N:
                return f"row {row} selected where row {k % N} was due"
            checks = [(self.stb[k] - ts, stb_at * clk, "STB rise"),
                      (falls[k] - ts, (stb_at + 1) * clk, "SEL fall"),
                      (stb_falls[k] - ts, (stb_at + 1) * clk, "STB fall")]
            if k % N:
                checks.append((ts - rises[k - 1][0], ROW_CLKS * clk, "row period"))
            for got, want, what in checks:
                if abs(got - want) > tol:
                    return f"row {row}: {what} {1e9 * got:.3f} ns after SEL, expected {1e9 * want:.1f} ns"
        return None

    def valid_bits(self, rows):
        return sum(1 for row in rows for b in row if b is not None)

    def sk_strays(self, taps_mv):
        """Worst |V(SK) - tap| in mV as each row is selected and at each strobe (R8); taps_mv[k] is the tap
        of strobe k. "As selected" is 2 ns before SEL crosses mid-rail, before the edge: the row's own
        power-up then kicks SK for some tens of ns (returned apart as the worst glitch between SEL and
        STB, for the record; the kick rows of the bitcell hold that disturbance)."""
        worst, glitch = 0.0, 0.0
        sel_rises = sorted(t for r in range(N) for t in edges(self.cols, f"v(sel{r})", 0.5 * self.vdd))
        if len(sel_rises) != len(self.stb):
            fail(f"{len(sel_rises)} row selects against {len(self.stb)} strobes")
        times, sk = self.cols["time"], self.cols["v(xm.sk)"]
        for k, (ts, tb) in enumerate(zip(sel_rises, self.stb)):
            for t in (ts - 2e-9, tb):
                worst = max(worst, abs(1e3 * value_at(self.cols, "v(xm.sk)", t) - taps_mv[k]))
            for v in sk[bisect.bisect_left(times, ts):bisect.bisect_right(times, tb)]:
                glitch = max(glitch, abs(1e3 * v - taps_mv[k]))
        return worst, glitch


def as_map(rows, what):
    """16 rows of 16 bits as 0/1 lists; fails on a missing row or an unresolved bit."""
    if len(rows) != N:
        fail(f"{what}: {len(rows)} rows, expected {N}")
    if any(b is None for row in rows for b in row):
        return None
    return [[int(b) for b in row] for row in rows]


def print_map(title, bits):
    print(f"map {title}:")
    print(format_map(bits), end="")
