import os
import re
import resource
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import macro_bench as mb

N = 16
CLK = 50e-9
# read timing from SEL rising (20 MHz): RD and PRE_N high at clock 4, STB at clocks 6-7, SEL RD STB fall at
# 7, PRE_N at 8 (rtl/fm_ctrl.sv)
T_SEL = 1e-6
T_RD = T_SEL + 4 * CLK
T_STB = T_SEL + 6 * CLK
T_END = T_SEL + 7 * CLK
T_PRE = T_END + CLK
T_Q = T_END + 50e-9
T_STOP = T_END + 100e-9
EDGE = 1e-9
SETTLE_TAUS = 12
ENROLL = (1.8, 27)
EXTREMES = [(1.62, 0), (1.62, 70), (1.98, 0), (1.98, 70)]
# ngspice runs side by side inside one bench run (signoff gives each run one core)
JOBS = max(1, int(os.environ.get("BITCELL_JOBS", "1")))
CPU = {}
_lock = threading.Lock()
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
# bypass=0: ngspice's default bypass with reltol 1e-3 leaves femtoamp dividers up to 20 mV off
OPTIONS = ".option reltol=1e-3 bypass=0 klu method=gear"


def fail(message):
    mb.fail(message)


def cond_name(vdd, temp):
    return f"{vdd:g}V_{temp:g}C"


SPICEINIT = "set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset num_threads=1\n"


def run(text, name):
    """Run one deck in $SIGNOFF_DIR; return its log. Fails on any ngspice error. A deck equal to one that
    another bench of this signoff run has run or is running (the model benches fit at the Monte Carlo's and
    bitcell_point's own conditions) takes that run's log (macro_bench's deck cache; its key takes this
    .spiceinit from the deck's text)."""
    work = Path(mb.env("SIGNOFF_DIR"))
    deck = work / f"{name}.sp"
    deck.write_text(text)
    with _lock:
        mb.replace_text(work / ".spiceinit", SPICEINIT)
    log = work / f"{name}.log"
    cache = mb.deck_cache(work)
    done = cache / mb.deck_key(SPICEINIT + text, work) if cache else None
    if done and not (done / "origin").is_file():
        mb.claim(done)
    try:
        return checked_run(text, name, work, deck, log, done)
    finally:
        if done:
            mb.release(done)


def checked_run(text, name, work, deck, log, done):
    if done and (done / "origin").is_file():
        shutil.copyfile(done / "log", log)
        status, origin = 0, (done / "origin").read_text().strip()
        with _lock:
            CPU[name] = 0.0
        print(f"info: {name}: the log of {origin}, an equal deck already run in this signoff run (no ngspice run)")
    else:
        with open(log, "w") as handle:
            proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=work, env=mb.NGSPICE_ENV, stdout=handle,
                                    stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(proc.pid, 0)
        with _lock:
            CPU[name] = usage.ru_utime + usage.ru_stime
    out = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0:
        fail(f"ngspice exited {os.waitstatus_to_exitcode(status)} on {deck} (log {log})")
    for bad in ("Error", "error:", "singular matrix", "Timestep too small", "aborted", "failed",
                "Warning: Could not"):
        if bad in out:
            fail(f"ngspice reported '{bad}' on {deck} (log {log})")
    # every settle is ngspice's transient operating point (optran): its fallback after a failed plain
    # operating point prints the same note, so each analysis must show optran's own success
    if "optran" in text and "Transient op finished successfully" not in out:
        fail(f"no settled operating point on {deck} (log {log})")
    if done and not (done / "origin").is_file():
        mb.publish(done, None, log, f"{work.parent.name}/{work.name}/{name}")
    return out


def figures(out, pattern=r"\w+"):
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(rf"^\s*({pattern})\s*=\s*{NUM}", out, re.M)}


def each(function, values):
    """function(value) for each value, JOBS at a time, in order."""
    if JOBS == 1:
        return [function(v) for v in values]
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(function, values))


def cpu_total():
    return sum(CPU.values()) + sum(mb.CPU.values())


def settle_for(vdd, temp, need_gain=True):
    """(step, final, tau, gain) of the pseudo-transient settle at (vdd, temp): FINAL is SETTLE_TAUS time
    constants of a one-cell settle at the same condition (macro_bench.cell_settle), STEP a hundredth."""
    tau, _, gain = mb.cell_settle(vdd, temp, f"tau_{cond_name(vdd, temp)}", need_gain)
    final = SETTLE_TAUS * tau
    return final / 100, final, tau, gain


def norton(name, node, value):
    """A node driven through 1 kOhm (a current source): ngspice's convergence test fails on a voltage
    source that feeds only gates at abstol 1e-19."""
    return [f"I{name} 0 {node} {value}", f"R{name} {node} 0 1k"]


def pulse(name, node, vdd, t_on, t_off):
    i = vdd * 1e-3
    return [f"I{name} 0 {node} PWL(0 0 {t_on:.6g} 0 {t_on + EDGE:.6g} {i:.6g} {t_off:.6g} {i:.6g} "
            f"{t_off + EDGE:.6g} 0)", f"R{name} {node} 0 1k"]


def inputs(vdd):
    """Supply and row controls of a read at T_SEL. sel: SEL of a switched row; sels: SEL high throughout."""
    lines = [f"VDD vdd 0 {vdd}", "RBLEED vdd 0 1G"]
    lines += norton("EN", "en", f"{vdd * 1e-3:.6g}")
    lines += norton("SELS", "sels", f"{vdd * 1e-3:.6g}")
    lines += pulse("SEL", "sel", vdd, T_SEL, T_END)
    lines += pulse("RD", "rd", vdd, T_RD, T_END)
    lines += pulse("PRE", "pre_n", vdd, T_RD, T_PRE)
    lines += pulse("STB", "stb", vdd, T_STB, T_END)
    return lines


def row(r, static, columns=True):
    """Row r with its fm_header and wire loads (spice/fm_array.spice); its cells XC<r>_<k> come apart."""
    sel = "sels" if static else "sel"
    return [f"XH{r} vdd 0 en {sel} rd vddc{r} vddr{r} rwl{r} vddrb{r} fm_header",
            f"CVDDC{r} vddc{r} 0 30f", f"CVDDR{r} vddr{r} 0 30f", f"CVDDRB{r} vddrb{r} 0 30f",
            f"CRWL{r} rwl{r} 0 20f"]


def cell(r, k, sk_lines, column=True):
    lines = list(sk_lines)
    lines.append(f"XC{r}_{k} vddc{r} vddr{r} 0 rwl{r} bl{r}_{k} sk{r}_{k} vddrb{r} fm_bitcell")
    if column:
        lines += [f"CBL{r}_{k} bl{r}_{k} 0 30f", f"XQ{r}_{k} vdd 0 bl{r}_{k} pre_n stb q{r}_{k} fm_column"]
    return lines


def header(vdd, temp, mismatch=True):
    text = mb.header(vdd=vdd, temp=temp)
    return text if mismatch else mb.no_mismatch(text)


def ladder_deck(title, vdd, temp, rows, settle, probes=(), mismatch=True):
    """Rows of 16 cells at fixed SK (mV), settled, then read once at T_SEL. rows: [(static, [sk_mv])].
    probes: extra (name, vector) measured at T_SEL - 10 ns (the settled state). Prints q<r>_<k>, and
    vx<r>_<k>, y<r>_<k> and vddr0<r> before SEL, vddrmin<r> in the read window (RD to STB's fall)."""
    lines = [f"* {title}, written by benches/bitcell_rows.py", header(vdd, temp, mismatch).rstrip(),
             OPTIONS, f".include {mb.env('SIGNOFF_NETLIST')}"]
    lines += inputs(vdd)
    save, meas = [], []
    t_pre = T_SEL - 10e-9
    for r, (static, sks) in enumerate(rows):
        lines += row(r, static)
        for k, sk in enumerate(sks):
            lines += cell(r, k, norton(f"SK{r}_{k}", f"sk{r}_{k}", f"{sk * 1e-6:.9g}"))
            save += [f"v(q{r}_{k})", f"v(xc{r}_{k}.vx)", f"v(xc{r}_{k}.y)"]
            meas += [f"meas tran q{r}_{k} find v(q{r}_{k}) at={T_Q:.6g}",
                     f"meas tran vx{r}_{k} find v(xc{r}_{k}.vx) at={t_pre:.6g}",
                     f"meas tran y{r}_{k} find v(xc{r}_{k}.y) at={t_pre:.6g}"]
        save.append(f"v(vddr{r})")
        meas += [f"meas tran vddrmin{r} min v(vddr{r}) from={T_RD:.6g} to={T_END:.6g}",
                 f"meas tran vddr0{r} find v(vddr{r}) at={t_pre:.6g}"]
    for name, vec in probes:
        save.append(vec)
        meas.append(f"meas tran {name} find {vec} at={t_pre:.6g}")
    lines += [".control", "set num_threads=1", f"optran 0 0 0 {settle[0]:.4g} {settle[1]:.4g} 0",
              "save " + " ".join(save), f"tran 1n {T_STOP:.6g} 0 2n"] + meas
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bits_of(fig, r, n, vdd, what):
    out = []
    for k in range(n):
        q = fig.get(f"q{r}_{k}")
        if q is None:
            fail(f"{what}: no Q for cell {r},{k}")
        if 0.2 * vdd < q < 0.8 * vdd:
            fail(f"{what}: Q of cell {r},{k} at {q:.3f} V, between 0.2 and 0.8 VDD")
        out.append(1 if q > vdd / 2 else 0)
    return out


def ladder(center, step):
    return [center + (k - (N - 1) / 2) * step for k in range(N)]


def point_of(sks, bits):
    """The decision point of a ladder (ascending SK, bit 1 above the point): the lowest SK plus the count of
    zeros, in steps, less half a step, which also holds when numerical noise makes a bit or two disagree.
    None and the direction to move (+1 or -1) when every bit is the same."""
    step = sks[1] - sks[0]
    zeros = bits.count(0)
    if zeros == 0:
        return None, -1
    if zeros == len(bits):
        return None, +1
    if bits.index(1) < zeros - 1 or bits[0] == 1:
        order = "mixed"
    else:
        order = "monotonic"
    return sks[0] + (zeros - 0.5) * step, order


def find_points(vdd, temp, kinds, settle, name, probes_of=None, mismatch=True, bound=False):
    """Decision points on rows read at (vdd, temp): kinds is a list of static flags, one row each. Two
    passes, 1 mV then 0.1 mV ladders of 16 cells; a ladder whose bits all agree moves by its own span (up
    to 4 times at 1 mV, twice at 0.1 mV). Returns ({kind: point mV}, {kind: (figures, row, ladder) of its
    0.1 mV read}, info lines). With bound, a row with no point within its ladders gets the far end of
    its last ladder, a bound on its point, and no 0.1 mV read."""
    state = {i: {"step": 1.0, "center": 0.0, "moves": 0} for i in range(len(kinds))}
    done, points, info = {}, {}, []
    deck = 0
    while len(points) < len(kinds):
        todo = [i for i in state if i not in points]
        rows = [(kinds[i], ladder(state[i]["center"], state[i]["step"])) for i in todo]
        deck += 1
        tag = f"{name}_{deck}"
        probes = probes_of(todo) if probes_of else ()
        fig = figures(run(ladder_deck(f"{tag}: decision-point ladders at {vdd} V {temp} C", vdd, temp, rows,
                                      settle, probes, mismatch), tag))
        for r, i in enumerate(todo):
            st = state[i]
            sks = rows[r][1]
            bits = bits_of(fig, r, N, vdd, tag)
            p, how = point_of(sks, bits)
            label = "static" if kinds[i] else "switched"
            info.append(f"{label} row, {st['step']:g} mV ladder {sks[0]:+.2f} to {sks[-1]:+.2f} mV: "
                        f"{''.join(map(str, bits))}")
            if p is None:
                st["moves"] += 1
                if st["moves"] > (4 if st["step"] == 1.0 else 2):
                    if not bound:
                        fail(f"{tag}: no decision point of the {label} row within its ladders")
                    points[i] = sks[-1] if how > 0 else sks[0]
                    info.append(f"{label} row: no decision point within its ladders; its point is beyond "
                                f"{points[i]:+.1f} mV, printed as that bound")
                    continue
                st["center"] += how * N * st["step"]
                continue
            if how == "mixed":
                if st["step"] == 1.0:
                    fail(f"{tag}: the 1 mV ladder of the {label} row is not monotonic: {bits}")
                info.append(f"{label} row: the 0.1 mV ladder is not monotonic (numerical noise); its point "
                            "comes from the count of zeros")
            if st["step"] == 1.0:
                st.update(step=0.1, center=p, moves=0)
            else:
                points[i] = p
                done[i] = (fig, r, sks)
    return points, done, info



SK_MAX = 300.0
VX_NEAR = 0.005
Y_TOL = 0.02
Y_LINEAR = 0.3
MAX_RUNS = 24


def static_deck(title, vdd, temp, nrows, sks, settle, before=(), after=(), mismatch=True):
    """nrows static rows of 16 cells (SEL high, RD low, bitlines precharged), each row with its fm_header and
    wire loads, each cell at its own SK (mV), settled; prints each cell's VX and Y and each row's VDDR."""
    lines = [f"* {title}, written by benches/bitcell_rows.py", header(vdd, temp, mismatch).rstrip(),
             OPTIONS, f".include {mb.env('SIGNOFF_NETLIST')}", f"VDD vdd 0 {vdd}", "RBLEED vdd 0 1G"]
    lines += norton("EN", "en", f"{vdd * 1e-3:.6g}") + norton("SELS", "sels", f"{vdd * 1e-3:.6g}")
    lines += norton("RD", "rd", "0") + norton("BLH", "blh", f"{vdd * 1e-3:.6g}")
    names = []
    for r in range(nrows):
        lines += row(r, True)
        for k in range(N):
            c = f"{r}_{k}"
            lines += cell(r, k, norton(f"SK{c}", f"sk{c}", f"{sks[len(names)] * 1e-6:.9g}"), column=False)
            lines[-1] = lines[-1].replace(f" bl{c} ", " blh ")
            names.append(c)
    lines += [".control", "set num_threads=1"] + list(before)
    lines += [f"optran 0 0 0 {settle[0]:.4g} {settle[1]:.4g} 0", "op"]
    for i in range(0, len(names), 8):
        lines.append("print " + " ".join(f"v(xc{c}.vx) v(xc{c}.y)" for c in names[i:i + 8]))
    lines.append("print " + " ".join(f"v(vddr{r})" for r in range(nrows)))
    lines += list(after) + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_state(out, nrows, what):
    fig = figures(out, r"v\([\w.]+\)")
    vx, y, vddr = [], [], []
    for r in range(nrows):
        if f"v(vddr{r})" not in fig:
            fail(f"{what}: no VDDR of row {r}")
        vddr.append(fig[f"v(vddr{r})"])
        for k in range(N):
            a, b = fig.get(f"v(xc{r}_{k}.vx)"), fig.get(f"v(xc{r}_{k}.y)")
            if a is None or b is None:
                fail(f"{what}: no VX or Y of cell {r},{k}")
            vx.append(a)
            y.append(b)
    return vx, y, vddr


def flip_level(vdd, temp, settle, name):
    """The read's static decision point of the mismatch-free cell at (vdd, temp) on its row (0.1 mV ladder),
    and the settled VX and output Y there, halfway between the two cells whose bits differ, with dVX/dSK
    over the ladder: {point, vx, y, gain}."""
    points, done, info = find_points(vdd, temp, [True], settle, name, mismatch=False)
    fig, r, sks = done[0]
    vx = [fig[f"vx{r}_{k}"] for k in range(N)]
    y = [fig[f"y{r}_{k}"] for k in range(N)]
    z = int(round((points[0] - sks[0]) / (sks[1] - sks[0]) + 0.5))
    z = min(max(z, 1), N - 1)
    mx = sum(sks) / N
    gain = sum((s - mx) * v for s, v in zip(sks, vx)) / sum((s - mx) ** 2 for s in sks) * 1e3
    return dict(point=points[0], vx=(vx[z - 1] + vx[z]) / 2, y=(y[z - 1] + y[z]) / 2, gain=abs(gain),
                info=info)


def solve_offsets(vdd, temp, nrows, settle, level, name, init=None, before=(), after=()):
    """Each cell's static decision offset (mV at SK): the SK at which its settled output Y equals the level
    at which a read of the mismatch-free cell flips (flip_level). Every deck is a settle at fixed SK (a
    settle with a servo on SK took a thousand times longer at 0 C). Per cell: Newton steps on VX with the
    mismatch-free gain while VX is more than VX_NEAR from its level, then bisection or false position on Y
    inside the bracket found so far, until every output lies within Y_TOL of the level in one deck.
    Returns (offsets, last log, decks run)."""
    n = nrows * N
    sk = list(init) if init else [0.0] * n
    lo, hi = [-SK_MAX] * n, [SK_MAX] * n
    flo, fhi = [None] * n, [None] * n
    for it in range(MAX_RUNS):
        tag = f"{name}_{it + 1}"
        out = run(static_deck(f"{tag}: cells at fixed SK, {vdd} V {temp} C", vdd, temp, nrows, sk, settle,
                              before, after), tag)
        vx, y, _ = static_state(out, nrows, tag)
        nxt, left = list(sk), 0
        for i in range(n):
            f = y[i] - level["y"]
            if abs(f) < Y_TOL:
                continue
            left += 1
            if f < 0:
                lo[i], flo[i] = sk[i], f
            else:
                hi[i], fhi[i] = sk[i], f
            if abs(vx[i] - level["vx"]) > VX_NEAR:
                cand = sk[i] + 1e3 * (vx[i] - level["vx"]) / level["gain"]
            elif flo[i] is not None and fhi[i] is not None and max(-flo[i], fhi[i]) < Y_LINEAR:
                cand = lo[i] + (hi[i] - lo[i]) * (-flo[i]) / (fhi[i] - flo[i])
            elif flo[i] is None or fhi[i] is None:
                cand = sk[i] + (0.5 if f < 0 else -0.5)
            else:
                cand = (lo[i] + hi[i]) / 2
            if not lo[i] < cand < hi[i]:
                cand = (lo[i] + hi[i]) / 2
            nxt[i] = cand
        if not left:
            return sk, out, it + 1
        if max(hi[i] - lo[i] for i in range(n)) < 1e-6:
            fail(f"{tag}: a cell's bracket closed without its output reaching the flip level")
        sk = nxt
    fail(f"{name}: {left} cells not within {1e3 * Y_TOL:.0f} mV of the flip level after {MAX_RUNS} decks")


# Offsets row by row: a settle's cost grows with the square of its cells at 0 C (one row of 16 took 1.3 s
# at ss 1.62 V 0 C, four rows 19 s, thirteen rows 5 minutes), so each row is its own deck.
# VX of a settled cell scatters by up to 2 mV (0.1 mV at SK) at ss 1.62 V 0 C, 0.1 mV at tt, from deck to
# deck, whatever the settle's length or reltol: a cell stops once its Newton step is below SK_TOL (the
# step is still taken: its error is the slope's, a few % of it), and a secant over less than SECANT_MIN
# is noise.
SK_TOL = 0.3
SECANT_MIN = 0.5
STEP_MAX = 40.0
ROW_PASSES = 14
DIVIDER = [("m1", "pfet_01v8_lvt"), ("m2", "pfet_01v8_lvt"), ("m3", "nfet_01v8_lvt"), ("m4", "nfet_01v8_lvt")]


def row_seed(r):
    """Row r's own mismatch seed within this run's sample: 100 x the sample's seed + r. Decks of one row
    that differ only in supply, temperature, options or alters draw the same mismatch."""
    m = re.search(r"seed=(\d+)", mb.header())
    if m is None:
        fail("the header has no 'seed=' option (a bench with mismatch needs a sample)")
    return 100 * int(m.group(1)) + r


def delvto(c, dev, model):
    return f"@m.xc{c}.x{dev}.msky130_fd_pr__{model}[delvto]"


def row_deck(title, vdd, temp, r, sks, settle, before=(), after=()):
    """Row r alone, static (SEL high, RD low, bitlines precharged), with its fm_header and wire loads, its
    16 cells at their own SK (mV), at the row's seed; settled, then prints each cell's VX and Y, the row's
    VDDR and each cell's M1-M4 delvto (the draw)."""
    text = static_deck(title, vdd, temp, 1, sks, settle, before, after)
    text, n = re.subn(r"seed=\d+", f"seed={row_seed(r)}", text)
    if n != 1:
        fail(f"{title}: the header has no single 'seed=' option")
    names = [f"0_{k}" for k in range(N)]
    draws = ["print " + " ".join(delvto(c, d, m) for d, m in DIVIDER) for c in names]
    return text.replace("quit\n.endc", "\n".join(draws) + "\nquit\n.endc")


def row_draws(out, what):
    """{(k, device): delvto in V} of a row deck's cells."""
    fig = figures(out, r"@m\.xc0_\d+\.xm\d\.[\w]+\[delvto\]")
    draws = {}
    for k in range(N):
        for d, m in DIVIDER:
            key = delvto(f"0_{k}", d, m)
            if key not in fig:
                fail(f"{what}: no delvto of cell {k}'s {d.upper()}")
            draws[(k, d)] = fig[key]
    return draws


def solve_rows(vdd, temp, nrows, settle, level, name, init=None, before_of=None, after=()):
    """Each cell's static decision offset (mV at SK): the SK at which its settled VX equals the VX at which a
    read of the mismatch-free cell flips (flip_level's vx), nrows rows, one deck per row and pass.
    before_of(r): control lines before the settle of row r. Per cell: Newton steps on VX (the secant slope
    of its last two decks, else the mismatch-free gain), kept inside the bracket found so far, until every
    cell's next step is below SK_TOL; the offset is that last Newton point (the last deck's VX, corrected
    along the slope). A row whose cells are done is
    not run again. The inverter's output is not used: VDDR sags with the crowbar of every cell of the row
    near its trip, so a cell's Y moves with its neighbours' SK.
    Returns (offsets, {row: last log}, {row: draws}, passes)."""
    n = nrows * N
    sk = [float(x) for x in init] if init else [0.0] * n
    lo, hi = [-SK_MAX] * n, [SK_MAX] * n
    prev = [None] * n
    slope0 = -level["gain"] * 1e-3
    logs, draws, offs = {}, {}, [None] * n
    todo = list(range(nrows))
    for p in range(ROW_PASSES):
        def one(r):
            tag = f"{name}_r{r}_{p + 1}"
            before = before_of(r) if before_of else ()
            return run(row_deck(f"{tag}: row {r} at fixed SK, {vdd} V {temp} C", vdd, temp, r,
                                sk[r * N:(r + 1) * N], settle, before, after), tag)
        outs = dict(zip(todo, each(one, todo)))
        left = []
        for r in todo:
            tag = f"{name}_r{r}_{p + 1}"
            vx, _, _ = static_state(outs[r], 1, tag)
            logs[r], draws[r] = outs[r], row_draws(outs[r], tag)
            done = True
            for k in range(N):
                i = r * N + k
                f = vx[k] - level["vx"]
                if f > 0:
                    lo[i] = max(lo[i], sk[i])
                else:
                    hi[i] = min(hi[i], sk[i])
                slope = slope0
                if prev[i] is not None and abs(sk[i] - prev[i][0]) > SECANT_MIN:
                    s = (vx[k] - prev[i][1]) / (sk[i] - prev[i][0])
                    if 0.2 < s / slope0 < 5:
                        slope = s
                step = max(-STEP_MAX, min(STEP_MAX, -f / slope))
                cand = sk[i] + step
                if not lo[i] < cand < hi[i]:
                    cand = (lo[i] + hi[i]) / 2
                if abs(cand - sk[i]) < SK_TOL:
                    offs[i] = cand
                    continue
                done = False
                if hi[i] - lo[i] < 1e-6:
                    fail(f"{tag}: cell {r},{k}'s bracket closed at {sk[i]:+.4f} mV with VX "
                         f"{1e3 * f:+.3f} mV from the flip level")
                prev[i] = (sk[i], vx[k])
                sk[i] = cand
            if not done:
                left.append(r)
        if not left:
            return offs, logs, draws, p + 1
        todo = left
    fail(f"{name}: rows {todo} not within {SK_TOL} mV of the flip level after {ROW_PASSES} passes")
