#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
SEED = 1
TIMEOUT_S = 600          # each build or run; both take well under a second

RUNS = [
    # (name, sources, plusargs, figure)
    ("ctrl_model", ["rtl/fm_ctrl.sv", "model/fm_array_model.sv", "tb/fm_ctrl_model_tb.sv"],
     [f"+params={PARAMS}", f"+seed={SEED}"], "failures"),
    ("ctrl_reset", ["rtl/fm_ctrl.sv", "tb/fm_ctrl_reset_tb.sv"], [], "reset_unknowns"),
]


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def run(cmd, what):
    try:
        res = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=ROOT)
    except subprocess.TimeoutExpired:
        fail(f"{what} timed out after {TIMEOUT_S} s")
    if res.returncode != 0:
        fail(f"{what} exited with {res.returncode}:\n{res.stdout}\n{res.stderr}")
    return res


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is missing")
    figures = {}
    base = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="ctrl_", dir=base) as tmp:
        for name, sources, plusargs, figure in RUNS:
            vvp = Path(tmp) / f"{name}.vvp"
            t0 = time.monotonic()
            run(["iverilog", "-g2012", "-o", str(vvp), *[str(ROOT / s) for s in sources]], f"build of {name}")
            res = run(["vvp", "-n", str(vvp), *plusargs], f"run of {name}")
            seconds = time.monotonic() - t0
            if base:
                (Path(base) / f"{name}.log").write_text(res.stdout + res.stderr)
            found = re.findall(rf"^{figure} = (\d+)$", res.stdout, re.M)
            if len(found) != 1:
                fail(f"{name} printed {len(found)} '{figure} = N' lines:\n{res.stdout}\n{res.stderr}")
            figures[figure] = int(found[0])
            for line in res.stdout.splitlines():
                if line.startswith("info: ") or line.startswith("FAIL"):
                    print(f"info: {name}: {line.removeprefix('info: ')}")
            print(f"info: {name} built and ran in {seconds:.2f} s")
    print(f"failures = {figures['failures']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")


if __name__ == "__main__":
    main()
    sys.exit(0)
