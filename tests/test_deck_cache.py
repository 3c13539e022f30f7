import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro_bench as mb  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "deck_cache_rc.sp").read_text()


def run_in(monkeypatch, folder, cload, capsys, name="rc", temp="27"):
    """run() on the RC case in folder, its load in a file that the folder holds: the measure and what
    run() printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "load.inc").write_text(f"* load of the case in {folder.name}\n.param cload={cload}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    mb.CPU.clear()
    cols = mb.run(CASE.replace("@INC@", str(folder / "load.inc")).replace("@TEMP@", temp), name)
    return cols["_meas"]["vxa_0_0"], capsys.readouterr().out


def test_equal_deck_reused_changed_input_run(tmp_path, monkeypatch, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing: the deck cache test cannot run")
    spec = tmp_path / "run" / "spec"
    v1, out1 = run_in(monkeypatch, spec / "flips" / "tt_sample_1", "1p", capsys)
    assert "ngspice took" in out1
    v2, out2 = run_in(monkeypatch, spec / "readtime" / "tt_sample_1", "1p", capsys)
    assert "flips/tt_sample_1/rc" in out2 and "no ngspice run" in out2
    assert v2 == v1 and mb.CPU["rc"] == 0.0
    # another load in the included file: another deck, simulated
    v3, out3 = run_in(monkeypatch, spec / "model" / "tt_sample_1", "2p", capsys)
    assert "ngspice took" in out3 and v3 < v1
    # the same deck under another name, its temperature written as signoff writes it
    v4, out4 = run_in(monkeypatch, spec / "wakeread" / "tt_sample_1", "1p", capsys, "settled_read", "27.0")
    assert "flips/tt_sample_1/rc" in out4 and v4 == v1 and mb.CPU["settled_read"] == 0.0


def test_no_cache_outside_a_signoff_run(tmp_path, monkeypatch, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing: the deck cache test cannot run")
    _, out1 = run_in(monkeypatch, tmp_path / "typical_tt_seed1", "1p", capsys)
    _, out2 = run_in(monkeypatch, tmp_path / "typical_tt_seed1", "1p", capsys)
    assert "ngspice took" in out1 and "ngspice took" in out2
    assert mb.deck_cache(tmp_path / "typical_tt_seed1") is None
