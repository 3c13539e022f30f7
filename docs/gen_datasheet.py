#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fleckmap import MapError, flips, parse_map  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "fleckmap" / "spec"
CONFIG = ROOT / "signoff" / "fleckmap.toml"
PENDING = ROOT / "signoff" / "pending"
RTL = ROOT / "rtl" / "fm_ctrl.sv"
MACRO = ROOT / "spice" / "fm_macro.spice"
MACRO_BENCH = ROOT / "benches" / "macro_bench.py"
IDLE_BENCH = ROOT / "benches" / "idle.py"
DAC_DECK = ROOT / "benches" / "dac.sp"
LAYOUT_PNG = ROOT / "docs" / "fm_macro_layout.png"
RUN_HINT = "run `signoff run signoff/fleckmap.toml` (or `make check`) first"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# the fleckmap specification, section 6; checked against the corners, the RTL and the benches
SPEC_VDD = (1.62, 1.98)
SPEC_TEMP = (0.0, 70.0)
SPEC_CLK_MHZ = 20.0
SPEC_ROW_US = 3.0

# bench model: figures of the transistor scan; weak_error_pp compares both halves
MODEL_SCAN_FIGURES = {"scan_weak_pct"}
MODEL_AGAINST_SCAN = {"weak_error_pp"}
LOGIC_BENCHES = {"ctrl", "flow"}

# fm_macro's pins as spice/fm_macro.spice orders them (buses grouped)
MACRO_PINS = {
    "VDD": ("supply", "supply of every analog block (operating conditions below)"),
    "VSS": ("supply", "ground; the DAC's middle tap and SK's rest level"),
    "VRP": ("reference", "positive end of the DAC's reference pair (production test)"),
    "VRN": ("reference", "negative end of the DAC's reference pair, symmetric to VRP about VSS"),
    "EN": ("in", "macro enable from the SoC: core headers on, dividers powered and settling (t_wake)"),
    "SEL": ("in", "one-hot row select: powers that row's read header and inverters"),
    "RD": ("in", "read word line of the selected row (RWL = SEL and RD); ends the precharge"),
    "PRE_N": ("in", "bitline precharge, active low; low in power-down (bitlines held at VDD)"),
    "STB": ("in", "column latch strobe: Q holds the bitline's level from STB on"),
    "DEN": ("in", "DAC enable; low opens both reference ends and holds SK at VSS"),
    "TAP": ("in", "one-hot DAC tap onto SK: TAP[{mid}] is 0 mV, TAP[{mid}+k] is +k mV"),
    "Q": ("out", "column latch outputs, one bit a column of the selected row"),
}

# fm_ctrl's pins on the SoC side (rtl/fm_ctrl.sv); the others drive fm_macro's pins of the same names
CTRL_SOC_PINS = {
    "clk": "controller clock",
    "rst_n": "asynchronous reset, active low: DEN low, middle tap; WAIT rises on the first clock after it",
    "start": "rising edge: a read of all 16 rows (a margin scan if scan is high); one given while busy is kept and "
             "served when idle",
    "scan": "with start: run the margin scan (-{scan}, 0, +{scan} mV taps) instead of a normal read",
    "settled": "the SoC's or tester's settling timer; four-phase handshake with wait (asynchronous)",
    "dout": "the row's bits (in a scan: those of the 0 mV pass)",
    "mask": "weak bits of the row: (-{scan} mV pass != 0 mV pass) or (+{scan} mV pass != 0 mV pass); 0 in a "
            "normal read",
    "row": "row number of dout and mask",
    "valid": "one-clock pulse: dout, mask and row are new",
    "busy": "a read, a scan or the wait after reset is running, or a START is kept",
    "wait_o": "WAIT: the dividers settle after reset or a TAP or DEN change; nothing is read until settled",
}

BLOCK_DIAGRAM = r"""
 CLK RST_N START SCAN SETTLED                    EN  VDD VSS VRP VRN (reference pair)
   |                                             |    |           |
 +-v-----------------------------+   TAP[16:0] DEN  +---v-----------v----+
 | fm_ctrl  (SystemVerilog,      |----------------->| fm_dac             |--SK---+ (M4 gate, all cells)
 | rtl/fm_ctrl.sv)               |                  | res_high_po string |       |
 |                               |   SEL[15:0] RD   +--------------------+       |
 |                               |-----------+  +-- EN (from the SoC)            |
 |                               |           v  v                                v
 |                               |   16 x fm_header --VDDC VDDR VDDRB RWL--> fm_array: 16 x 16 fm_bitcell
 |                               |   (pfet_01v8 headers, RWL driver)             | BL[15:0]
 |                               |  PRE_N STB                                    v
 |                               |------------------------------> 16 x fm_column (precharge + latch)
 |  DOUT[15:0] MASK[15:0] ROW    |<-------------------- Q[15:0] -----------------+
 |  VALID BUSY WAIT              |
 +-------------------------------+
"""


class DatasheetError(Exception):
    pass


@dataclass
class Value:
    where: str
    text: str
    value: float
    unit: str
    netlist: str
    line: int


# --- inputs ------------------------------------------------------------------------------------------

def read_values(path):
    """values.csv as {row: [Value, ...]} in file order; any unparsed line fails."""
    if not path.is_file():
        raise DatasheetError(f"no values file at {path}: {RUN_HINT}")
    with open(path, newline="", encoding="utf-8") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: line 1: expected the header {','.join(VALUES_HEADER)}")
    out = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number}: {len(fields)} fields, expected "
                                 f"{len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        if not row or not where:
            raise DatasheetError(f"{path}: line {number}: empty row or where")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: the value {text!r} of row {row} is not a number")
        out.setdefault(row, []).append(Value(where, text, value, unit, netlist, number))
    return out


def load_config(path):
    """The configuration with its included limits: spec rows (each with the file that sets it), benches,
    corners and the cells that have a layout."""
    data = tomllib.loads(path.read_text())
    include = data.get("include", [])
    parts = [(ROOT / p, tomllib.loads((ROOT / p).read_text())) for p in
             ([include] if isinstance(include, str) else include)] + [(path, data)]
    specs, benches, corners, drawn = [], {}, [], set()
    for source, part in parts:
        for spec in part.get("spec", []):
            specs.append({**spec, "source": source})
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        corners += part.get("corner", [])
        library = part.get("library", {})
        if library.get("layout"):
            drawn |= set(library.get("cells", []))
        for cell in part.get("cell", []):
            if cell.get("layout"):
                drawn.add(cell["name"])
            elif "layout" in cell:
                drawn.discard(cell["name"])
    return specs, benches, corners, drawn


def read_pending(path):
    """signoff/pending as [(key, reason)]."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: line {number}: a key without a reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def pending_reason(pending, name, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatch(name, parts[0]) and parts[2] == row:
            return reason
    return None


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class Log:
    """A bench run's log: its `name = value` figures, info lines and bit maps."""

    def __init__(self, path):
        self.path = path
        self.lines = path.read_text(errors="replace").splitlines()

    def figure(self, name):
        """The last value printed under name, None if it is not printed; an unparsed value fails."""
        found = None
        for number, line in enumerate(self.lines, start=1):
            m = FIGURE.match(line)
            if m and m.group(1) == name:
                try:
                    found = float(m.group(2))
                except ValueError:
                    raise DatasheetError(f"{self.path}: line {number}: {name} = {m.group(2)!r} is not a "
                                         "number")
                if not math.isfinite(found):
                    raise DatasheetError(f"{self.path}: line {number}: {name} = {m.group(2)!r} is not finite")
        return found

    def info(self, prefix):
        for line in self.lines:
            if line.startswith(f"info: {prefix}"):
                return line[len(f"info: {prefix}"):].strip()
        return None

    def maps(self):
        """{title: bits} of every `map TITLE:` block (16 lines of 16 bits); a garbled map fails."""
        out = {}
        for i, line in enumerate(self.lines):
            m = re.match(r"^map (.+):$", line)
            if m:
                text = "\n".join(self.lines[i + 1:i + 17]) + "\n"
                try:
                    out[m.group(1)] = parse_map(text, f"{self.path}: map {m.group(1)!r} from line {i + 2}")
                except MapError as err:
                    raise DatasheetError(str(err)) from err
        return out


def run_log(spec_dir, bench, where, benches):
    """The log of one run of a bench (command.log of a command, run.log of a deck), or None."""
    folder = spec_dir / bench / where.replace(" ", "_")
    b = benches.get(bench, {})
    names = ["command.log"] if "command" in b else ["run.log"] if "deck" in b else ["command.log", "run.log"]
    for name in names:
        if (folder / name).is_file():
            return folder / name
    return None


def bench_runs(spec_dir, bench):
    """(where, folder) of every run folder of a bench, by name."""
    root = spec_dir / bench
    if not root.is_dir():
        return []
    return [(d.name.replace("_sample_", " sample "), d) for d in sorted(root.iterdir()) if d.is_dir()]


def source_constants(path, names):
    """NAME = number lines of a Python source, for the names asked; a missing one fails."""
    text = path.read_text()
    out = {}
    for name in names:
        m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not m:
            raise DatasheetError(f"{path}: no line `{name} = number`")
        out[name] = float(m.group(1))
    return out


def rtl_params(path):
    """fm_ctrl's parameters and localparams (integers, sums of earlier ones) and its ports."""
    text = path.read_text()
    params = {}
    for m in re.finditer(r"\b(?:parameter|localparam)\s+int\s+(\w+)\s*=\s*([\w\s+\-]+?)\s*[,;)/]", text):
        expr = m.group(2)
        for name, value in params.items():
            expr = re.sub(rf"\b{name}\b", str(value), expr)
        if not re.fullmatch(r"[\d\s+\-]+", expr):
            raise DatasheetError(f"{path}: parameter {m.group(1)} = {m.group(2)!r} is not read")
        params[m.group(1)] = eval(expr)  # digits, + and - only
    ports = []
    for m in re.finditer(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*(?://\s*(.*))?$",
                         text, re.M):
        width = int(m.group(2)) - int(m.group(3)) + 1 if m.group(2) else 1
        ports.append((m.group(4), m.group(1), width, m.group(2), m.group(3)))
    for need in ("ROW_CLKS", "N_RD", "STB_AT", "TAP_MID", "SCAN_MV"):
        if need not in params:
            raise DatasheetError(f"{path}: no parameter {need}")
    return params, ports


def macro_ports(path):
    """fm_macro's ports in order, buses grouped as (name, hi, lo)."""
    m = re.search(r"^\.subckt fm_macro\s+(.*)$", path.read_text(), re.M | re.I)
    if not m:
        raise DatasheetError(f"{path}: no .subckt fm_macro")
    out = []
    for port in m.group(1).split():
        b = re.fullmatch(r"([A-Za-z_]+?)(\d+)", port)
        name, index = (b.group(1), int(b.group(2))) if b else (port, None)
        if out and index is not None and out[-1][0] == name and out[-1][2] == index + 1:
            out[-1] = (name, out[-1][1], index)
        else:
            out.append((name, index, index))
    return out


# --- rows ----------------------------------------------------------------------------------------------

def level_of(spec, benches, drawn):
    """Whether a row's figure comes from the model, the schematic or the extracted layout."""
    bench, _, figure = spec["figure"].partition(".")
    if bench == "model_fit":
        return "model"
    if bench == "model":
        if figure in MODEL_AGAINST_SCAN:
            return "model against extracted"
        return "extracted" if figure in MODEL_SCAN_FIGURES else "model"
    if bench in LOGIC_BENCHES:
        return "RTL"
    if bench not in benches:
        return "layout" if figure in ("area_um2", "width_um", "height_um") else "no bench yet"
    # a row that names its block is on that block's netlist (a bitcell row runs the schematic cell beside the
    # drawn header); otherwise on the extraction if the bench holds any drawn block
    if "cell" in spec:
        return "extracted" if spec["cell"] in drawn else "schematic"
    cells = benches[bench].get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    return "extracted" if drawn & set(cells) else "schematic"


def worst_of(spec, values):
    """The value nearest a limit or beyond it (the largest if the row has none); the first on a tie."""
    lo, hi = spec.get("min"), spec.get("max")

    def margin(v):
        m = [x for x in ((v - lo) if lo is not None else None, (hi - v) if hi is not None else None)
             if x is not None]
        return min(m) if m else -v
    return min(values, key=lambda v: margin(v.value))


def holds(spec, v):
    return ((spec.get("min") is None or v >= spec["min"]) and (spec.get("max") is None or v <= spec["max"]))


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if hi is not None:
        return f"at most {hi:g}"
    if lo is not None:
        return f"at least {lo:g}"
    return "none"


def results(specs, values, benches, drawn, pending, spec_dir, report):
    """One line a spec row, with its worst value, level, status and the log that printed it."""
    rows = []
    for spec in specs:
        name = spec["name"]
        got = values.get(name, [])
        reason = pending_reason(pending, "fleckmap", name)
        r = {"spec": spec, "name": name, "level": level_of(spec, benches, drawn), "pending": reason,
             "limit": limit_text(spec), "unit": spec.get("unit", ""), "values": got,
             "set_by": "lock" if spec["source"].name.endswith(".limits.toml") else "project"}
        if got:
            w = worst_of(spec, got)
            r["worst"], r["where"] = w, w.where
            ok = all(holds(spec, v.value) for v in got)
            r["status"] = ("met" if ok else "missed") + (" (stretch)" if spec.get("stretch") else "")
            log = run_log(spec_dir, spec["figure"].split(".")[0], w.where, benches)
            r["log"] = str(log.relative_to(spec_dir)) if log else "no log"
        else:
            r["worst"], r["where"], r["log"] = None, "", ""
            r["status"] = "not measured"
            if name in report:
                r["status"] += f" ({report[name]})"
        rows.append(r)
    known = {s["name"] for s in specs}
    for name, got in values.items():
        if name not in known:
            w = max(got, key=lambda v: v.value)
            rows.append({"spec": {"name": name, "about": "", "figure": "?"}, "name": name, "level": "?",
                         "pending": None, "limit": "not in the configuration", "unit": got[0].unit,
                         "values": got, "worst": w, "where": w.where, "log": "", "set_by": "none",
                         "status": "no limit: the row is not in signoff/fleckmap.toml"})
    return rows


def read_report(spec_dir):
    """{row: text} of the spec check's items in report.json beside spec/, for rows with no value."""
    path = spec_dir.parent / "report.json"
    if not path.is_file():
        return {}
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
    except (KeyError, ValueError) as err:
        raise DatasheetError(f"{path}: not a signoff report ({err.__class__.__name__}: {err})")
    return {i["name"]: i.get("text", "") for i in items if i.get("status") != "pass"}


# --- plots ---------------------------------------------------------------------------------------------

def save(fig, path, run_name):
    fig.text(0.995, 0.005, f"run: {run_name}", ha="right", va="bottom", fontsize=6, color="0.4")
    fig.savefig(path, dpi=90, metadata={"Software": None})
    plt.close(fig)


def plot_timing(path, run_name, p, clk_ns):
    n_rd, stb = p["N_RD"], p["STB_AT"]
    end = stb + 4
    t = [k for k in range(end + 1)]
    fig, ax = plt.subplots(figsize=(7.5, 3.2))
    waves = [
        ("clk", None),
        ("SEL[r]", [(0, 1), (stb + 1, 0)]),
        ("PRE_N", [(0, 0), (n_rd, 1), (stb + 2, 0)]),
        ("RD (RWL)", [(n_rd, 1), (stb + 1, 0)]),
        ("STB", [(stb, 1), (stb + 1, 0)]),
        ("VALID", [(stb + 2, 1), (stb + 3, 0)]),
    ]
    for i, (name, edges) in enumerate(waves):
        y0 = (len(waves) - 1 - i) * 1.5
        if edges is None:
            xs, ys = [], []
            for k in range(-1, end + 1):
                xs += [k, k, k + 0.5, k + 0.5]
                ys += [0, 1, 1, 0]
        else:
            level = 1 if name == "PRE_N" and edges[0][0] > 0 else 0
            xs, ys = [-1], [level]
            for k, v in edges:
                xs += [k, k]
                ys += [level, v]
                level = v
            xs.append(end + 1)
            ys.append(level)
        ax.plot(xs, [y0 + 0.9 * y for y in ys], color="k", lw=1.2)
        ax.text(-1.3, y0 + 0.45, name, ha="right", va="center", fontsize=9)
    for k, label in ((0, "0"), (n_rd, str(n_rd)), (stb, str(stb)), (stb + 1, str(stb + 1))):
        ax.axvline(k, color="tab:blue", lw=0.6, ls=":")
        ax.text(k, -0.5, f"clock {label}", ha="center", fontsize=7, color="tab:blue")
    ax.set_xlim(-1, end + 1)
    ax.set_ylim(-0.8, len(waves) * 1.5)
    ax.axis("off")
    ax.set_title(f"Row read: {p['ROW_CLKS']} clocks of {clk_ns:g} ns a row (rtl/fm_ctrl.sv); "
                 f"next SEL at clock {p['ROW_CLKS']}", fontsize=9)
    fig.subplots_adjust(left=0.13, right=0.98, top=0.9, bottom=0.05)
    save(fig, path, run_name)


def plot_offsets(path, run_name, mc, scan_mv):
    fig, ax = plt.subplots(figsize=(6.5, 3.2))
    drawn_hist = False
    for where, d in mc:
        if d.get("offsets"):
            ax.hist(d["offsets"], bins=30, histtype="step", density=True, label=f"{where}: cells")
            drawn_hist = True
        mu, sg = d["mean"], d["sigma"]
        xs = [mu + sg * (-4 + 8 * i / 200) for i in range(201)]
        ys = [math.exp(-0.5 * ((x - mu) / sg) ** 2) / (sg * math.sqrt(2 * math.pi)) for x in xs]
        ax.plot(xs, ys, label=f"{where}: normal, mean {mu:+.3f} mV, sigma {sg:.3f} mV")
    ax.axvspan(-scan_mv, scan_mv, color="0.85", label=f"+-{scan_mv} mV: masked by the scan")
    ax.set_xlabel("cell decision offset at SK (mV)")
    ax.set_ylabel("density (1/mV)")
    ax.set_ylim(0, 1.5 * ax.get_ylim()[1])
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title("Offset distribution (bitcell_mc)" + ("" if drawn_hist else ": normal curves from the "
                                                       "printed mean and sigma"), fontsize=9)
    fig.tight_layout()
    save(fig, path, run_name)


def plot_flips(path, run_name, table, extremes):
    cols = list(table)
    fig, ax = plt.subplots(figsize=(max(5.0, 0.75 * len(cols) + 1.8), 0.45 * len(extremes) + 1.6))
    for j, where in enumerate(cols):
        for i, ex in enumerate(extremes):
            cell = table[where].get(ex, "no map")
            color = "0.9" if isinstance(cell, str) else ("#d8f0d8" if cell == 0 else "#f6c48a")
            ax.add_patch(plt.Rectangle((j, i), 1, 1, facecolor=color, edgecolor="white"))
            ax.text(j + 0.5, i + 0.5, str(cell), ha="center", va="center", fontsize=8 if isinstance(cell, int)
                    else 6)
    ax.set_xlim(0, len(cols))
    ax.set_ylim(len(extremes), 0)
    ax.set_xticks([j + 0.5 for j in range(len(cols))])
    ax.set_xticklabels([w.replace(" sample ", "\nsample ") for w in cols], fontsize=7)
    ax.set_yticks([i + 0.5 for i in range(len(extremes))])
    ax.set_yticklabels(extremes, fontsize=8)
    ax.tick_params(length=0)
    ax.set_title("Unmasked flips against enrollment, each extreme read (flips bench)", fontsize=9)
    fig.tight_layout()
    save(fig, path, run_name)


def plot_weak(path, run_name, sweeps, points, normals, limit, scan_mv):
    fig, ax = plt.subplots(figsize=(6.5, 3.4))
    top = 0
    for where, sweep in sweeps:
        xs = sorted(sweep)
        ax.plot(xs, [sweep[x] for x in xs], marker="o", ms=3, label=f"model, {where}")
        top = max(top, max(sweep.values()))
    for where, mu, sg in normals:
        xs = [8 * i / 80 for i in range(81)]
        # the share of a normal offset inside +-x
        s2 = sg * math.sqrt(2)
        ys = [50 * (math.erf((x - mu) / s2) - math.erf((-x - mu) / s2)) for x in xs]
        ax.plot(xs, ys, ls="--", lw=0.9, label=f"normal offsets of bitcell_mc {where}")
        top = max(top, max(ys))
    for where, v in points:
        ax.plot([scan_mv], [v], marker="s", ls="none", label=f"transistors, flips {where}: {v:g} %")
        top = max(top, v)
    if limit is not None:
        ax.plot([scan_mv], [limit], marker="_", ms=20, color="tab:red", ls="none",
                label=f"limit at +-{scan_mv} mV: {limit:g} %")
        top = max(top, limit)
    ax.set_xlim(0, 8.5)
    ax.set_ylim(0, 1.15 * top if top else 1)
    ax.set_xlabel("scan margin, +- mV at SK")
    ax.set_ylabel("weak bits (%)")
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title("Weak fraction against margin", fontsize=9)
    fig.tight_layout()
    save(fig, path, run_name)


def plot_dac(path, run_name, dac, step_lo, step_hi):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2), gridspec_kw={"width_ratios": [1.1, 1]})
    for where, d in dac:
        a1.plot([0, 16], [d["tap0_mv"], d["tap16_mv"]], marker="o", ms=3, lw=0.8, label=where)
    a1.set_xlabel("TAP index (8: 0 mV)")
    a1.set_ylabel("SK (mV), DEN high")
    a1.set_title("End taps; the deck prints no inner tap", fontsize=8)
    a1.legend(fontsize=6, ncol=2)
    names = [w for w, _ in dac]
    for j, (where, d) in enumerate(dac):
        a2.plot([j, j], [d["step_mv_min"], d["step_mv_max"]], color="tab:blue", lw=2, marker="_", ms=10)
    for lim in (step_lo, step_hi):
        if lim is not None:
            a2.axhline(lim, color="tab:red", ls="--", lw=0.8)
    a2.set_xticks(range(len(names)))
    a2.set_xticklabels([n.replace(" sample ", "\ns") for n in names], fontsize=6)
    a2.set_ylabel("step between taps (mV)")
    a2.set_title("Smallest to largest step; limits dashed", fontsize=8)
    fig.tight_layout()
    save(fig, path, run_name)


# --- the datasheet -------------------------------------------------------------------------------------

def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c).replace("|", "\\|") for c in row) + " |" for row in rows]
    return "\n".join(out)


def corner_text(c):
    return f"{c['name']} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)"


def where_sort_key(order):
    def key(where):
        corner, _, sample = where.partition(" sample ")
        return (order.index(corner) if corner in order else len(order), corner, int(sample or 0))
    return key


def git_stamp(path):
    try:
        out = subprocess.run(["git", "log", "-1", "--format=%h %cd", "--date=format-local:%Y-%m-%d %H:%M",
                              "--", str(path)], cwd=ROOT, capture_output=True, text=True,
                             env={"TZ": "UTC", "PATH": "/usr/bin:/bin"})
    except OSError:
        return None
    return out.stdout.strip() or None


def tree_commit():
    """The project's commit, with "+ changes" when its tracked files differ from it; "unknown" without git."""
    env = {"TZ": "UTC", "PATH": "/usr/bin:/bin"}
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              env=env)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, env=env)
    except OSError:
        return "unknown"
    if head.returncode != 0 or not head.stdout.strip():
        return "unknown"
    return head.stdout.strip() + (" + changes" if dirty.stdout.strip() else "")


def generate(spec_dir, out_dir, config=CONFIG, pending_path=PENDING):
    values_path = spec_dir / "values.csv"
    values = read_values(values_path)
    stamp = datetime.fromtimestamp(values_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    # F5: the run by its date, time and commit, never by the folder of the machine that made it
    run_name = f"the signoff run of {stamp}, commit {tree_commit()}"
    specs, benches, corners, drawn = load_config(config)
    pending = read_pending(pending_path)
    report = read_report(spec_dir)
    params, ports = rtl_params(RTL)
    mbc = source_constants(MACRO_BENCH, ["CLK_NS", "ROW_CLKS", "STB_PRODUCTION", "VREF", "WAIT_FACTOR"])
    notes = []

    # conditions: the specification's, held against the corners, the RTL and the benches
    by_name = {c["name"]: c for c in corners}
    order = [c["name"] for c in corners]
    vdds = [c["vdd"] for c in corners]
    temps = [c["temp"] for c in corners]
    if (min(vdds), max(vdds)) != SPEC_VDD or (min(temps), max(temps)) != SPEC_TEMP:
        raise DatasheetError(f"the corners span {min(vdds)}-{max(vdds)} V and {min(temps)}-{max(temps)} C, "
                             f"not the specification's {SPEC_VDD} V and {SPEC_TEMP} C")
    clk_ns = mbc["CLK_NS"]
    row_us = params["ROW_CLKS"] * clk_ns / 1000
    if abs(1000 / clk_ns - SPEC_CLK_MHZ) > 1e-9 or abs(row_us - SPEC_ROW_US) > 1e-9:
        raise DatasheetError(f"benches/macro_bench.py's clock ({clk_ns} ns) and rtl/fm_ctrl.sv's ROW_CLKS "
                             f"({params['ROW_CLKS']}) are not the specification's {SPEC_CLK_MHZ:g} MHz and "
                             f"{SPEC_ROW_US:g} us a row")
    if mbc["ROW_CLKS"] != params["ROW_CLKS"] or mbc["STB_PRODUCTION"] != params["STB_AT"]:
        raise DatasheetError("benches/macro_bench.py's ROW_CLKS or STB_PRODUCTION differs from "
                             "rtl/fm_ctrl.sv")
    dac_params = dict(re.findall(r"\b(vrefp|vrefn)=([-+0-9.eE]+)", DAC_DECK.read_text()))
    enroll = next((c for c in corners if c["process"] == "tt"), None)
    if enroll is None:
        raise DatasheetError("no tt corner in the configuration")

    rows = results(specs, values, benches, drawn, pending, spec_dir, report)
    spec_by_figure = {s["figure"]: s for s in specs}
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []

    # plot: timing
    plot_timing(out_dir / "fm_read_timing.png", run_name, params, clk_ns)
    written.append("fm_read_timing.png")

    # plot: offsets (bitcell_mc)
    mc = []
    for where, folder in bench_runs(spec_dir, "bitcell_mc"):
        if not (folder / "command.log").is_file():
            notes.append(f"bitcell_mc {where}: no command.log")
            continue
        log = Log(folder / "command.log")
        mu, sg = log.figure("offset_mean_mv"), log.figure("offset_sigma_mv")
        if mu is None or sg is None:
            notes.append(f"bitcell_mc {where}: offset_mean_mv or offset_sigma_mv not printed")
            continue
        offs = log.info("offsets_mv")
        d = {"mean": mu, "sigma": sg}
        if offs is not None:
            try:
                d["offsets"] = [float(x) for x in offs.split()]
            except ValueError:
                raise DatasheetError(f"{log.path}: the info line offsets_mv holds a value that is not a "
                                     "number")
        mc.append((where, d))
    mc.sort(key=lambda x: where_sort_key(order)(x[0]))
    has_offsets = any("offsets" in d for _, d in mc)
    if mc:
        plot_offsets(out_dir / "fm_offsets.png", run_name, mc, params["SCAN_MV"])
        written.append("fm_offsets.png")
    else:
        notes.append("no bitcell_mc log: the offset plot is not drawn")

    # plot: flips against corner and extreme
    flip_rows = [s for s in specs if s["figure"].startswith("flips.")]
    wheres = {v.where for s in flip_rows for v in values.get(s["name"], [])}
    wheres |= {w for w, _ in bench_runs(spec_dir, "flips")}
    flip_table, extremes, flip_notes = {}, set(), []
    for where in sorted(wheres, key=where_sort_key(order)):
        path = run_log(spec_dir, "flips", where, benches)
        flip_table[where] = {}
        if path is None:
            flip_notes.append(f"flips {where}: no log")
            continue
        log = Log(path)
        maps = log.maps()
        reads = {t: b for t, b in maps.items() if t.startswith("read_")}
        if "enrollment" not in maps or "mask" not in maps:
            flip_notes.append(f"flips {where}: the log holds no enrollment or mask map")
            for t in reads:
                flip_table[where][t] = "no map"
            continue
        counts = {}
        for t, bits in reads.items():
            counts[t] = flips(maps["enrollment"], maps["mask"], [bits])[1]
        flip_table[where] = counts
        extremes |= set(counts)
        printed = log.figure("flips_unmasked")
        if printed is not None and counts and len(counts) == 4 and max(counts.values()) != printed:
            raise DatasheetError(f"{path}: flips_unmasked = {printed:g}, but the maps give "
                                 f"{max(counts.values())} in the worst read")
        if len(reads) < 4:
            flip_notes.append(f"flips {where}: {len(reads)} extreme maps in the log, expected 4")

    def extreme_key(t):
        m = re.fullmatch(r"read_(\d+)p(\d+)V_(\d+)C", t)
        return (float(f"{m.group(1)}.{m.group(2)}"), int(m.group(3))) if m else (9e9, 0)

    def extreme_label(t):
        m = re.fullmatch(r"read_(\d+)p(\d+)V_(\d+)C", t)
        return f"{m.group(1)}.{m.group(2)} V, {m.group(3)} C" if m else t
    ext_sorted = sorted(extremes, key=extreme_key)
    if flip_table and ext_sorted:
        shown = {w: {extreme_label(t): c for t, c in cells.items()} for w, cells in flip_table.items()}
        for w in shown:
            if not shown[w]:
                shown[w] = {extreme_label(t): "no log" for t in ext_sorted}
        plot_flips(out_dir / "fm_flips.png", run_name, shown, [extreme_label(t) for t in ext_sorted])
        written.append("fm_flips.png")
    else:
        flip_notes.append("no flips log with maps: the flips plot is not drawn")

    # plot: weak fraction against margin
    weak_spec = spec_by_figure.get("flips.weak_pct")
    weak_corners = weak_spec.get("corners", ["tt"]) if weak_spec else ["tt"]
    sweeps, points, model_notes = [], [], []
    for where, folder in bench_runs(spec_dir, "model"):
        if not (folder / "command.log").is_file():
            model_notes.append(f"model {where}: no command.log")
            continue
        log = Log(folder / "command.log")
        sweep = {}
        for k in range(1, 9):
            v = log.figure(f"sweep_weak_pct_m{k}")
            if v is not None:
                sweep[k] = v
        if sweep:
            sweeps.append((where, sweep))
        if len(sweep) != 8:
            model_notes.append(f"model {where}: {len(sweep)} of the 8 sweep points printed")
    for where in sorted(flip_table, key=where_sort_key(order)):
        if where.split(" sample ")[0] in weak_corners:
            path = run_log(spec_dir, "flips", where, benches)
            v = Log(path).figure("weak_pct") if path else None
            if v is not None:
                points.append((where, v))
    normals = [(w, d["mean"], d["sigma"]) for w, d in mc]
    plot_weak(out_dir / "fm_weak_margin.png", run_name, sweeps, points, normals,
              weak_spec.get("max") if weak_spec else None, params["SCAN_MV"])
    written.append("fm_weak_margin.png")

    # plot: DAC
    dac, dac_notes = [], []
    need = ("tap0_mv", "tap16_mv", "step_mv_min", "step_mv_max", "inl_mv")
    for where, folder in bench_runs(spec_dir, "dac"):
        path = run_log(spec_dir, "dac", where, benches)
        if path is None:
            dac_notes.append(f"dac {where}: no log")
            continue
        log = Log(path)
        d = {k: log.figure(k) for k in need}
        missing = [k for k, v in d.items() if v is None]
        if missing:
            dac_notes.append(f"dac {where}: {', '.join(missing)} not printed")
            continue
        dac.append((where, d))
    dac.sort(key=lambda x: where_sort_key(order)(x[0]))
    if dac:
        lo = spec_by_figure.get("dac.step_mv_min", {}).get("min")
        hi = spec_by_figure.get("dac.step_mv_max", {}).get("max")
        plot_dac(out_dir / "fm_dac.png", run_name, dac, lo, hi)
        written.append("fm_dac.png")
    else:
        dac_notes.append("no dac log with its end taps: the DAC plot is not drawn")

    # --- the text ---
    md = []
    md.append(f"Generated by docs/gen_datasheet.py from {run_name}; edit the generator, not this file.")
    md.append("")
    md.append("# fleckmap datasheet")
    md.append("")
    scan = params["SCAN_MV"]
    md.append("fleckmap is a 256-bit chip-identity macro (a physical unclonable function) on SKY130 for "
              "a low-power SoC. It is read like a 16 x 16 ROM, but each bit comes from transistor mismatch "
              "in a 4T subthreshold voltage divider. The dividers stay powered while EN is high; a row read "
              "powers only that row's inverters and read path. A resistor-string skew DAC shifts every "
              f"divider by a known offset, so that a margin scan (-{scan}, 0, +{scan} mV) run once in "
              "production test marks the weak bits as public helper data (MASK). The controller fm_ctrl "
              "sequences reads and the scan.")
    md.append("")
    md.append(f"Every figure below comes from the run named on the first line (values.csv and the bench logs "
              f"beside it), limits from signoff/fleckmap.limits.toml (lock) and signoff/fleckmap.toml "
              f"(project), and conditions from the fleckmap specification, section 6.")
    md.append("")
    md.append("## Block diagram")
    md.append("")
    md.append("```" + BLOCK_DIAGRAM + "```")
    md.append("")

    # pins
    md.append("## Pins")
    md.append("")
    got = macro_ports(MACRO)
    names = [n for n, _, _ in got]
    if set(names) != set(MACRO_PINS) or len(names) != len(MACRO_PINS):
        raise DatasheetError(f"{MACRO}: fm_macro's pins {names} are not those the generator describes "
                             f"{list(MACRO_PINS)}")
    md.append("fm_macro (spice/fm_macro.spice):")
    md.append("")
    md.append(table(["pin", "kind", "function"],
                    [(n if hi is None else f"{n}[{hi}:{lo}]", MACRO_PINS[n][0],
                      MACRO_PINS[n][1].format(mid=params["TAP_MID"])) for n, hi, lo in got]))
    md.append("")
    soc = [p for p in ports if p[0] in CTRL_SOC_PINS]
    if {p[0] for p in soc} != set(CTRL_SOC_PINS):
        raise DatasheetError(f"{RTL}: fm_ctrl lacks the SoC-side ports "
                             f"{sorted(set(CTRL_SOC_PINS) - {p[0] for p in soc})}")
    macro_side = [p[0] for p in ports if p[0] not in CTRL_SOC_PINS]
    md.append("fm_ctrl, SoC side (rtl/fm_ctrl.sv; its other ports, " + ", ".join(macro_side) +
              ", drive the fm_macro pins of the same names):")
    md.append("")
    md.append(table(["pin", "direction", "width", "function"],
                    [("wait (wait_o)" if n == "wait_o" else (n if w == 1 else f"{n}[{hi}:{lo}]"), d, w,
                      CTRL_SOC_PINS[n].format(scan=params["SCAN_MV"])) for n, d, w, hi, lo in soc]))
    md.append("")

    # conditions
    md.append("## Operating conditions")
    md.append("")
    hot = max(corners, key=lambda c: (c["temp"], c["vdd"]))
    cold = min(corners, key=lambda c: (c["temp"], c["vdd"]))
    md.append(table(["condition", "value", "source"], [
        ("supply VDD", f"{SPEC_VDD[0]:g} to {SPEC_VDD[1]:g} V", "specification, section 6; corners "
         f"{cold['name']} and {hot['name']}"),
        ("temperature", f"{SPEC_TEMP[0]:g} to {SPEC_TEMP[1]:g} C", "specification, section 6"),
        ("clock", f"{1000 / clk_ns:g} MHz ({clk_ns:g} ns)",
         "specification, section 6; benches/macro_bench.py"),
        ("row period", f"{params['ROW_CLKS']} clocks = {row_us:g} us", "rtl/fm_ctrl.sv ROW_CLKS"),
        ("enrollment", f"{enroll['vdd']:g} V, {enroll['temp']:g} C at each process corner",
         "specification, section 1"),
        ("DAC reference pair VRP / VRN", f"{mbc['VREF']:+g} / {-mbc['VREF']:+g} V in the reading benches; "
         f"{dac_params.get('vrefp', '?')} / {dac_params.get('vrefn', '?')} V in benches/dac.sp",
         "bench condition (a production-test reference)"),
    ]))
    md.append("")
    md.append("Corners of the sign-off (signoff/fleckmap.limits.toml):")
    md.append("")
    md.append(table(["corner", "process", "VDD (V)", "temperature (C)", "resistors, capacitors"],
                    [(c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
                      f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}") for c in corners]))
    md.append("")

    # timing
    n_rd, stb = params["N_RD"], params["STB_AT"]
    md.append("## Read and scan timing")
    md.append("")
    md.append(f"![Row read timing](fm_read_timing.png)")
    md.append("")
    md.append(f"Read: one row every {params['ROW_CLKS']} clocks ({row_us:g} us at {1000 / clk_ns:g} MHz). "
              f"SEL[r] rises and precharge runs from clock 0; RD rises and precharge ends at clock {n_rd}; "
              f"STB at clock {stb}; SEL, RD and STB fall at clock {stb + 1}; precharge restarts at clock {stb + 2}, "
              f"once the latches are closed; DOUT, "
              f"MASK and ROW are new with a one-clock VALID at clock {stb + 2} (rtl/fm_ctrl.sv: N_RD {n_rd}, "
              f"STB_AT {stb}). The read header then discharges VDDR.")
    md.append("")
    md.append("Reset (RST_N) drops DEN and sets the middle tap; WAIT rises on the first clock after it and "
              "nothing is read until SETTLED answers, as below. A START given meanwhile, or in any later "
              "wait, is kept and served when the controller is idle; a normal read has no wait of its own.")
    md.append("")
    md.append("Scan (START with SCAN high): three passes over all 16 rows at TAP index "
              f"{params['TAP_MID'] - params['SCAN_MV']}, {params['TAP_MID']} and "
              f"{params['TAP_MID'] + params['SCAN_MV']} (-{params['SCAN_MV']}, 0, +{params['SCAN_MV']} mV). "
              "TAP and DEN change only while no row is selected; after each change WAIT rises and nothing is "
              "read until SETTLED goes low and then high again (the SoC's or tester's timer, at least "
              f"{mbc['WAIT_FACTOR']:g} x t_settle, the wait of the benches):")
    md.append("")
    md.append("```\n"
              f"RST_N       DEN=0 TAP=0   WAIT..SETTLED  (after each reset)\n"
              f"START+SCAN  DEN=1 TAP=-{scan}  WAIT..SETTLED  16 rows (pass -{scan})\n"
              f"            TAP=0         WAIT..SETTLED  16 rows (pass 0)\n"
              f"            TAP=+{scan}        WAIT..SETTLED  16 rows (pass +{scan}): DOUT = pass 0,\n"
              f"                                         MASK = (p-{scan} != p0) | (p+{scan} != p0), VALID a row\n"
              f"            DEN=0 TAP=0   WAIT..SETTLED  BUSY falls\n"
              "```")
    md.append("")

    # wake and settle
    md.append("## Wake-up and settling")
    md.append("")
    md.append("The dividers run on femtoamps to picoamps: after EN rises the SoC waits t_wake before START, "
              "and after each DAC step the scan waits for SETTLED (t_settle). Rows bitcell_wake_time and "
              "bitcell_settle_time (bitcell_wake bench, a row with its header):")
    md.append("")
    wake_rows = []
    for r in rows:
        if r["name"] in ("bitcell_wake_time", "bitcell_settle_time"):
            label = "t_wake" if r["name"] == "bitcell_wake_time" else "t_settle"
            if r["values"]:
                for v in r["values"]:
                    c = by_name.get(v.where.split(" sample ")[0])
                    wake_rows.append((label, corner_text(c) if c else v.where, f"{v.text} {v.unit}",
                                      f"{r['limit']} {r['unit']}", "met" if holds(r["spec"], v.value)
                                      else "missed"))
            else:
                wake_rows.append((label, ", ".join(r["spec"].get("corners", [])), "not measured",
                                  f"{r['limit']} {r['unit']}", ""))
    md.append(table(["figure", "corner", "value", "aim", "status"], wake_rows))
    md.append("")
    md.append("These figures hold at the corners listed. At fs, 1.62 V, 0 C the dividers settle more slowly "
              "than at ss_cold, and a read made 7.8 s after EN fails there (unmasked bits differ from "
              "enrollment), so the SoC must wait longer.")
    md.append("")
    logged = []
    for where, folder in bench_runs(spec_dir, "bitcell_wake"):
        path = run_log(spec_dir, "bitcell_wake", where, benches)
        if path is None:
            logged.append((where, "no log", "no log"))
            continue
        log = Log(path)
        tw, ts = log.figure("t_wake_ms"), log.figure("t_settle_ms")
        logged.append((corner_text(by_name[where]) if where in by_name else where,
                       "not printed" if tw is None else f"{tw:g} ms",
                       "not printed" if ts is None else f"{ts:g} ms"))
    if logged:
        logged.sort(key=lambda x: order.index(x[0].split()[0]) if x[0].split()[0] in order else len(order))
        md.append("The same bench at every corner it ran (its logs; each bench sets its own supply and "
                  "temperature, so only the judged corners above are rows):")
        md.append("")
        md.append(table(["corner", "t_wake", "t_settle"], logged))
        md.append("")
    waits = []
    for where in sorted(flip_table, key=where_sort_key(order)):
        path = run_log(spec_dir, "flips", where, benches)
        if path:
            w = Log(path).figure("scan_wait_ms")
            waits.append((where, "not printed" if w is None else f"{w:g} ms"))
    if waits:
        md.append(f"Scan wait after each DAC step in this run's flips bench ({mbc['WAIT_FACTOR']:g} x the "
                  f"one-cell t_settle of its corner at {enroll['vdd']:g} V, {enroll['temp']:g} C; "
                  "scan_wait_ms):")
        md.append("")
        md.append(table(["corner, sample", "scan wait"], waits))
        md.append("")

    # results
    md.append("## Results")
    md.append("")
    said = sorted({v.netlist for r in rows if r["level"] == "extracted" for v in r["values"]} - {"extracted"})
    md.append("Every row of the configuration. Worst: the value nearest its limit or beyond it, as "
              "values.csv gives it. Level: where the figure comes from; benches that list a drawn cell ("
              + ", ".join(sorted(drawn)) + ", `layout` in signoff/fleckmap.toml) simulate its extraction "
              "(benches/macro_bench.py fails otherwise)"
              + (f", although values.csv's netlist column says {' or '.join(said)} for them: signoff names "
                 "the netlist it passed, and the bench puts the extracted array in its place" if said else "")
              + ". Set by: lock (the specification's limits) or project (the design's budgets). Log: the run "
              "folder that printed the worst value, under the run of the first line.")
    md.append("")
    md.append(table(["row", "what", "set by", "limit", "worst", "unit", "where", "level", "status", "log"],
                    [(r["name"], r["spec"].get("about", ""), r["set_by"], r["limit"],
                      r["worst"].text if r["worst"] else "not measured", r["unit"], r["where"], r["level"],
                      r["status"] + (", pending" if r["pending"] else ""), r["log"]) for r in rows]))
    md.append("")
    idle = source_constants(IDLE_BENCH, ["RAILS_MS", "WINDOW_MS"])
    md.append(f"power_down is the settled current: the idle bench's two windows of {idle['WINDOW_MS']:g} ms "
              f"start {idle['RAILS_MS']:g} ms after EN falls, and the bench fails if a row's core rail "
              "(VDDC) is then above a tenth of VDD; while those rails discharge, the current is lower.")
    md.append("")
    pend = [r for r in rows if r["pending"]]
    if pend:
        md.append("Pending rows (signoff/pending), with their reasons:")
        md.append("")
        md.append(table(["row", "status in this run", "reason"],
                        [(r["name"], r["status"], r["pending"]) for r in pend]))
        md.append("")
    stale = [r["name"] for r in pend if r["status"].startswith("met")]
    if stale:
        notes.append("pending rows met in this run: " + ", ".join(stale))
    # the project's own items, and rows of its other configurations (fm_array's)
    others = [(k, v) for k, v in pending if not k.startswith("fleckmap:")]
    if others:
        md.append("Open items of the project and rows of its other configurations (signoff/pending):")
        md.append("")
        md.append(table(["item", "reason"], others))
        md.append("")

    # plots
    md.append("## Curves")
    md.append("")
    if "fm_offsets.png" in written:
        md.append("![Offset distribution](fm_offsets.png)")
        md.append("")
        md.append("Decision offset of the cells at SK, bitcell_mc at "
                  + ", ".join(w for w, _ in mc) + ". " +
                  ("Histograms of the cells' offsets with " if has_offsets else
                   "The bench prints no per-cell offsets: each curve is the normal distribution with the "
                   "printed offset_mean_mv and offset_sigma_mv, not a histogram. ")
                  + f"The grey band, +-{params['SCAN_MV']} mV, is the region the scan masks.")
        md.append("")
    if "fm_flips.png" in written:
        md.append("![Flips against corner and extreme](fm_flips.png)")
        md.append("")
        md.append("Unmasked bits of each extreme read that differ from enrollment (the scan's DOUT at the "
                  f"corner's process, {enroll['vdd']:g} V, {enroll['temp']:g} C, with its MASK), counted from "
                  "the maps in the flips logs with fleckmap.flips; the worst of each column is the log's "
                  "flips_unmasked." +
                  (" Missing: " + "; ".join(flip_notes) + "." if flip_notes else ""))
        md.append("")
    md.append("![Weak fraction against margin](fm_weak_margin.png)")
    md.append("")
    md.append("Weak bits against the scan's margin: " +
              (f"the model's sweep ({', '.join(w for w, _ in sweeps)}, the mean over its model arrays); "
               if sweeps else "the model's sweep is not measured in this run (no model bench log); ") +
              (f"the transistors' weak_pct at +-{params['SCAN_MV']} mV (flips at "
               f"{', '.join(w for w, _ in points)}); " if points else
               "the transistors' weak fraction is not measured in this run; ") +
              "dashed: the fraction of a normal offset distribution with bitcell_mc's mean and sigma inside "
              "+-margin." + (" " + "; ".join(model_notes) + "." if model_notes else ""))
    md.append("")
    if "fm_dac.png" in written:
        md.append("![DAC transfer](fm_dac.png)")
        md.append("")
        md.append("DAC: benches/dac.sp prints the end taps (tap0_mv, tap16_mv), the smallest and largest "
                  "step and the INL, not the inner taps; the left panel joins the end taps, and every inner "
                  "tap lies within inl_mv of that line (worst INL of these runs: "
                  f"{max(d['inl_mv'] for _, d in dac):g} mV printed). Runs: {', '.join(w for w, _ in dac)}." +
                  (" " + "; ".join(dac_notes) + "." if dac_notes else ""))
        md.append("")
    if not LAYOUT_PNG.is_file():
        raise DatasheetError(f"{LAYOUT_PNG} is missing (layout/run.sh draws it: `make layout`)")
    layout_rel = Path(os.path.relpath(LAYOUT_PNG, out_dir.resolve())).as_posix()
    md.append(f"![fm_macro layout]({layout_rel})")
    md.append("")
    stampl = git_stamp(LAYOUT_PNG)
    md.append("The drawn macro: the DAC at the left, the SEL channel, the 16 row headers, the 16 x 16 array in "
              "its dummy ring and the 16 columns below it (layout/fm_macro.tcl, picture by layout/run.sh, "
              "`make layout`; not made by this run" + (f"; committed {stampl} UTC" if stampl else "") + "). "
              "Pins by side and layer: README, Macro views.")
    md.append("")

    # model
    md.append("## Model")
    md.append("")
    model_rows = [r for r in rows if r["level"] in ("model", "model against extracted")]
    if any(r["values"] for r in model_rows) or sweeps:
        for where, sweep in sweeps:
            md.append(f"Model sweep, {where}: "
                      + ", ".join(f"+-{k} mV {sweep[k]:g} %" for k in sorted(sweep)))
            md.append("")
        for where, folder in bench_runs(spec_dir, "model"):
            if (folder / "command.log").is_file():
                log = Log(folder / "command.log")
                figs = [(n, log.figure(n)) for n in ("ones_pct", "model_weak_pct", "scan_weak_pct",
                                                     "weak_error_pp")]
                md.append(f"Model bench, {where}: "
                          + ", ".join(f"{n} {'not printed' if v is None else f'{v:g}'}" for n, v in figs))
                md.append("")
    else:
        md.append("Not measured in this run: " + "; ".join(f"{r['name']}, {r['status']}"
                                                          + (", pending" if r["pending"] else "")
                                                          for r in model_rows) + ".")
        md.append("")

    if notes:
        md.append("## Notes of the generator")
        md.append("")
        md += [f"- {n}" for n in notes]
        md.append("")
    (out_dir / "datasheet.md").write_text("\n".join(md))
    return written, rows, notes + flip_notes + dac_notes + model_notes


def main(argv=None):
    ap = argparse.ArgumentParser(prog="docs/gen_datasheet.py",
                                 description="The datasheet of fleckmap from a signoff run.")
    ap.add_argument("run", nargs="?", default=str(DEFAULT_RUN),
                    help="the run's spec folder (with values.csv and the bench folders) or its values.csv")
    ap.add_argument("--out", default=str(ROOT / "docs"), help="folder for datasheet.md and the plots")
    args = ap.parse_args(argv)
    run = Path(args.run)
    spec_dir = run.parent if run.name == "values.csv" else run
    try:
        written, rows, notes = generate(spec_dir, Path(args.out))
    except DatasheetError as err:
        print(f"gen_datasheet: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    print(f"gen_datasheet: wrote {out / 'datasheet.md'} and " + ", ".join(str(out / w) for w in written))
    unmeasured = [r["name"] for r in rows if r["worst"] is None]
    print(f"gen_datasheet: {len(rows) - len(unmeasured)} of {len(rows)} rows measured; not measured: "
          + (", ".join(unmeasured) or "none"))
    for n in notes:
        print(f"gen_datasheet: note: {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
