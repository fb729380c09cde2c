import math
import os
import re
import sys

import pya

PSD = (14, 0)
PR_BOUNDARY = (189, 4)
BAND_NAMES = ("psd_bottom", "psd_top", "psd_overhang", "subtap_psd_bottom", "subtap_psd_top")


def fail(message):
    print(f"psd_band: {message}", file=sys.stderr)
    sys.exit(1)


def option(name):
    # klayout -rd puts each value in the script globals, and "in" is a python keyword
    value = globals().get(name)
    if not value:
        fail(f"missing -rd {name}=...")
    return value


def template_values(path, names):
    try:
        with open(path) as template:
            text = template.read()
    except OSError as error:
        fail(f"cannot read template {path}: {error.strerror}")
    found = {}
    for match in re.finditer(r"^\s*variable\s+(\S+)(?:[ \t]+([^\s;]+))?", text, re.M):
        found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            fail(f"{name} is missing from {path}")
        raw = found[name]
        if raw is None:
            fail(f"{name} in {path} has no value")
        try:
            value = float(raw)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            fail(f"{name} in {path} is not a number: {raw}")
        values[name] = value
    return values


def to_dbu(name):
    return round(row[name] / layout.dbu)


# options and template
in_path = option("in")
out_path = option("out")
cell_name = option("cell")
row = template_values(option("template"), BAND_NAMES)

# cell and boundary
if not os.path.isfile(in_path):
    fail(f"no such GDS: {in_path}")
layout = pya.Layout()
try:
    layout.read(in_path)
except RuntimeError as error:
    fail(f"cannot read {in_path}: {error}")
cell = layout.cell(cell_name)
if cell is None:
    fail(f"no cell {cell_name} in {in_path}")

boundary_layer = layout.find_layer(*PR_BOUNDARY)
if boundary_layer is None or cell.shapes(boundary_layer).is_empty():
    fail(f"cell {cell_name} has no prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}")
boundary = pya.Region(cell.shapes(boundary_layer)).bbox()

# bands across the whole cell
left = boundary.left - to_dbu("psd_overhang")
right = boundary.right + to_dbu("psd_overhang")
bands = pya.Region()
bands.insert(pya.Box(left, boundary.bottom + to_dbu("psd_bottom"), right, boundary.bottom + to_dbu("psd_top")))
bands.insert(pya.Box(left, boundary.bottom + to_dbu("subtap_psd_bottom"), right, boundary.bottom + to_dbu("subtap_psd_top")))

psd_shapes = cell.shapes(layout.layer(*PSD))
psd = (pya.Region(psd_shapes) + bands).merged()
psd_shapes.clear()
psd_shapes.insert(psd)

# write and rename
out_dir = os.path.dirname(os.path.abspath(out_path))
if not os.path.isdir(out_dir):
    fail(f"no such folder for the output: {out_dir}")
temp_path = os.path.join(out_dir, f".{os.path.basename(out_path)}.{os.getpid()}.tmp")
options = pya.SaveLayoutOptions()
options.format = "GDS2"
try:
    layout.write(temp_path, options)
    os.replace(temp_path, out_path)
except (RuntimeError, OSError) as error:
    if os.path.exists(temp_path):
        os.remove(temp_path)
    fail(f"cannot write {out_path}: {error}")
