"""Shared part of the reading benches of fm_macro (flips, uniq, readtime): writes plain ngspice decks of the
whole macro with its controller in Icarus, runs them, and reads the bits back from the waveforms.

Each deck includes signoff's header (models, corner, temperature, {vdd}, mismatch and seed of the sample;
a bench may replace the supply, temperature or seed), signoff's netlist of the four leaf cells, the SPICE
levels of spice/, the controller (spice/fm_ctrl_cosim.spice) and the tester (benches/fm_tester.inc).
A read starts from the operating point with EN high: the settled dividers (architecture "Benches").
A bench calls fail() on any simulation or measurement that did not work: it prints no figure then.
"""
import bisect
import os
import re
import resource
import subprocess
import sys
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
# The settling wait after each TAP or DEN change (the tester's timer, SETTLED). The dividers settle with
# the clock stopped. 20 ms is the architecture's aim for t_settle; benches/bitcell_wake.sp measures it.
TSETTLE = 20e-3
TMAX = 1e-3              # the largest analog step of a deck (the settles run with the clock stopped)

LEVELS = ["spice/fm_row.spice", "spice/fm_array.spice", "spice/fm_macro.spice",
          "spice/fm_ctrl_cosim.spice"]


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


def has_mismatch():
    return re.search(r"^\.param MC_MM_SWITCH=1", Path(env("SIGNOFF_HEADER")).read_text(), re.M) is not None


def vvp(late=False):
    path = ROOT / "build" / "rtl" / ("fm_ctrl_cosim_late.vvp" if late else "fm_ctrl_cosim.vvp")
    if not path.is_file():
        fail(f"{path} is missing: run 'make rtl' first")
    return path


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


def deck(head, scan, tstop, out, late=False, tsettle=TSETTLE, extra=(), save=None, en_off=None,
         en_on=None):
    """A whole-macro deck: reset, START at START_NS (a scan if scan), run to tstop, write `out`.
    With en_off (seconds), EN falls then: the SoC's power-down. With en_on (seconds), EN starts low (the
    operating point is the powered-down macro), rises at 1 us, and the controller's clock, reset and START
    all come en_on later: the SoC waits en_on after EN before it reads."""
    netlist = env("SIGNOFF_NETLIST")
    vdd_src = "{vdd}"
    d = 0.0 if en_on is None else 1e-6 + en_on
    lines = [f"* fm_macro read, written by benches/macro_bench.py", head.rstrip(),
             f".param tsettle={tsettle}",
             f".include {netlist}"]
    lines += [f".include {ROOT / p}" for p in LEVELS]
    lines += [f".include {ROOT / 'benches' / 'fm_tester.inc'}",
              f'.model fm_ctrl_icarus d_cosim simulation="ivlng" sim_args=["{vvp(late)}"]',
              f"VDD VDD 0 {vdd_src}",
              f"VRP VRP 0 {VREF}",
              f"VRN VRN 0 {-VREF}",
              f"VEN EN 0 {vdd_src}" if en_off is None and en_on is None else
              f"VEN EN 0 pwl(0 0 1e-6 0 {1e-6 + 10e-9} {{vdd}})" if en_on is not None else
              f"VEN EN 0 pwl(0 {{vdd}} {en_off} {{vdd}} {en_off + 10e-9} 0)",
              # Bleeders of 1 GOhm: a source that feeds only gates or an open switch carries a branch
              # current of femtoamps, which fails ngspice's convergence test at abstol near 1e-19;
              # benches that measure these sources subtract the bleeder's V/1G.
              "RBLEED_RP VRP 0 1G", "RBLEED_RN VRN 0 1G", "RBLEED_EN EN 0 1G", "RBLEED_DD VDD 0 1G",
              "VBLEED VBLEED 0 {vdd/2}",
              f"VENA ENA 0 pwl(0 0 {d + 20e-9} 0 {d + 21e-9} {{vdd}})",
              f"VRST RST_N 0 pwl(0 0 {d + 100e-9} 0 {d + 101e-9} {{vdd}})",
              f"VSTART START 0 pwl(0 0 {d + START_NS * 1e-9} 0 {d + (START_NS + 1) * 1e-9} {{vdd}} "
              f"{d + (START_NS + 100) * 1e-9} {{vdd}} {d + (START_NS + 101) * 1e-9} 0)",
              f"VSCAN SCAN 0 {vdd_src if scan else 0}"]
    lines += macro_lines()
    lines += list(extra)
    vectors = save or default_vectors()
    # KLU: about 15x faster than Sparse on the macro's transient. bypass and reltol 1e-3 halve a read's
    # time again (9 us of reads with a stand-in cell: 57 s -> 28 s, the same edges). The dividers do not
    # move during a read, and a VX tolerance of 1 mV is a small fraction of a mV at SK (the bitcell
    # benches keep reltol 1e-4 for the offsets themselves). gmin and abstol stay as signoff sets them.
    lines += [".option klu bypass=1 reltol=1e-3",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              f"tran 1n {tstop} 0 {min(tstop / 20, TMAX)}",
              f"wrdata {out} " + " ".join(vectors),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def default_vectors():
    vec = [f"v(Q{i})" for i in range(N)] + [f"v(SEL{i})" for i in range(N)]
    vec += [f"v(DOUT{i})" for i in range(N)] + [f"v(MASK{i})" for i in range(N)]
    vec += ["v(STB)", "v(VALID)", "v(WAIT)", "v(DEN)", "v(xm.sk)", "v(VDD)", "i(VDD)", "i(VRP)", "i(VRN)"]
    vec += [f"v(TAP{i})" for i in range(17)]
    return vec


def run(deck_text, name):
    """Run one deck in $SIGNOFF_DIR; return the columns of its wrdata file as a dict of lists."""
    work = Path(env("SIGNOFF_DIR"))
    deck_path = work / f"{name}.sp"
    out = work / f"{name}.dat"
    deck_path.write_text(deck_text.replace("@OUT@", str(out)))
    if out.exists():
        out.unlink()
    # ngspice reads .spiceinit from its working folder: the settings that signoff gives its own decks
    (work / ".spiceinit").write_text("set ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                     "set ngbehavior=hsa\nset num_threads=1\n")
    log = work / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        res = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=work, stdout=handle,
                             stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"info: {name}: ngspice took {cpu:.1f} s of CPU")
    text = log.read_text(errors="replace")
    if res.returncode != 0:
        fail(f"ngspice exited {res.returncode} on {deck_path} (log {log})")
    # d_cosim cannot roll Icarus back when ngspice rejects a time step after the controller advanced:
    # the shim then prints "Error: time reversal ... in Icarus Shim VPI!" and d_cosim "XSPICE time is
    # behind vtime", and Icarus waits until ngspice catches up. Those two diagnostics are set aside here
    # and counted; what they could harm is checked instead: check_timing() fails the bench unless every
    # controller output edge lies on its clock edge. Every other error fails the run.
    reversals = len(COSIM_REVERSAL.findall(text))
    rest = COSIM_REVERSAL.sub("", text)
    rest = COSIM_BEHIND.sub("", rest)
    for bad in ("Error", "error:", "singular matrix", "Timestep too small", "aborted",
                "ransient op", "simulated event is in the past", "impossible delay",
                "output in the past"):
        if bad in rest:
            fail(f"ngspice reported '{bad}' on {deck_path} (log {log})")
    if reversals:
        print(f"info: {name}: {reversals} co-simulation time reversals (rejected analog steps after the "
              "controller advanced); controller edges are checked")
    if not out.is_file():
        fail(f"ngspice wrote no data for {deck_path} (log {log})")
    return read_wrdata(out)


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
        """Fail unless every row's controller edges lie on its clock edges: SEL rises once a row every
        ROW_CLKS clocks within a pass, STB rises stb_at clocks after SEL and falls with SEL one clock
        later. This is what a co-simulation time reversal could have displaced (see run())."""
        tol = EDGE_TOL_NS * 1e-9
        clk = CLK_NS * 1e-9
        rises = sorted((t, r) for r in range(N) for t in edges(self.cols, f"v(sel{r})", 0.5 * self.vdd))
        falls = sorted(t for r in range(N) for t in edges(self.cols, f"v(sel{r})", 0.5 * self.vdd, False))
        stb_falls = edges(self.cols, "v(stb)", 0.5 * self.vdd, False)
        if not (len(rises) == len(falls) == len(self.stb) == len(stb_falls) == passes * N):
            fail(f"controller edges: {len(rises)} SEL rises, {len(falls)} falls, {len(self.stb)} strobes, "
                 f"expected {passes * N} each")
        for k, (ts, row) in enumerate(rises):
            if row != k % N:
                fail(f"row {row} selected where row {k % N} was due")
            checks = [(self.stb[k] - ts, stb_at * clk, "STB rise"),
                      (falls[k] - ts, (stb_at + 1) * clk, "SEL fall"),
                      (stb_falls[k] - ts, (stb_at + 1) * clk, "STB fall")]
            if k % N:
                checks.append((ts - rises[k - 1][0], ROW_CLKS * clk, "row period"))
            for got, want, what in checks:
                if abs(got - want) > tol:
                    fail(f"row {row}: {what} {1e9 * got:.3f} ns after SEL, expected {1e9 * want:.1f} ns")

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
