import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = "tests/faults/logic_mask_one_pass.patch"
COPIED = ["rtl", "model", "tb", "benches/ctrl.py", "tests/cases/model_params_tt.txt", PATCH]


def run_bench(root):
    res = subprocess.run([sys.executable, str(root / "benches" / "ctrl.py")], capture_output=True, text=True,
                         timeout=900)
    figures = {k: int(v) for k, v in re.findall(r"^(failures|reset_unknowns) = (\d+)$", res.stdout, re.M)}
    return res, figures


def copy_project(dest, names):
    for name in names:
        src, dst = ROOT / name, dest / name
        dst.parent.mkdir(parents=True, exist_ok=True)
        if src.is_dir():
            shutil.copytree(src, dst)
        else:
            shutil.copy(src, dst)


def test_ctrl_bench_passes():
    res, fig = run_bench(ROOT)
    assert res.returncode == 0, res.stdout + res.stderr
    assert fig == {"failures": 0, "reset_unknowns": 0}, res.stdout


def test_planted_mask_fault_is_caught(tmp_path):
    copy_project(tmp_path, COPIED)
    subprocess.run(["patch", "-p1", "-i", PATCH], cwd=tmp_path, check=True, capture_output=True)
    res, fig = run_bench(tmp_path)
    assert res.returncode == 0, res.stdout + res.stderr
    assert fig["failures"] > 0, res.stdout
    assert fig["reset_unknowns"] == 0, res.stdout


def test_ctrl_bench_without_parameters_fails(tmp_path):
    copy_project(tmp_path, [n for n in COPIED if not n.startswith("tests/")])
    res, fig = run_bench(tmp_path)
    assert res.returncode != 0
    assert "failures" not in fig
