#!/usr/bin/env python3
# ==========================================================================
# measure_template.py
# Measures the row template from the kit cells
# ==========================================================================

import argparse
import math
import os
import re
import sys

import klayout.db as db

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_1")
SITE_CELL = "sg13g2_fill_1"

# The kit's cells carry their outline on prBoundary.boundary (189/4), and
# leave the drawing purpose 189/0 empty.
LAYERS = {
    "Activ":      (1, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}

NAMES = (
    "cell_height",
    "site_width",
    "rail_width",
    "nwell_bottom",
    "nwell_top",
    "nwell_overhang",
    "psd_tap_bottom",
    "psd_tap_top",
    "psd_pmos_bottom",
    "psd_pmos_top",
    "tap_vss_bottom",
    "tap_vss_top",
    "tap_vdd_bottom",
    "tap_vdd_top",
    "tap_cut_size",
    "tap_cut_offset",
    "tap_cut_pitch",
)

# half the 0.005 um manufacturing grid
TOLERANCE = 0.0025

TEMPLATE_LINE = re.compile(r"set\s+template\((\w+)\)\s+(\S+)")


class TemplateError(Exception):
    pass


# --------------------------------------------------------------------------
# Layout access
# --------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise TemplateError(f"cannot read GDS {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0]
        raise TemplateError(f"cannot read GDS {path}: {reason}")
    return layout


def layer_region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    region = db.Region()
    if index is not None:
        region = db.Region(cell.begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise TemplateError(
            f"{cell.name} has no {name} ({layer}/{datatype}) shapes")
    return region


def full_width_bands(region, left, right):
    """Return the y intervals over which region covers every x in [left, right]."""
    extent = region.bbox()
    strip = db.Region(db.Box(left, extent.bottom, right, extent.top))
    gaps = sorted((polygon.bbox().bottom, polygon.bbox().top)
                  for polygon in (strip - region).each())

    bands = []
    y = extent.bottom
    for bottom, top in gaps:
        if bottom > y:
            bands.append((y, bottom))
        y = max(y, top)
    if extent.top > y:
        bands.append((y, extent.top))
    return bands


def band_through(bands, y, what, cell):
    found = [band for band in bands if band[0] <= y <= band[1]]
    if len(found) != 1:
        raise TemplateError(f"{cell.name} has no full-width {what}")
    return found[0]


# --------------------------------------------------------------------------
# One cell
# --------------------------------------------------------------------------

def tap_cuts(cuts, strip, row, cell, left):
    row_cuts = sorted((polygon.bbox() for polygon in cuts.each()
                       if polygon.bbox().bottom >= strip[0]
                       and polygon.bbox().top <= strip[1]),
                      key=lambda box: box.left)
    if not row_cuts:
        raise TemplateError(f"{cell.name} has no Cont cut in its {row} tap")

    sizes = {(box.width(), box.height()) for box in row_cuts}
    if len(sizes) != 1:
        raise TemplateError(f"{cell.name} has {row} tap cuts of unequal size")
    width, height = sizes.pop()
    if width != height:
        raise TemplateError(f"{cell.name} has {row} tap cuts that are not square")

    steps = {second.left - first.left
             for first, second in zip(row_cuts, row_cuts[1:])}
    if len(steps) > 1:
        raise TemplateError(f"{cell.name} has {row} tap cuts on an uneven pitch")
    pitch = steps.pop() if steps else None

    return width, row_cuts[0].left - left, pitch


def measure_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise TemplateError(f"{name} is not in the GDS")

    # boundary and rails
    boundary = layer_region(layout, cell, "prBoundary")
    if boundary.count() != 1 or not boundary.is_box():
        raise TemplateError(f"{name} has a prBoundary that is not one rectangle")
    frame = boundary.bbox()
    left, right = frame.left, frame.right

    metal1 = full_width_bands(layer_region(layout, cell, "Metal1"), left, right)
    vss = band_through(metal1, frame.bottom, "Metal1 rail at the boundary bottom", cell)
    vdd = band_through(metal1, frame.top, "Metal1 rail at the boundary top", cell)
    if vss[1] - vss[0] != vdd[1] - vdd[0]:
        raise TemplateError(f"{name} has VSS and VDD rails of unequal width")
    vss_centre = (vss[0] + vss[1]) / 2
    vdd_centre = (vdd[0] + vdd[1]) / 2
    if vss_centre != frame.bottom or vdd_centre != frame.top:
        raise TemplateError(f"{name} has rails that are not centred on its prBoundary")

    values = {
        "cell_height": vdd_centre - vss_centre,
        "rail_width": vss[1] - vss[0],
    }
    if name == SITE_CELL:
        values["site_width"] = frame.width()

    # NWell band
    nwell_region = layer_region(layout, cell, "NWell")
    nwell_bands = full_width_bands(nwell_region, left, right)
    if len(nwell_bands) != 1:
        raise TemplateError(f"{name} has no single full-width NWell band")
    nwell = nwell_bands[0]
    extent = nwell_region.bbox()
    if left - extent.left != extent.right - right:
        raise TemplateError(f"{name} has unequal NWell overhangs left and right")
    values["nwell_bottom"] = nwell[0] - vss_centre
    values["nwell_top"] = nwell[1] - vss_centre
    values["nwell_overhang"] = left - extent.left

    # pSD bands
    psd_bands = full_width_bands(layer_region(layout, cell, "pSD"), left, right)
    psd_tap = band_through(psd_bands, vss_centre, "pSD band over the VSS tap", cell)
    psd_pmos = [band for band in psd_bands
                if band[0] >= nwell[0] and band[1] <= nwell[1]]
    if len(psd_pmos) != 1:
        raise TemplateError(f"{name} has no single full-width pSD band inside NWell")
    values["psd_tap_bottom"] = psd_tap[0] - vss_centre
    values["psd_tap_top"] = psd_tap[1] - vss_centre
    values["psd_pmos_bottom"] = psd_pmos[0][0] - vss_centre
    values["psd_pmos_top"] = psd_pmos[0][1] - vss_centre

    # Activ tap strips
    activ_bands = full_width_bands(layer_region(layout, cell, "Activ"), left, right)
    tap_vss = band_through(activ_bands, vss_centre, "Activ tap under VSS", cell)
    tap_vdd = band_through(activ_bands, vdd_centre, "Activ tap under VDD", cell)
    values["tap_vss_bottom"] = tap_vss[0] - vss_centre
    values["tap_vss_top"] = tap_vss[1] - vss_centre
    values["tap_vdd_bottom"] = tap_vdd[0] - vss_centre
    values["tap_vdd_top"] = tap_vdd[1] - vss_centre

    # tap contact cuts
    cuts = layer_region(layout, cell, "Cont")
    rows = [tap_cuts(cuts, tap_vss, "VSS", cell, left),
            tap_cuts(cuts, tap_vdd, "VDD", cell, left)]
    for index, quantity in enumerate(("tap_cut_size", "tap_cut_offset", "tap_cut_pitch")):
        found = {row[index] for row in rows if row[index] is not None}
        if len(found) > 1:
            raise TemplateError(f"{name} has VSS and VDD taps that differ in {quantity}")
        values[quantity] = found.pop() if found else None

    return frame.width(), values


# --------------------------------------------------------------------------
# All cells
# --------------------------------------------------------------------------

def measure(path):
    layout = read_layout(path)
    found = {}
    widths = {}
    for name in CELLS:
        widths[name], values = measure_cell(layout, name)
        for quantity, value in values.items():
            if value is None:
                continue
            if quantity in found and found[quantity][1] != value:
                first, earlier = found[quantity]
                raise TemplateError(
                    f"{quantity} disagrees: {first} gives {earlier * layout.dbu:.3f}, "
                    f"{name} gives {value * layout.dbu:.3f}")
            found.setdefault(quantity, (name, value))

    for quantity in NAMES:
        if quantity not in found:
            raise TemplateError(f"{quantity} could not be measured from {', '.join(CELLS)}")

    site = found["site_width"][1]
    for name, width in widths.items():
        if width % site:
            raise TemplateError(f"{name} is not a whole number of sites wide")

    return {quantity: round(found[quantity][1] * layout.dbu, 6) for quantity in NAMES}


# --------------------------------------------------------------------------
# Template file
# --------------------------------------------------------------------------

def read_template(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"cannot read template {path}: {error.__class__.__name__}")

    template = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = TEMPLATE_LINE.fullmatch(text)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TemplateError(f"{path}:{number}: cannot parse '{text}'")
        name = match.group(1)
        if name in template:
            raise TemplateError(f"{path}:{number}: template({name}) is set twice")
        template[name] = value
    return template


def compare(measured, template):
    problems = []
    for name in NAMES:
        if name not in template:
            problems.append(f"{name}: missing from the template")
        elif abs(measured[name] - template[name]) > TOLERANCE:
            problems.append(f"{name}: measured {measured[name]:.3f}, "
                            f"template {template[name]:.3f}")
    for name in template:
        if name not in measured:
            problems.append(f"{name}: in the template but not measured")
    return problems


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Measure the row template from the kit cells.")
    parser.add_argument("--gds", help="GDS to read instead of the kit's")
    parser.add_argument("--compare", metavar="TEMPLATE", help="template.tcl to compare with")
    arguments = parser.parse_args()

    try:
        gds = arguments.gds
        if gds is None:
            if not os.environ.get("PDK_ROOT"):
                raise TemplateError("PDK_ROOT is not set and no --gds was given")
            gds = os.path.join(os.environ["PDK_ROOT"], KIT_GDS)

        template = read_template(arguments.compare) if arguments.compare else None
        measured = measure(gds)
    except TemplateError as error:
        print(f"measure_template: {error}", file=sys.stderr)
        return 2

    for name in NAMES:
        print(f"{name:<16}{measured[name]:6.3f}")

    if template is None:
        return 0
    problems = compare(measured, template)
    for problem in problems:
        print(f"template: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"template: {len(NAMES)} quantities agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
