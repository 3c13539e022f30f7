import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "fm_ctrl.sv", ROOT / "tb" / "fm_ctrl_handshake_tb.sv"]


def run_bench(tmp_path, *defines):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is missing: the controller bench cannot run")
    out = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", *[f"-D{d}" for d in defines], "-o", str(out),
                    *map(str, SOURCES)], check=True)
    res = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=600)
    match = re.search(r"^(\d+) passed, (\d+) failed$", res.stdout, re.M)
    assert match, f"no result line from the bench:\n{res.stdout}\n{res.stderr}"
    return int(match.group(1)), int(match.group(2)), res.stdout


def test_read_and_scan(tmp_path):
    passed, failed, log = run_bench(tmp_path)
    assert failed == 0, log
    assert passed > 700


def test_settled_stuck_high_never_reads(tmp_path):
    passed, failed, log = run_bench(tmp_path, "STUCK_HIGH")
    assert failed == 0, log
    assert passed == 2
