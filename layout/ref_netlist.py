import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def cell(path):
    """fm_bitcell's block, continuation lines joined, without its six well diodes: Magic extracts none."""
    text = Path(path).read_text()
    block = re.search(r"^\.subckt fm_bitcell\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not block:
        sys.exit(f"{path} has no .subckt fm_bitcell")
    lines = re.sub(r"\n\+", " ", block[0]).splitlines()
    kept = [line for line in lines if not re.match(r"x\S*\s.*(__diode_|\bfm_pw2dn\b)", line, re.I)]
    if len(lines) - len(kept) != 6:
        sys.exit(f"expected 6 well diodes in {path}, found {len(lines) - len(kept)}")
    return kept


def dummy(lines):
    """fm_dummy: fm_bitcell with its inner nodes VX, A, B and Y on VSS, as the ring's cells are tied in metal."""
    inner = ("VX", "A", "B", "Y")
    out, seen = [], set()
    for line in lines:
        if re.match(r"\.subckt\s", line, re.I):
            line = re.sub(r"\bfm_bitcell\b", "fm_dummy", line)
        elif re.match(r"x", line, re.I):
            tokens = line.split()
            seen.update(token for token in tokens if token in inner)
            line = " ".join("VSS" if token in inner else token for token in tokens)
        out.append(line)
    if seen != set(inner):
        sys.exit(f"fm_bitcell lacks the inner nodes {sorted(set(inner) - seen)}: no fm_dummy")
    return out


def main(source, target):
    kept = cell(source)
    out = ["* The LVS reference of the drawn fm_array, written by layout/ref_netlist.py: fm_bitcell without",
           "* its well diodes, fm_dummy (the same with VX, A, B and Y on VSS), then spice/fm_row.spice and",
           "* spice/fm_array.spice.", *kept, "", *dummy(kept), ""]
    for level in ("fm_row", "fm_array"):
        out.append((ROOT / "spice" / f"{level}.spice").read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(out))


if __name__ == "__main__":
    main(*sys.argv[1:3])
