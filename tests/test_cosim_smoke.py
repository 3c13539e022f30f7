import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro_bench as mb  # noqa: E402

VDD = 1.8


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing: the co-simulation smoke test cannot run")
    tmp = tmp_path_factory.mktemp("cosim")
    vvp = tmp / "fm_ctrl_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "fm_ctrl.sv"),
                    str(ROOT / "rtl" / "fm_ctrl_cosim.sv")], check=True)
    deck = (ROOT / "tests" / "cases" / "cosim_smoke.sp").read_text()
    # ngspice lowercases a .model string: the controller is named relative to the run folder
    deck = deck.replace("@VVP@", vvp.name).replace("@OUT@", str(tmp / "out.dat"))
    deck = deck.replace(".include ../../", f".include {ROOT}/")
    (tmp / "smoke.sp").write_text(deck)
    res = subprocess.run(["ngspice", "-b", str(tmp / "smoke.sp")], cwd=tmp, capture_output=True,
                         text=True, timeout=600)
    log = res.stdout + res.stderr
    assert res.returncode == 0, log
    assert (tmp / "out.dat").is_file(), log
    return mb.read_wrdata(tmp / "out.dat")


def test_rows_and_taps(waves):
    rd = mb.Read(waves, VDD)
    rd.check_timing(passes=3)          # exits the test on a misplaced edge
    rises = sorted((t, r) for r in range(16) for t in mb.edges(waves, f"v(sel{r})", 0.5 * VDD))
    assert [r for _, r in rises] == list(range(16)) * 3
    for k, (t, _) in enumerate(rises):
        want = (3, 8, 13)[k // 16]
        taps = [mb.logic(mb.value_at(waves, f"v(tap{i})", t), VDD) for i in range(17)]
        assert taps == [int(i == want) for i in range(17)], f"strobe {k}: taps {taps}"
        assert mb.logic(mb.value_at(waves, "v(den)", t), VDD) == 1


def test_waits(waves):
    # the wait after reset (DEN low, middle tap), then the scan's four; no row is read in a wait
    rises = mb.edges(waves, "v(wait)", 0.5 * VDD)
    falls = mb.edges(waves, "v(wait)", 0.5 * VDD, False)
    assert len(rises) == len(falls) == 5, (rises, falls)
    assert rises[0] < 0.2e-6
    for t, (den, tap) in zip(rises, [(0, 8), (1, 3), (1, 8), (1, 13), (0, 8)]):
        taps = [mb.logic(mb.value_at(waves, f"v(tap{i})", t + 100e-9), VDD) for i in range(17)]
        assert mb.logic(mb.value_at(waves, "v(den)", t + 100e-9), VDD) == den
        assert taps == [int(i == tap) for i in range(17)], f"wait at {t}: taps {taps}"
    sel = [t for r in range(16) for t in mb.edges(waves, f"v(sel{r})", 0.5 * VDD)]
    assert not [t for t in sel for a, b in zip(rises, falls) if a < t < b]
    assert min(sel) > falls[1]


def test_mid_rail_q_is_unknown(waves):
    rd = mb.Read(waves, VDD)
    assert len(rd.q_rows) == 48
    assert rd.valid_bits(rd.q_rows[:16]) == 240      # Q15 is invalid in every row
    # DOUT of the last pass: odd columns 1, even 0, and column 15 unknown (the bridge's vdd/2)
    assert len(rd.dout) == 16
    for row in rd.dout:
        assert row[:15] == [c % 2 for c in range(15)]
        assert row[15] is None
    assert mb.as_map(rd.dout, "smoke") is None
