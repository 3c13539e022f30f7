import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / "fm_array_model.sv", ROOT / "tb" / "fm_model_sweep_tb.sv"]
M_MAX = 8


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is missing: the model's sweep cannot run")
    out = tmp_path_factory.mktemp("sweep") / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), *map(str, SOURCES)], check=True)
    return out


def run(vvp, params, arrays=2, seed0=1):
    res = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+arrays={arrays}", f"+seed0={seed0}"],
                         capture_output=True, text=True, timeout=300)
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (-?[\d.]+)$", res.stdout, re.M)}
    return res, figures


def test_no_mismatch_point_10mv(sweep):
    # every point at +10 mV: no cell flips inside +-8 mV, and all cells read alike
    res, fig = run(sweep, CASES / "model_params_point10.txt")
    assert res.returncode == 0, res.stdout + res.stderr
    for m in range(1, M_MAX + 1):
        assert fig[f"weak_pct_m{m}"] == 0.0, res.stdout
    assert fig["ones_pct"] in (0.0, 100.0), res.stdout


def test_typical_sweep(sweep):
    # sigma 22 mV: weak at 5 mV near 2 Phi(5/22) - 1 = 18%, growing with the margin
    res, fig = run(sweep, CASES / "model_params_tt.txt", arrays=8)
    assert res.returncode == 0, res.stdout + res.stderr
    weak = [fig[f"weak_pct_m{m}"] for m in range(1, M_MAX + 1)]
    assert weak == sorted(weak), res.stdout
    assert 13.0 < fig["weak_pct_m5"] < 23.0, res.stdout
    assert 40.0 < fig["ones_pct"] < 60.0, res.stdout


def test_seed_repeats(sweep):
    a, _ = run(sweep, CASES / "model_params_tt.txt", seed0=7)
    b, _ = run(sweep, CASES / "model_params_tt.txt", seed0=7)
    c, _ = run(sweep, CASES / "model_params_tt.txt", seed0=8)
    assert a.returncode == b.returncode == c.returncode == 0
    assert a.stdout == b.stdout
    assert a.stdout != c.stdout


@pytest.mark.parametrize("case, says", [
    ("model_params_missing_key.txt", "missing key kick_mv"),
    ("model_params_unknown_key.txt", "unknown key kick_uv"),
    ("model_params_bad_value.txt", "not parsed"),
    ("no_such_file.txt", "cannot open"),
])
def test_bad_parameter_file_fails(sweep, case, says):
    res, fig = run(sweep, CASES / case)
    assert res.returncode != 0, res.stdout
    assert says in res.stdout + res.stderr
    assert not fig, "a refused parameter file printed figures"


def write_draws(path, cells):
    path.write_text("".join(f"{r} {c} 0 0 0 {m4:g}\n" for r, c, m4 in cells))
    return path


def run_draws(vvp, draws):
    res = subprocess.run(["vvp", "-n", str(vvp), f"+params={CASES / 'model_params_tt.txt'}", f"+draws={draws}"],
                         capture_output=True, text=True, timeout=300)
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (-?[\d.]+)$", res.stdout, re.M)}
    return res, figures


def test_given_draws(sweep, tmp_path):
    # the law d = M4's delvto: points 2.2 mV x (column - 7.5), so columns 6 to 9 lie inside +-5 mV, columns
    # 5 to 10 inside +-6 mV, and columns 0 to 7 read 1 at the middle tap
    draws = write_draws(tmp_path / "draws.txt", [(r, c, 2.2 * (c - 7.5)) for r in range(16) for c in range(16)])
    res, fig = run_draws(sweep, draws)
    assert res.returncode == 0, res.stdout + res.stderr
    assert fig["weak_pct_m5"] == 25.0, res.stdout
    assert fig["weak_pct_m6"] == 37.5, res.stdout
    assert fig["ones_pct"] == 50.0, res.stdout


@pytest.mark.parametrize("case, says", [
    ("short", "gives 255 cells"),
    ("twice", "given twice"),
    ("words", "not parsed"),
])
def test_bad_draws_file_fails(sweep, tmp_path, case, says):
    cells = [(r, c, 10.0) for r in range(16) for c in range(16)]
    draws = write_draws(tmp_path / "draws.txt", cells[:-1] if case != "twice" else cells[:-1] + [cells[0]])
    if case == "words":
        draws.write_text(draws.read_text() + "15 15 0 0 0 ten\n")
    res, fig = run_draws(sweep, draws)
    assert res.returncode != 0, res.stdout
    assert says in res.stdout + res.stderr
    assert not fig, "a refused draws file printed figures"
