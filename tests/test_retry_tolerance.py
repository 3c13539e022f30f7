import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro_bench as mb  # noqa: E402


class FakeRead:
    """A read whose timing holds from the n-th run on (0 = the first)."""
    runs = 0
    good_from = 0

    def __init__(self, cols, vdd):
        self.n = FakeRead.runs
        FakeRead.runs += 1

    def timing_error(self, stb_at, passes):
        return None if self.n >= FakeRead.good_from else f"run {self.n}: an edge off its clock"


def timed(monkeypatch, good_from):
    FakeRead.runs, FakeRead.good_from = 0, good_from
    made = []
    monkeypatch.setattr(mb, "run", lambda text, name: {"_name": name})
    monkeypatch.setattr(mb, "Read", FakeRead)

    def make(scale):
        made.append((scale, mb.chgtol_for(scale)))
        return f"deck at {scale}"
    return made, make


def test_first_run_keeps_the_deck_tolerance(monkeypatch):
    made, make = timed(monkeypatch, 0)
    mb.run_timed(make, "read", 1.8)
    assert made == [(1.0, mb.CHGTOL)]


def test_retries_take_ngspice_charge_tolerance(monkeypatch):
    made, make = timed(monkeypatch, 2)
    mb.run_timed(make, "read", 1.8)
    assert [s for s, _ in made] == [1.0, *mb.RETRY_TMAX]
    assert [c for _, c in made] == [mb.CHGTOL, 1e-14, 1e-14]
    assert mb.CHGTOL > 1e-14


def test_off_every_time_fails(monkeypatch):
    made, make = timed(monkeypatch, 99)
    with pytest.raises(SystemExit):
        mb.run_timed(make, "read", 1.8)
    assert len(made) == 1 + len(mb.RETRY_TMAX)
