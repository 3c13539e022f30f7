import json
import sys

import klayout.db as db

NWELL, DNWELL = (64, 20), (64, 18)


def regions(path, top):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top)
    get = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return get(NWELL), get(DNWELL), layout.dbu


def measure(region, dbu):
    """{area um2, perim um (outer edge only), x, y} of each merged polygon, bottom to top, left to right."""
    found = []
    for polygon in region.each():
        box = polygon.bbox()
        outer = db.SimplePolygon(list(polygon.each_point_hull()))
        found.append({"area": round(polygon.area() * dbu * dbu, 4), "perim": round(outer.perimeter() * dbu, 4),
                      "x": round(box.left * dbu, 3), "y": round(box.bottom * dbu, 3)})
    return sorted(found, key=lambda item: (item["y"], item["x"]))


def check(out, sizes):
    """The schematic's diodes (the size table) must carry the drawn areas and perimeters within 1%."""
    table = {d[0]: (d[2], d[3]) for d in json.load(open(sizes))["diodes"]}
    drawn = {"DW1": out["DW1_nwell_A"], "DW2": out["DW2_nwell_B"], "DW3": out["DW3_pwell_A"],
             "DW4": out["DW4_pwell_B"], "DWD": out["DWD_dnwell_per_cell"]}
    wrong = [f"{k}: table {table.get(k)} drawn {v['area']} {v['perim']}" for k, v in drawn.items()
             if k not in table or abs(table[k][0] - v["area"]) > 0.01 * v["area"]
             or abs(table[k][1] - v["perim"]) > 0.01 * v["perim"]]
    if wrong:
        sys.exit(f"{sizes} differs from the drawn wells: " + "; ".join(wrong))


def main(cell_gds, array_gds, target, sizes=None):
    nwell, dnwell, dbu = regions(cell_gds, "fm_bitcell")
    # the n-wells at A and B stand apart from the deep n-well; the isolated p-wells are its holes in the n-well
    own, holes = measure(nwell.not_interacting(dnwell), dbu), measure(dnwell - nwell, dbu)
    if len(own) != 2 or len(holes) != 2:
        sys.exit(f"expected two n-wells and two isolated p-wells in the cell, found {len(own)} and {len(holes)}")
    box = dnwell.bbox()
    nwell_a, dnwell_a, _ = regions(array_gds, "fm_array")
    rows = measure(dnwell_a, dbu)
    ring = nwell_a.interacting(dnwell_a)
    out = {
        "note": "um2 and um from the drawn GDS (layout/wells.py); A is the cell's left half, B its right",
        "DW1_nwell_A": own[0], "DW2_nwell_B": own[1], "DW3_pwell_A": holes[0], "DW4_pwell_B": holes[1],
        # a row's deep n-well is one strip through its 18 cells; a cell's share of its edge is its two long sides
        "DWD_dnwell_per_cell": {"area": round(dnwell.area() * dbu * dbu, 4), "perim": round(2 * box.width() * dbu, 4)},
        "DWD_dnwell_per_row": rows,
        # the VDDC n-well beyond the deep n-well (ring and MP/MPD band) also faces the substrate; not in the schematic
        "VDDC_nwell_beyond_dnwell_per_cell": {"area": round((nwell.interacting(dnwell) - dnwell).area() * dbu * dbu, 4)},
        "VDDC_nwell_per_row": [dict(one, area_beyond_dnwell=round(area * dbu * dbu, 4)) for one, area in
                               zip(measure(ring, dbu), [(db.Region(piece) - dnwell_a).area() for piece in
                                                        sorted(ring.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))])],
    }
    json.dump(out, open(target, "w"), indent=1)
    for key, value in out.items():
        print(key, value if not isinstance(value, list) else f"{len(value)} x {value[0]}")
    if sizes:
        check(out, sizes)


if __name__ == "__main__":
    main(*sys.argv[1:5])
