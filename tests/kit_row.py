import os
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

LAYER_NAMES = {
    ACTIV: "Activ",
    GATPOLY: "GatPoly",
    CONT: "Cont",
    METAL1: "Metal1",
    PSD: "pSD",
    NWELL: "NWell",
    PR_BOUNDARY: "prBoundary",
}


def fail(message):
    print(f"kit_row: {message}", file=sys.stderr)
    sys.exit(1)


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    name = f"{LAYER_NAMES[layer]} {layer[0]}/{layer[1]}"
    if index is None:
        fail(f"layer {name} is absent from the layout")
    region = db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        fail(f"cell {cell.name} has no shapes on {name}")
    return region


def full_rows(region, left, right, low, high):
    # a merged gap polygon is connected, so its bounding box gives the rows it blocks
    gaps = db.Region(db.Box(left, low, right, high)) - region
    spans = sorted((gap.bbox().bottom, gap.bbox().top) for gap in gaps.each())
    rows = []
    y = low
    for bottom, top in spans:
        if bottom > y:
            rows.append((y, bottom))
        y = max(y, top)
    if y < high:
        rows.append((y, high))
    return rows


def row_at(rows, y, what):
    for bottom, top in rows:
        if bottom < y < top:
            return bottom, top
    fail(f"no {what} across the whole cell at y = {y}")


def overhang(region, box, bottom, top):
    # the smaller side, because some kit cells reach further on the right
    reach = max(box.width(), box.height())
    band = region & db.Region(db.Box(box.left - reach, bottom, box.right + reach, top))
    extent = band.bbox()
    return min(box.left - extent.left, extent.right - box.right)


def core_site(lef_path):
    try:
        with open(lef_path) as lef:
            text = lef.read()
    except OSError as error:
        fail(f"cannot read {lef_path}: {error.strerror}")
    match = re.search(r"\bSITE\s+CoreSite\b(.*?)\bEND\s+CoreSite\b", text, re.S)
    size = match and re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        fail(f"no SITE CoreSite SIZE in {lef_path}")
    return float(size.group(1))


if len(sys.argv) != 3:
    fail("usage: kit_row.py GDS CELL")
gds_path, cell_name = sys.argv[1:]

if not os.path.isfile(gds_path):
    fail(f"no such GDS: {gds_path}")
layout = db.Layout()
layout.read(gds_path)
cell = layout.cell(cell_name)
if cell is None:
    fail(f"no cell {cell_name} in {gds_path}")
dbu = layout.dbu

pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
lef_path = os.path.join(pdk_root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
site = round(core_site(lef_path) / dbu)

activ = layer_region(layout, cell, ACTIV)
gatpoly = layer_region(layout, cell, GATPOLY)
cont = layer_region(layout, cell, CONT)
metal1 = layer_region(layout, cell, METAL1)
psd = layer_region(layout, cell, PSD)
nwell = layer_region(layout, cell, NWELL)
boundary = layer_region(layout, cell, PR_BOUNDARY).bbox()

width = boundary.width()
height = boundary.height()
if site <= 0 or width % site != 0:
    fail(f"cell width {width * dbu:g} is not a whole number of sites of {site * dbu:g}")
vss = boundary.bottom
vdd = boundary.top
low = vss - height
high = vdd + height

values = {}
values["site_width"] = site
values["height"] = height

# rails and taps
rail_bottom, rail_top = row_at(full_rows(metal1, boundary.left, boundary.right, low, high), vss, "Metal1 rail")
values["rail_width"] = rail_top - rail_bottom

activ_rows = full_rows(activ, boundary.left, boundary.right, low, high)
subtap = row_at(activ_rows, vss, "Activ strip under VSS")
welltap = row_at(activ_rows, vdd, "Activ strip under VDD")
values["subtap_bottom"], values["subtap_top"] = (y - vss for y in subtap)
values["welltap_bottom"], values["welltap_top"] = (y - vss for y in welltap)

psd_rows = full_rows(psd, boundary.left, boundary.right, low, high)
subtap_psd = row_at(psd_rows, vss, "pSD around the substrate tap")
values["subtap_psd_bottom"], values["subtap_psd_top"] = (y - vss for y in subtap_psd)

# nwell and the pmos implant
nwell_row = row_at(full_rows(nwell, boundary.left, boundary.right, low, high), vdd, "NWell")
values["nwell_bottom"], values["nwell_top"] = (y - vss for y in nwell_row)
values["nwell_overhang"] = overhang(nwell, boundary, *nwell_row)

inner = [row for row in psd_rows if row[0] > subtap_psd[1] and row[1] < vdd]
if not inner:
    fail("no pSD band across the whole cell over the PMOS")
psd_row = max(inner, key=lambda row: row[1] - row[0])
values["psd_bottom"], values["psd_top"] = (y - vss for y in psd_row)
values["psd_overhang"] = overhang(psd, boundary, *psd_row)

# contacts on the VSS rail
rail_box = db.Box(boundary.left, rail_bottom, boundary.right, rail_top)
on_rail = cont.merged().inside(db.Region(rail_box))
rail_conts = sorted({(c.bbox().left, c.bbox().width()) for c in on_rail.each()})
if len(rail_conts) < 2:
    fail("fewer than two contacts on the VSS rail")
lefts = [left for left, _ in rail_conts]
values["rail_cont_pitch"] = min(b - a for a, b in zip(lefts, lefts[1:]))
values["rail_cont_first"] = lefts[0] - boundary.left
values["cont_size"] = rail_conts[0][1]

gates = gatpoly & activ
if gates.is_empty():
    fail("no GatPoly over Activ")
values["gate_length"] = min(gate.bbox().width() for gate in gates.each())

for name, value in values.items():
    print(f"{name} {round(value * dbu, 6):g}")
