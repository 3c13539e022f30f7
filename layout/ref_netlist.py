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


def main(source, target):
    out = ["* The LVS reference of the drawn fm_array, written by layout/ref_netlist.py: fm_bitcell without",
           "* its well diodes, then spice/fm_row.spice and spice/fm_array.spice.", *cell(source), ""]
    for level in ("fm_row", "fm_array"):
        out.append((ROOT / "spice" / f"{level}.spice").read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(out))


if __name__ == "__main__":
    main(*sys.argv[1:3])
