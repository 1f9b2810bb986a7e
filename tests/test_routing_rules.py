# ======================================================================
# test_routing_rules.py  Tests of the routing rule check and LEF cuts
# ======================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'routing'
CHECK = ROOT / 'checks' / 'routing_rules.py'
CUTS = ROOT / 'layout' / 'lef_cuts.py'

LAYERS = {'metal1': (8, 0), 'metal1pin': (8, 2), 'metal2': (10, 0), 'via1': (19, 0)}


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = load(CHECK)
cuts = load(CUTS)


def read_case(name):
    """Shapes of a case file, with its includes."""
    case = {'cell': None, 'shapes': [], 'pins': {}, 'obs': {}}
    for line in (CASES / name).read_text().splitlines():
        words = line.split('#')[0].split()
        if not words:
            continue
        if words[0] == 'include':
            included = read_case(words[1])
            case['cell'] = included['cell']
            case['shapes'] += included['shapes']
            for pin, rects in included['pins'].items():
                case['pins'].setdefault(pin, []).extend(rects)
            for layer, rects in included['obs'].items():
                case['obs'].setdefault(layer, []).extend(rects)
        elif words[0] == 'cell':
            case['cell'] = (words[1], float(words[2]), float(words[3]))
        elif words[0] in ('pin', 'lefpin'):
            rect = tuple(map(float, words[2:6]))
            case['pins'].setdefault(words[1], []).append(rect)
            case['shapes'].append(('metal1', rect))
            if words[0] == 'pin':
                case['shapes'].append(('metal1pin', rect))
        elif words[0] == 'obs':
            case['obs'].setdefault(words[1], []).append(tuple(map(float, words[2:6])))
        else:
            case['shapes'].append((words[0], tuple(map(float, words[1:5]))))
    return case


def write_case(name, folder):
    """GDS and LEF of a case; returns their paths."""
    case = read_case(name)
    cell, width, height = case['cell']
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (x1, y1, x2, y2) in case['shapes']:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    gds = folder / f'{cell}.gds'
    layout.write(str(gds))

    lines = ['VERSION 5.7 ;', f'MACRO {cell}', '  CLASS CORE ;', f'  SIZE {width:.3f} BY {height:.3f} ;']
    for pin, rects in case['pins'].items():
        lines += [f'  PIN {pin}', '    DIRECTION INPUT ;', '    USE SIGNAL ;', '    PORT',
                  '      LAYER Metal1 ;']
        lines += [f'        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;' for x1, y1, x2, y2 in rects]
        lines += ['    END', f'  END {pin}']
    if case['obs']:
        lines.append('  OBS')
        for layer, rects in case['obs'].items():
            lines.append(f'      LAYER {layer} ;')
            lines += [f'        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;' for x1, y1, x2, y2 in rects]
        lines.append('  END')
    lines += [f'END {cell}', 'END LIBRARY']
    lef = folder / f'{cell}.lef'
    lef.write_text('\n'.join(lines) + '\n')
    return gds, lef


def run_check(gds, lef):
    return subprocess.run([sys.executable, str(CHECK), str(gds), str(lef)],
                          capture_output=True, text=True, timeout=300)


# ----------------------------------------------------------------------
# Metal2 and Via1 places
# ----------------------------------------------------------------------

def test_good_cell_passes(tmp_path):
    run = run_check(*write_case('good.txt', tmp_path))
    assert run.returncode == 0, run.stdout
    assert 'rules_good pin A: 2 Via1 places' in run.stdout
    assert 'rules_good pin B: 2 Via1 places' in run.stdout


def test_horizontal_metal2_fails(tmp_path):
    run = run_check(*write_case('horizontal_metal2.txt', tmp_path))
    assert run.returncode == 1
    assert 'horizontal Metal2 3.000 um wide' in run.stdout


def test_place_040_from_a_jumper_fails(tmp_path):
    run = run_check(*write_case('jumper_040.txt', tmp_path))
    assert run.returncode == 1
    assert 'pin B offers 1 Via1 place(s)' in run.stdout


def test_place_041_from_a_jumper_passes(tmp_path):
    run = run_check(*write_case('jumper_041.txt', tmp_path))
    assert run.returncode == 0, run.stdout


def test_pin_with_one_place_fails(tmp_path):
    run = run_check(*write_case('one_place.txt', tmp_path))
    assert run.returncode == 1
    assert 'pin B offers 1 Via1 place(s), fewer than 2' in run.stdout


def test_places_are_a_via_pitch_apart():
    places = [(0.0, 0.0), (0.2, 0.0), (0.41, 0.0), (0.41, 0.3), (0.41, 0.41)]
    assert rules.distinct(places) == [(0.0, 0.0), (0.41, 0.0), (0.41, 0.41)]
    assert rules.distinct(list(reversed(places))) == [(0.0, 0.0), (0.41, 0.0), (0.41, 0.41)]


# ----------------------------------------------------------------------
# Pin shapes of the layout
# ----------------------------------------------------------------------

def test_layout_without_pin_shapes_fails(tmp_path):
    run = run_check(*write_case('no_pin_shapes.txt', tmp_path))
    assert run.returncode == 1
    assert 'no Metal1 pin shapes (layer 8/2)' in run.stdout


def test_lef_pin_without_a_layout_pin_shape_fails(tmp_path):
    run = run_check(*write_case('pin_without_shape.txt', tmp_path))
    assert run.returncode == 1
    assert 'pin B of the LEF covers no Metal1 pin shape of the layout' in run.stdout
    assert 'pin A of the LEF' not in run.stdout


# ----------------------------------------------------------------------
# LEF obstructions against the cuts
# ----------------------------------------------------------------------

def test_lef_missing_a_cut_fails(tmp_path):
    run = run_check(*write_case('cut_missing.txt', tmp_path))
    assert run.returncode == 1
    assert 'Via1 cut (3.805, 2.405, 3.995, 2.595) is not a LEF obstruction' in run.stdout


def test_lef_with_an_extra_cut_fails(tmp_path):
    run = run_check(*write_case('cut_extra.txt', tmp_path))
    assert run.returncode == 1
    assert 'LEF Via1 obstruction (0.505, 2.905, 0.695, 3.095) is not a cut of the layout' in run.stdout


def test_lef_cuts_adds_every_cut(tmp_path):
    gds, lef = write_case('cut_missing.txt', tmp_path)
    text = lef.read_text()
    start = text.index('      LAYER Via1 ;')
    end = text.index('  END\n', start)
    lef.write_text(text[:start] + text[end:])
    run = subprocess.run([sys.executable, str(CUTS), str(gds), str(lef)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run_check(gds, lef).returncode == 0


def test_lef_cuts_refuses_a_lef_that_lists_via1(tmp_path):
    gds, lef = write_case('good.txt', tmp_path)
    run = subprocess.run([sys.executable, str(CUTS), str(gds), str(lef)], capture_output=True, text=True)
    assert run.returncode == 1
    assert 'already lists Via1' in run.stderr


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    _, lef = write_case('good.txt', tmp_path)
    run = run_check(tmp_path / 'none.gds', lef)
    assert run.returncode == 1
    assert 'missing' in run.stdout


def test_missing_lef_fails(tmp_path):
    gds, _ = write_case('good.txt', tmp_path)
    run = run_check(gds, tmp_path / 'none.lef')
    assert run.returncode == 1
    assert 'missing' in run.stdout


def test_garbled_rect_fails(tmp_path):
    gds, lef = write_case('good.txt', tmp_path)
    lef.write_text(lef.read_text().replace('RECT 0.300 0.440 1.300 0.650', 'RECT 0.300 0.44O 1.300 0.650'))
    run = run_check(gds, lef)
    assert run.returncode == 1
    assert 'unread RECT line' in run.stdout


def test_unclosed_pin_fails(tmp_path):
    gds, lef = write_case('good.txt', tmp_path)
    lef.write_text(lef.read_text().replace('  END A\n', ''))
    run = run_check(gds, lef)
    assert run.returncode == 1


def test_garbled_layout_fails(tmp_path):
    _, lef = write_case('good.txt', tmp_path)
    garbled = tmp_path / 'garbled.gds'
    garbled.write_bytes(b'not a layout')
    run = run_check(garbled, lef)
    assert run.returncode == 1
    assert 'FAIL' in run.stdout
