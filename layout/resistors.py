import re
import sys
from collections import defaultdict
from pathlib import Path

# res_high_po, generic (W given) or at one of the kit's fixed widths (sky130_fd_pr__res_high_po_1p41)
MODEL = re.compile(r"sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$", re.I)
TOL_L = 1e-3


class Unusable(Exception):
    pass


def number(text):
    """A plain number, as Magic and the schematic write W and L (um); anything else is unparsable."""
    try:
        return float(text)
    except ValueError:
        raise Unusable(f"not a number: {text}") from None


def read(path):
    """(ports, devices) of a netlist's first .subckt; a device is (name, nodes, model, params)."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise Unusable(f"cannot read {path}: {err.strerror}") from None
    block = re.search(r"^\.subckt\s.*?^\.ends\b", re.sub(r"\n\+", " ", text), re.M | re.S | re.I)
    if not block:
        raise Unusable(f"{path} has no .subckt")
    lines = block[0].splitlines()
    ports = set(lines[0].split()[2:])
    devices = []
    for line in lines[1:]:
        if not re.match(r"[xmrcdq]", line, re.I):
            continue
        # quoted expressions (the MOS area formulas) hold spaces
        tokens = re.sub(r"'[^']*'", "0", line).split()
        plain = [t for t in tokens if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens if "=" in t)
        devices.append((plain[0], plain[1:-1], plain[-1], {k.lower(): v for k, v in params.items()}))
    return ports, devices


def bodies(devices, path):
    """{name: (W, L, end_a, end_b)} of the res_high_po bodies; any other resistor is unclassifiable."""
    found = {}
    for name, nodes, model, params in devices:
        kind = MODEL.match(model)
        if not kind:
            if re.search(r"res|^r", model, re.I) or name[0] in "rR":
                raise Unusable(f"{path}: {name} ({model}) is a resistor this check cannot classify")
            continue
        w_fixed = float(f"{kind[1]}.{kind[2]}") if kind[1] else None
        w = number(params["w"]) if "w" in params else w_fixed
        if w is None or (w_fixed is not None and abs(w - w_fixed) > 1e-9):
            raise Unusable(f"{path}: {name} has no usable width")
        if "l" not in params:
            raise Unusable(f"{path}: {name} has no length")
        if any(number(params.get(k, "1")) != 1 for k in ("m", "mult")):
            raise Unusable(f"{path}: {name} is a parallel array (m or mult not 1)")
        if len(nodes) != 3:
            raise Unusable(f"{path}: {name} has {len(nodes)} terminals, not 3")
        found[name] = (round(w, 6), number(params["l"]), nodes[0], nodes[1])
    return found


def chains(ports, devices, res):
    """Series chains: bodies of one width joined at a net that is no port and touches nothing else."""
    uses = defaultdict(list)
    for name, nodes, _, _ in devices:
        for pin, node in enumerate(nodes):
            uses[node].append((name, pin))
    parent = {name: name for name in res}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    for node, touching in uses.items():
        if node in ports or len(touching) != 2:
            continue
        (a, pa), (b, pb) = touching
        if a in res and b in res and a != b and pa < 2 and pb < 2 and res[a][0] == res[b][0]:
            parent[root(a)] = root(b)
    groups = defaultdict(list)
    for name in res:
        groups[root(name)].append(name)
    out = []
    for names in groups.values():
        ends = defaultdict(int)
        for name in names:
            for node in res[name][2:]:
                ends[node] += 1
        outer = sorted(node for node, n in ends.items() if n == 1 or node in ports)
        tied = len(outer) < 2 or all(res[name][2] == res[name][3] for name in names)
        out.append({"names": sorted(names, key=natural), "w": res[names[0]][0],
                    "l": sum(res[name][1] for name in names), "tied": tied})
    return out


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def span(names):
    """RS1..RS16 for a run of one prefix, else the names joined (the netlister's X prefix dropped)."""
    names = [re.sub(r"^[xX](?=[A-Za-z])", "", name) for name in names]
    parts = [re.fullmatch(r"(.*?)(\d+)", name) for name in names]
    if all(parts) and len({p[1] for p in parts}) == 1:
        nums = sorted(int(p[2]) for p in parts)
        if len(nums) > 2 and nums == list(range(nums[0], nums[-1] + 1)):
            return f"{parts[0][1]}{nums[0]}..{parts[0][1]}{nums[-1]}"
    return ",".join(names)


def fmt(v):
    return f"{v:.6g}"


def main(layout_path, schematic_path):
    sch_ports, sch_dev = read(schematic_path)
    lay_ports, lay_dev = read(layout_path)
    sch = chains(sch_ports, sch_dev, bodies(sch_dev, schematic_path))
    lay = chains(lay_ports, lay_dev, bodies(lay_dev, layout_path))
    # tied dummies (both ends on one net) are compared as a class of their own
    sch_dummies = [c for c in sch if c["tied"]]
    dummies = [c for c in lay if c["tied"]]
    sch = [c for c in sch if not c["tied"]]
    lay = [c for c in lay if not c["tied"]]
    # pair the chains of each width in order of length; a class is one (W, L) of the schematic
    ok = True
    result = {}
    for w in sorted({c["w"] for c in sch + lay}):
        s = sorted((c for c in sch if c["w"] == w), key=lambda c: c["l"])
        d = sorted((c for c in lay if c["w"] == w), key=lambda c: c["l"])
        if len(s) != len(d):
            ok = False
            print(f"W={fmt(w)}: schematic has {len(s)} chains, layout {len(d)}", file=sys.stderr)
        for i, c in enumerate(s):
            result[id(c)] = d[i] if i < len(d) else None
        for c in d[len(s):]:
            print(f"layout chain W={fmt(w)} L={fmt(c['l'])} ({len(c['names'])} pieces) has no schematic partner",
                  file=sys.stderr)
    classes = defaultdict(list)
    for c in sch:
        classes[(c["w"], round(c["l"], 6))].append(c)
    for (w, l), members in sorted(classes.items(), key=lambda item: natural(item[1][0]["names"][0])):
        got = [result[id(c)] for c in members]
        errs = [(g["l"] - l) / l for g in got if g]
        worst = max(errs, key=abs) if errs else None
        good = len(errs) == len(members) and abs(worst) <= TOL_L
        ok &= good
        label = span([c["names"][0] for c in members]) if all(len(c["names"]) == 1 for c in members) else \
            ", ".join(f"{span(c['names'])} in series" for c in members)
        drawn = sorted({len(g["names"]) for g in got if g})
        extra = sum(1 for t in dummies if t["w"] == w and abs(t["l"] - l) <= TOL_L * l)
        note = f", {extra} tied dummies alike" if extra else ""
        print(f"{label}: W={fmt(w)} L={fmt(l)} x{len(members)}; layout x{len(errs)} "
              f"({'/'.join(map(str, drawn)) or '0'} {'body' if drawn == [1] else 'bodies'} each{note}), "
              f"worst L {'none' if worst is None else f'{100 * worst:+.3f}%'}  {'OK' if good else 'DIFFERS'}")
    want = sorted((c["w"], c["l"]) for c in sch_dummies)
    got = sorted((c["w"], c["l"]) for c in dummies)
    good = len(want) == len(got) and all(gw == sw and abs(gl - sl) <= TOL_L * sl for (sw, sl), (gw, gl) in zip(want, got))
    ok &= good
    names = span([c["names"][0] for c in sch_dummies]) if sch_dummies else "none"
    print(f"tied dummies {names}: {', '.join(f'W={fmt(w)} L={fmt(l)}' for w, l in want) or 'none'}; layout "
          f"{', '.join(f'W={fmt(w)} L={fmt(l)}' for w, l in got) or 'none'}  {'OK' if good else 'DIFFERS'}")
    print(f"RESULT {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: resistors.py LAYOUT.spice SCHEMATIC.spice")
    try:
        sys.exit(main(*sys.argv[1:]))
    except Unusable as err:
        print(err, file=sys.stderr)
        print("RESULT FAIL")
        sys.exit(2)
