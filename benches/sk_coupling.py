#!/usr/bin/env python3
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

N = 16
# fm_array (default) or, with --macro, the flat extraction of fm_macro, where the array's nets are xa_...
MACRO = "--macro" in sys.argv[1:]
CELL = "fm_macro" if MACRO else "fm_array"
P = "xa_" if MACRO else ""
# Nets that move between RD and STB of a read: (family, name pattern, how many the cell holds).
SWITCHING = [
    ("BL", r"BL\d+", N),
    ("RWL", r"RWL\d+", N),
    ("Y", P + r"xr\d+_xc\d+_y", N * N),
    # the read header's rail: its droop follows the row's outputs while they load the bitlines
    ("VDDR", r"VDDR\d+", N),
]
if MACRO:
    # the columns' strobe and precharge and the row headers' RD (G3), and the columns' inner nodes
    SWITCHING += [("STB", r"STB", 1), ("PRE_N", r"PRE_N", 1), ("RD", r"RD", 1),
                  ("column", r"xcol\d+_(?:x|y|z|ma|mb|mc|md|me|mf|mg|mh|stbn)", 12 * N)]
# Reported, not judged: static from SEL to the end of the read, or the divider's own nodes (SK is M4's gate).
OTHERS = [
    ("VDDRB", r"VDDRB\d+"),
    ("VDDC", r"VDDC\d+"),
    ("VX", P + r"xr\d+_xc\d+_vx"),
    ("A", P + r"xr\d+_xc\d+_a"),
    ("B", P + r"xr\d+_xc\d+_b"),
    ("SEL", r"SEL\d+"),
    ("TAP", r"TAP\d+"),
    ("DAC", r"xdac_\w+"),
]
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "meg": 1e6, "k": 1e3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumak])?f?", re.I)


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def farads(text, line):
    match = VALUE.fullmatch(text)
    if not match:
        fail(f"cannot read the value of: {line}")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def statements(text):
    """The cell's .subckt line and its body, continuation lines joined."""
    block = re.search(rf"^\.subckt\s+{CELL}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not block:
        fail(f"the netlist holds no .subckt {CELL}")
    out = []
    for line in block[0].splitlines()[:-1]:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                fail(f"a continuation line with nothing before it: {line}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out[0].split()[2:], out[1:]


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not Path(path).is_file():
        fail(f"SIGNOFF_NETLIST is not a file: '{path}'")
    ports, body = statements(Path(path).read_text())
    # SK is a port of fm_array and an inner net of fm_macro
    if not MACRO and "sk" not in (p.lower() for p in ports):
        fail(f"{CELL} has no port SK")
    # net names by their lower case (SPICE ignores case), printed as written
    nets, caps = {}, []
    for line in body:
        tokens = line.split()
        kind = tokens[0][0].upper()
        if kind == "X" and len(tokens) >= 3:
            nets.update((t.lower(), t) for t in tokens[1:] if "=" not in t)
        elif kind == "C" and len(tokens) == 4:
            a, b = tokens[1].lower(), tokens[2].lower()
            caps.append((a, b, farads(tokens[3], line)))
            nets.update(((a, tokens[1]), (b, tokens[2])))
        else:
            fail(f"cannot parse: {line}")
    if not any(a != "vss" and b != "vss" for a, b, _ in caps):
        fail("the netlist has no coupling capacitors: it is not the extracted array")
    to_sk = defaultdict(float)
    for a, b, c in caps:
        if a == "sk" and b != "sk":
            to_sk[b] += c
        elif b == "sk" and a != "sk":
            to_sk[a] += c
    if not to_sk:
        fail("SK has no capacitor in the extraction")
    total_ff = sum(to_sk.values()) * 1e15
    worst = (-1.0, "")
    for family, pattern, count in SWITCHING:
        members = sorted(n for n in nets if re.fullmatch(pattern, n, re.I))
        if len(members) != count:
            fail(f"expected {count} nets of family {family}, the netlist has {len(members)}")
        ff = {n: to_sk.get(n, 0.0) * 1e15 for n in members}
        name = max(ff, key=ff.get)
        print(f"info: SK to {family}: worst {nets[name]} {ff[name]:.5f} fF, {count} nets "
              f"{sum(ff.values()):.4f} fF")
        worst = max(worst, (ff[name], nets[name]))
    for family, pattern in OTHERS:
        ff = {n: to_sk.get(n, 0.0) * 1e15 for n in sorted(nets) if re.fullmatch(pattern, n, re.I)}
        if ff:
            name = max(ff, key=ff.get)
            print(f"info: SK to {family} (not judged): worst {nets[name]} {ff[name]:.5f} fF, "
                  f"{len(ff)} nets {sum(ff.values()):.4f} fF")
    print(f"info: SK to VSS {to_sk.get('vss', 0.0) * 1e15:.3f} fF; worst switching net {worst[1]}")
    print(f"sk_switching_coupling_ff = {worst[0]:.5f}")
    print(f"sk_wiring_cap_ff = {total_ff:.3f}")


if __name__ == "__main__":
    main()
