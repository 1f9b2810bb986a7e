#!/usr/bin/env python3
# ======================================================================
# routing_rules.py  Metal2, Via1 places and LEF cuts of one cell
# ======================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
VIA1 = (19, 0)

TRACK_WIDTH     = 0.21    # widest Metal2 that counts as one track
VIA_HALF        = 0.095   # Via1 cut 0.19
M1_SIDE         = 0.01    # Metal1 enclosure of Via1 (V1.c)
M1_END          = 0.05    # Metal1 end cap of Via1 on two opposite sides (V1.c1)
M2_HALF_WIDTH   = 0.10    # Metal2 landing and path, 0.20 wide
M2_HALF_LENGTH  = 0.145   # Metal2 landing with its 0.05 end cap
M2_SPACE        = 0.21
PLACE_PITCH     = 0.41    # one Via1 plus the Via1 space, centre to centre
JUMPER_CLEAR    = 0.41    # jumper centre to a pin's Via1 place
GRID            = 0.005
MIN_PLACES      = 2

EXIT_PASS = 0
EXIT_FAIL = 1


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
@dataclass
class Lef:
    macro: str
    width: float
    height: float
    pins: dict = field(default_factory=dict)        # name -> (use, [rects on Metal1])
    obstructions: dict = field(default_factory=dict)  # layer -> [rects]


NUMBER = r'-?\d+(?:\.\d+)?'


def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f'{path}: missing')
    text = path.read_text()
    macro = re.search(r'^MACRO (\S+)', text, re.M)
    size = re.search(rf'^\s*SIZE ({NUMBER}) BY ({NUMBER}) ;', text, re.M)
    if macro is None or size is None:
        raise RuleError(f'{path}: no MACRO or SIZE line')
    lef = Lef(macro.group(1), float(size.group(1)), float(size.group(2)))

    section = None
    layer = None
    use = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith('#'):
            continue
        if words[0] in ('PIN', 'OBS') and section is not None:
            raise RuleError(f'{path}:{number}: {words[0]} inside the unclosed {section[0]} section')
        if words[0] == 'PIN' and len(words) == 2:
            section = ('pin', words[1])
            lef.pins[words[1]] = ['SIGNAL', []]
            continue
        if words[0] == 'OBS':
            section = ('obs', None)
            continue
        if words[0] == 'END' and len(words) == 2 and section and section[0] == 'pin' and words[1] == section[1]:
            section = None
            continue
        if words[0] == 'END' and len(words) == 1 and section and section[0] == 'obs':
            section = None
            continue
        if section is None:
            continue
        if words[0] == 'USE' and section[0] == 'pin':
            lef.pins[section[1]][0] = words[1]
        elif words[0] == 'LAYER':
            layer = words[1]
        elif words[0] == 'RECT':
            match = re.fullmatch(rf'\s*RECT ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ;\s*', line)
            if match is None:
                raise RuleError(f'{path}:{number}: unread RECT line {line.strip()!r}')
            rect = tuple(float(v) for v in match.groups())
            if rect[2] <= rect[0] or rect[3] <= rect[1]:
                raise RuleError(f'{path}:{number}: empty RECT')
            if section[0] == 'pin':
                if layer == 'Metal1':
                    lef.pins[section[1]][1].append(rect)
            else:
                lef.obstructions.setdefault(layer, []).append(rect)
    if section is not None:
        raise RuleError(f'{path}: section {section[0]} is not closed')
    return lef


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f'{path}: missing')
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f'{path}: {error}') from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f'{path}: {len(tops)} top cells, expected one')
    regions = {}
    for name, spec in (('Metal1 pin', METAL1_PIN), ('Metal2', METAL2), ('Via1', VIA1)):
        index = layout.find_layer(*spec)
        regions[name] = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        regions[name].merge()

    # A cell without jumpers has no Metal2 and no Via1, but every cell has pins.
    if regions['Metal1 pin'].is_empty():
        raise RuleError(f'{path}: no Metal1 pin shapes (layer {METAL1_PIN[0]}/{METAL1_PIN[1]})')
    return layout.dbu, regions


def um(value, dbu):
    return round(value * dbu, 3)


def box_um(box, dbu):
    return (um(box.left, dbu), um(box.bottom, dbu), um(box.right, dbu), um(box.top, dbu))


def region_of(rects, dbu):
    region = db.Region()
    for x1, y1, x2, y2 in rects:
        region.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
    region.merge()
    return region


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
def jumpers(metal2, dbu):
    """Vertical Metal2 jumpers as (x, y1, y2); a shape wider than a track is a finding."""
    found = []
    findings = []
    for polygon in metal2.each():
        x1, y1, x2, y2 = box_um(polygon.bbox(), dbu)
        if not polygon.is_box():
            findings.append(f'Metal2 shape at ({x1}, {y1}) is not a rectangle')
        if x2 - x1 > TRACK_WIDTH + 1e-9:
            findings.append(f'horizontal Metal2 {x2 - x1:.3f} um wide at ({x1}, {y1}) to ({x2}, {y2})')
        found.append(((x1 + x2) / 2.0, y1, y2))
    return found, findings


def distance_to_jumper(x, y, jumper):
    jx, y1, y2 = jumper
    dy = 0.0 if y1 <= y <= y2 else min(abs(y - y1), abs(y - y2))
    return math.hypot(x - jx, dy)


def via_places(pin_region, metal2, jumper_list, height, dbu):
    """Via1 centres on the pin with a free vertical Metal2 path out of the cell."""
    places = []
    bbox = pin_region.bbox()
    step = round(GRID / dbu)
    xs = range(bbox.left, bbox.right + 1, step)
    ys = range(bbox.bottom, bbox.top + 1, step)
    half = round(VIA_HALF / dbu)
    side = round(M1_SIDE / dbu)
    end = round(M1_END / dbu)
    m2w = round(M2_HALF_WIDTH / dbu)
    m2l = round(M2_HALF_LENGTH / dbu)
    space = round(M2_SPACE / dbu)
    top = round(height / dbu)
    for x in xs:
        for y in ys:
            landings = [db.Box(x - half - side, y - half - end, x + half + side, y + half + end),
                        db.Box(x - half - end, y - half - side, x + half + end, y + half + side)]
            if not any((db.Region(box) - pin_region).is_empty() for box in landings):
                continue
            if any(distance_to_jumper(x * dbu, y * dbu, jumper) < JUMPER_CLEAR - 1e-9
                   for jumper in jumper_list):
                continue
            paths = [db.Box(x - m2w, y - m2l, x + m2w, top), db.Box(x - m2w, 0, x + m2w, y + m2l)]
            if not any(metal2.interacting(db.Region(path).sized(space - 1)).is_empty() for path in paths):
                continue
            places.append((x * dbu, y * dbu))
    return places


def distinct(places):
    """Greedy count of places one Via1 pitch apart."""
    chosen = []
    for place in sorted(places):
        if all(max(abs(place[0] - other[0]), abs(place[1] - other[1])) >= PLACE_PITCH - 1e-9
               for other in chosen):
            chosen.append(place)
    return chosen


def check_cell(gds, lef_path):
    """Findings and a per-pin report for one cell."""
    lef = read_lef(lef_path)
    dbu, regions = read_layout(gds)
    findings = []
    report = []

    jumper_list, metal2_findings = jumpers(regions['Metal2'], dbu)
    findings += metal2_findings

    # LEF obstructions against the layout's cuts and Metal2
    cuts = sorted(box_um(polygon.bbox(), dbu) for polygon in regions['Via1'].each())
    listed = sorted(tuple(round(v, 3) for v in rect) for rect in lef.obstructions.get('Via1', []))
    for cut in sorted(set(cuts) - set(listed)):
        findings.append(f'Via1 cut {cut} is not a LEF obstruction')
    for rect in sorted(set(listed) - set(cuts)):
        findings.append(f'LEF Via1 obstruction {rect} is not a cut of the layout')
    metal2_obs = region_of(lef.obstructions.get('Metal2', []), dbu)
    if not (regions['Metal2'] - metal2_obs).is_empty():
        findings.append('Metal2 of the layout is not all under LEF obstructions')

    # Via1 places of every signal pin
    signal = {name: rects for name, (use, rects) in lef.pins.items() if use == 'SIGNAL'}
    if not signal:
        findings.append('the LEF has no signal pin')
    for name, rects in sorted(signal.items()):
        if not rects:
            findings.append(f'pin {name} has no Metal1 shape')
            continue
        if (region_of(rects, dbu) & regions['Metal1 pin']).is_empty():
            findings.append(f'pin {name} of the LEF covers no Metal1 pin shape of the layout')
        places = distinct(via_places(region_of(rects, dbu), regions['Metal2'], jumper_list,
                                     lef.height, dbu))
        report.append(f'{lef.macro} pin {name}: {len(places)} Via1 places')
        if len(places) < MIN_PLACES:
            findings.append(f'pin {name} offers {len(places)} Via1 place(s), fewer than {MIN_PLACES}')
    for jx, y1, y2 in jumper_list:
        report.append(f'{lef.macro} Metal2 jumper at x = {jx:.3f} from {y1:.3f} to {y2:.3f}')
    return findings, report


def main(argv=None):
    parser = argparse.ArgumentParser(description='Check a cell\'s Metal2, pin Via1 places and LEF cuts.')
    parser.add_argument('gds')
    parser.add_argument('lef')
    options = parser.parse_args(argv)
    try:
        findings, report = check_cell(options.gds, options.lef)
    except RuleError as error:
        print(f'routing_rules: FAIL: {error}')
        return EXIT_FAIL
    for line in report:
        print(f'routing_rules: {line}')
    for finding in findings:
        print(f'routing_rules: {finding}')
    if findings:
        print('routing_rules: FAIL')
        return EXIT_FAIL
    print('routing_rules: PASS')
    return EXIT_PASS


if __name__ == '__main__':
    sys.exit(main())
