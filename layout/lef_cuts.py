#!/usr/bin/env python3
# ======================================================================
# lef_cuts.py  Via1 obstructions from the layout into the LEF
# ======================================================================

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

VIA1 = (19, 0)


def via1_boxes(gds):
    """Via1 cuts of the top cell, flattened, in um."""
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f'{gds}: {len(tops)} top cells, expected one')
    index = layout.find_layer(*VIA1)
    if index is None:
        return []
    region = db.Region(tops[0].begin_shapes_rec(index))
    boxes = []
    for polygon in region.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ValueError(f'{gds}: Via1 shape at {box} is not a rectangle')
        boxes.append(tuple(round(v * layout.dbu, 3) for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(boxes)


def add_obstructions(text, boxes, macro):
    """LEF text with one Via1 layer added to the macro's OBS section."""
    if re.search(r'^\s*LAYER Via1 ;', text, re.M):
        raise ValueError('the LEF already lists Via1')
    end = re.search(rf'^END {re.escape(macro)}\s*$', text, re.M)
    if end is None:
        raise ValueError(f'no END {macro} line')
    lines = ['      LAYER Via1 ;'] + [f'        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;'
                                       for x1, y1, x2, y2 in boxes]
    body = text[:end.start()]
    obs = body.rfind('  OBS\n')
    if obs >= 0:
        close = body.rfind('  END\n')
        if close < obs:
            raise ValueError('OBS section is not closed')
        return body[:close] + '\n'.join(lines) + '\n' + body[close:] + text[end.start():]
    return body + '  OBS\n' + '\n'.join(lines) + '\n  END\n' + text[end.start():]


def main(argv=None):
    parser = argparse.ArgumentParser(description='Add the layout\'s Via1 cuts to a LEF as obstructions.')
    parser.add_argument('gds')
    parser.add_argument('lef')
    options = parser.parse_args(argv)
    try:
        lef = Path(options.lef)
        text = lef.read_text()
        macro = re.search(r'^MACRO (\S+)', text, re.M)
        if macro is None:
            raise ValueError('no MACRO line')
        boxes = via1_boxes(options.gds)
        if boxes:
            lef.write_text(add_obstructions(text, boxes, macro.group(1)))
    except (OSError, ValueError, RuntimeError) as error:
        print(f'lef_cuts: {error}', file=sys.stderr)
        return 1
    print(f'lef_cuts: {len(boxes)} Via1 obstructions in {options.lef}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
