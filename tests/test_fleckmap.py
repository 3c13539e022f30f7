import subprocess
import sys
from pathlib import Path

import pytest

from fleckmap import MapError, read_map, ones_pct, hd_mean_pct, flips

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*args):
    return subprocess.run([sys.executable, "-m", "fleckmap", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def case(name):
    return CASES / name


@pytest.mark.parametrize("name, pct", [("zeros.map", 0.0), ("ones.map", 100.0), ("checker.map", 50.0),
                                       ("top_half.map", 50.0), ("first_col.map", 6.25)])
def test_ones_known(name, pct):
    assert ones_pct(read_map(case(name))) == pytest.approx(pct)
    out = run("ones", case(name))
    assert out.returncode == 0
    assert out.stdout.strip() == f"ones_pct = {pct:.4f}"


def test_ones_prints_one_line_each():
    out = run("ones", case("zeros.map"), case("checker.map"))
    assert out.stdout.splitlines() == ["ones_pct = 0.0000", "ones_pct = 50.0000"]


def test_hd_known():
    # zeros/ones 100 %, zeros/checker 50 %, ones/checker 50 %: mean 66.667 %
    maps = [read_map(case(n)) for n in ("zeros.map", "ones.map", "checker.map")]
    assert hd_mean_pct(maps) == pytest.approx(200.0 / 3)
    out = run("hd", case("zeros.map"), case("ones.map"), case("checker.map"))
    assert out.stdout.strip() == "hd_mean_pct = 66.6667"
    # checker against top_half: rows 0-7 differ where checker is 0, rows 8-15 where it is 1: 50 %
    assert run("hd", case("checker.map"), case("top_half.map")).stdout.strip() == "hd_mean_pct = 50.0000"


def test_hd_needs_two_maps():
    assert run("hd", case("zeros.map")).returncode != 0


def test_flips_known():
    # Three flips, one of them in the masked row 0: two of the 240 unmasked bits; the worst read counts.
    out = run("flips", case("checker.map"), case("mask_row0.map"), case("checker_flip1.map"),
              case("checker_flip3.map"))
    assert out.returncode == 0
    assert out.stdout.splitlines() == [f"flip_pct = {100 * 2 / 240:.4f}", "flips_unmasked = 2"]
    pct, count = flips(read_map(case("checker.map")), read_map(case("zeros.map")),
                       [read_map(case("checker_flip1.map"))])
    assert (pct, count) == (pytest.approx(100 / 256), 1)


def test_flips_none():
    out = run("flips", case("checker.map"), case("zeros.map"), case("checker.map"))
    assert out.stdout.splitlines() == ["flip_pct = 0.0000", "flips_unmasked = 0"]


@pytest.mark.parametrize("name, line", [
    ("bad_short_line.map", 5), ("bad_long_line.map", 3), ("bad_char.map", 7), ("bad_space.map", 10),
    ("bad_15_lines.map", 16), ("bad_17_lines.map", 17), ("bad_empty.map", 1), ("bad_blank_line.map", 4),
])
def test_garbled_fails_naming_file_and_line(name, line):
    with pytest.raises(MapError):
        read_map(case(name))
    for args in (("ones", case(name)), ("hd", case("checker.map"), case(name)),
                 ("flips", case("checker.map"), case("zeros.map"), case(name))):
        out = run(*args)
        assert out.returncode != 0
        lines = out.stderr.strip().splitlines()
        assert len(lines) == 1
        assert name in lines[0] and f"line {line}:" in lines[0]
        assert out.stdout == ""


def test_mask_of_every_bit_fails():
    out = run("flips", case("checker.map"), case("mask_all.map"), case("checker.map"))
    assert out.returncode != 0
    assert "mask_all.map" in out.stderr and "line" in out.stderr


def test_missing_file_fails():
    out = run("ones", case("no_such.map"))
    assert out.returncode != 0 and "no_such.map" in out.stderr


def test_usage():
    assert run().returncode != 0
    assert run("nokit").returncode != 0
