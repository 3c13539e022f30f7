#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELLS = ["fm_bitcell", "fm_header", "fm_column", "fm_dac"]
ARRAY = ROOT / "build" / "extracted" / "fm_array.spice"
RESCAP = {"low": "low", "high": "high", None: "typical"}


def corners():
    data = tomllib.loads((ROOT / "signoff" / "fleckmap.limits.toml").read_text())
    return {c["name"]: c for c in data["corner"]}


def options():
    data = tomllib.loads((ROOT / "signoff" / "fleckmap.toml").read_text())
    return data["spice"]["options"]


def header(corner, seed):
    res, cap = corner.get("res"), corner.get("cap")
    lines = [f"* {corner['name']} seed {seed}: written by benches/run_read.py",
             f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    cont = KIT / "continuous"
    lines += [f".include {cont}/parameters_fet_{corner['process']}.spice",
              f".include {cont}/parameters_res_{res or 'nom'}.spice",
              f".include {cont}/parameters_cap_{cap or 'nom'}.spice"]
    lines += [f".include {cont}/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    proc = corner["process"]
    rc = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [f".include {KIT}/corners/{proc}.spice",
              f".include {KIT}/corners/{proc}/specialized_cells.spice",
              f".include {KIT}/rescap/{rc}.spice", f".include {KIT}/rescap/{rc}__lin.spice",
              f".option {'seed=%d ' % seed if seed else ''}{options()}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def run_bench(script, corner, seed, folder):
    """Run one reading bench in its own folder, with the environment that signoff gives a command."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, seed))
    netlists = []
    for cell in CELLS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            sys.exit(f"{path} is missing: run 'make netlist'")
        netlists.append(path.read_text())
    netlists.append((ROOT / "build" / "models" / "fm_junctions.spice").read_text())
    if not ARRAY.is_file():
        sys.exit(f"{ARRAY} is missing: run 'make layout'")
    netlists.append(ARRAY.read_text())
    (folder / "cells.spice").write_text("".join(netlists))
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER=corner["name"], SIGNOFF_PROCESS=corner["process"],
               SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_TEMP=str(corner["temp"]),
               SIGNOFF_SEED=str(seed))
    res = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    (folder / "bench.log").write_text(res.stdout + res.stderr)
    return res.returncode, res.stdout, res.stderr


def figures(text):
    out = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            out.setdefault(parts[0].strip(), []).append(parts[1].strip())
    return out


def main():
    ap = argparse.ArgumentParser(description="reads of the whole macro outside signoff run")
    ap.add_argument("target", choices=["typical", "array-mc", "margin-scan", "corners", "bench"])
    ap.add_argument("--script", help="with 'bench': a reading bench of benches/, e.g. wakeread.py")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int, default=1)
    args = ap.parse_args()
    table = corners()
    runs = ROOT / "build" / "runs"
    if args.target in ("typical", "array-mc", "margin-scan", "bench"):
        script = {"margin-scan": "scan.py", "bench": args.script}.get(args.target, "read_once.py")
        if not script or not (ROOT / "benches" / script).is_file():
            sys.exit(f"no bench script {script!r} in benches/")
        label = Path(script).stem if args.target == "bench" else args.target
        folder = runs / f"{label}_{args.corner}_seed{args.seed}"
        rc, out, err = run_bench(script, table[args.corner], args.seed, folder)
        print(out, end="")
        if rc:
            print(err, end="", file=sys.stderr)
            sys.exit(f"make {args.target}: the bench failed (log {folder / 'bench.log'})")
        return
    # corners: the flips bench at every corner, sample seed 1, five runs side by side
    names = list(table)
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        results = list(pool.map(lambda n: run_bench("flips.py", table[n], args.seed,
                                                    runs / f"corners_{n}_seed{args.seed}"), names))
    print(f"flips against enrollment (same process at 1.8 V, 27 C), mismatch seed {args.seed}:")
    print(f"{'corner':8} {'weak_pct':>9} {'flip_pct':>9} {'flips':>6} {'valid_min':>9}  status")
    failed = 0
    for name, (rc, out, err) in zip(names, results):
        f = figures(out)
        get = lambda k: f.get(k, ["-"])[-1]  # noqa: E731
        status = "ok" if rc == 0 else "FAILED (" + (err.strip().splitlines() or ["no message"])[-1] + ")"
        failed += rc != 0
        print(f"{name:8} {get('weak_pct'):>9} {get('flip_pct'):>9} {get('flips_unmasked'):>6} "
              f"{get('valid_bits_min'):>9}  {status}")
    if failed:
        sys.exit(f"make corners: {failed} corner(s) failed; logs in {runs}")


if __name__ == "__main__":
    main()
