import os
import shutil
import subprocess
import sys
import threading
import time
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


def test_title_lines_aside(tmp_path):
    # a sample's header title differs between samples; a read of the same seed is the same deck
    work = tmp_path / "spec" / "current" / "tt_sample_2"
    work.mkdir(parents=True)
    a = "* tt sample 1\n.option seed=2\nR1 a 0 1k\n.end\n"
    b = "* tt sample 2\n.option seed=2\nR1 a 0 1k\n.end\n"
    c = "* tt sample 2\n.option seed=1\nR1 a 0 1k\n.end\n"
    assert mb.deck_key(a, work) == mb.deck_key(b, work) != mb.deck_key(c, work)


def test_twin_deck_waited_for(tmp_path, monkeypatch):
    # a claim held by a live process is waited for until its data is published; one whose process has
    # ended is taken over
    monkeypatch.setattr(mb, "CLAIM_POLL_S", 0.05)
    done = tmp_path / "deck_cache" / "key"
    lock = done.with_name("key.running")
    holder = subprocess.Popen(["sleep", "30"])
    try:
        lock.mkdir(parents=True)
        (lock / "pid").write_text(str(holder.pid))
        data, log = tmp_path / "d", tmp_path / "l"
        data.write_text("x")
        log.write_text("y")
        timer = threading.Timer(0.5, lambda: (mb.publish(done, data, log, "flips/tt_sample_1/rc"),
                                              mb.release(done)))
        timer.start()
        t0 = time.monotonic()
        mb.claim(done)
        assert time.monotonic() - t0 >= 0.4 and (done / "origin").is_file() and not lock.exists()
    finally:
        holder.kill()
        holder.wait()
    other = tmp_path / "deck_cache" / "key2"
    lock2 = other.with_name("key2.running")
    lock2.mkdir()
    (lock2 / "pid").write_text(str(holder.pid))
    mb.claim(other)
    assert (lock2 / "pid").read_text() == str(os.getpid())


def test_tied_devices_left_out():
    body = "\n".join([
        ".subckt fm_array VSS SK BL0",
        "X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=2",
        "X2 VSS SK VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.25",
        "X3 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.35",
        "X4 BL0 VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15",
        "C1 VSS SK 0.1f",
        ".ends"])
    kept = mb.null_devices(body).split("\n")
    assert [line.split()[0] for line in kept] == [".subckt", "X2", "X4", "C1", ".ends"]
    assert mb.NULLED[-1] == 2
