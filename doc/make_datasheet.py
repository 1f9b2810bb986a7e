#!/usr/bin/env python3
# ======================================================================
# make_datasheet.py  One-page datasheet of each library cell
# ======================================================================

import argparse
import importlib.util
import math
import re
import subprocess
import sys
import textwrap
from pathlib import Path
from xml.sax.saxutils import escape

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'checks'))
import liberty as reader  # noqa: E402
import project  # noqa: E402

GENERATOR = 'doc/make_datasheet.py'
COMMAND   = 'make datasheets'
LIBRARY   = 'bo_stdcell'
SIZING    = ROOT / 'benches' / 'sizing' / 'size.py'
TEMPLATE  = ROOT / 'tech' / 'template.tcl'

# Comparison point (ns, pF)
SLEW = 0.0966
LOAD = 0.0234

# Liberty figures against the same figures of the kit comparison
AGREEMENT = 0.02

ANALYSIS = ('A Comparative Analysis of Different Approximate Adders Used for Image '
            'Compression and Image Addition')
COMPRESSORS = ('Design of low-power, high-speed approximate 4:2 compressors for efficient '
               'partial product reduction in multipliers')


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------
# Cells and their kit-gate equivalents
# ----------------------------------------------------------------------
# bo_fa_1 is set beside kit_fa_b, the NAND-NAND adder of the sizing
# note, because the width of that adder (28 sites) is the one its own
# width is held against. kit_fa_a leaks less in the kit comparison.

CELLS = {
    'bo_fa_1':      {'kind': 'full adder',                'equivalent': 'kit_fa_b'},
    'bo_fa_ama1_1': {'kind': 'approximate full adder',    'equivalent': 'kit_ama1'},
    'bo_ha_1':      {'kind': 'half adder',                'equivalent': 'kit_ha'},
    'bo_maj3_1':    {'kind': 'three-input majority gate', 'equivalent': 'kit_maj'},
}

# ----------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------
# A page holds PAGE_LINES lines. Every line of text that is printed
# counts one: the title, each section title, each line of a paragraph
# as written and each table row, header included. Blank lines, comments,
# directives, title underlines and table rules count none. A paragraph
# made only of image substitutions is one row of figures, drawn
# FIGURE_HEIGHT high, and counts FIGURE_LINES. Any other markup stops
# the count, so nothing on the page goes uncounted.

PAGE_LINES    = 60
LINE_HEIGHT   = 4.0     # mm
FIGURE_LINES  = 12
FIGURE_HEIGHT = FIGURE_LINES * LINE_HEIGHT
PAGE_WIDTH    = 170.0   # mm
FIGURE_GAP    = 5.0     # mm
FIGURE_BYTES  = 100 * 1024
WRAP          = 78

UNDERLINE     = re.compile(r'^([=\-~^"\'`#*+])\1{2,}$')
TABLE_RULE    = re.compile(r'^=+( +=+)*$')
SUBSTITUTIONS = re.compile(r'^\|[\w-]+\|( +\|[\w-]+\|)*$')
EXPLICIT      = re.compile(r'^\.\.( |$)')
KNOWN_MARKUP  = re.compile(r'^\.\. (\|[\w-]+\| image::|image::|figure::)')
FIGURE_ALONE  = re.compile(r'^\.\. (image|figure)::')


def page_lines(text):
    """Lines of a page under the rule above; unknown markup fails."""
    lines = [line.rstrip() for line in text.splitlines()]
    count = 0
    number = 0
    while number < len(lines):
        line = lines[number]
        number += 1
        if not line or TABLE_RULE.match(line) or UNDERLINE.match(line):
            continue
        if EXPLICIT.match(line):
            if '::' in line and not KNOWN_MARKUP.match(line):
                raise DatasheetError(f'line {number}: {line!r} is markup the page count '
                                     'does not know')
            if FIGURE_ALONE.match(line):
                count += FIGURE_LINES
            # Its indented body and the blank lines inside it
            while number < len(lines):
                following = next((later for later in lines[number:] if later), '')
                if lines[number].startswith((' ', '\t')) or (
                        not lines[number] and following.startswith((' ', '\t'))):
                    number += 1
                else:
                    break
            continue
        if line.startswith((' ', '\t')):
            raise DatasheetError(f'line {number}: indented text {line.strip()!r} is markup '
                                 'the page count does not know')
        count += FIGURE_LINES if SUBSTITUTIONS.match(line) else 1
    return count


# ----------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------

def paragraph(text):
    # Keep an equation and a number with its unit on one line
    kept = re.sub(r'``[^`]*``', lambda match: match.group().replace(' ', '\u00a0'), text)
    kept = kept.replace(' %', '\u00a0%')
    return [line.replace('\u00a0', ' ') for line in textwrap.wrap(kept, WRAP)] + ['']


def heading(text, mark):
    return [text, mark * len(text), '']


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = '  '.join('=' * width for width in widths)
    lines = [rule, '  '.join(f'{cell:{width}s}' for cell, width in zip(header, widths)).rstrip(),
             rule]
    for row in rows:
        cells = (f'{str(cell):{width}s}' for cell, width in zip(row, widths))
        lines.append('  '.join(cells).rstrip())
    return lines + [rule, '']


def listing(names):
    names = list(names)
    if len(names) == 1:
        return names[0]
    return ', '.join(names[:-1]) + ' and ' + names[-1]


def device_ranges(names):
    """MN1, MN2, MN3, MN13 as MN1 to MN3, MN13."""
    parts = []
    for name in names:
        match = re.fullmatch(r'([A-Za-z]+)(\d+)', name)
        last = parts[-1] if parts else None
        if (match and last and last[0] == match.group(1)
                and int(match.group(2)) == last[2] + 1):
            last[2] = int(match.group(2))
        elif match:
            parts.append([match.group(1), int(match.group(2)), int(match.group(2))])
        else:
            parts.append([name, None, None])
    words = []
    for prefix, first, last in parts:
        if first is None:
            words.append(prefix)
        elif last - first >= 2:
            words.append(f'{prefix}{first} to {prefix}{last}')
        else:
            words += [f'{prefix}{number}' for number in range(first, last + 1)]
    return ', '.join(words)


def short(corner):
    return corner.split('_')[0]


# ----------------------------------------------------------------------
# Cell functions
# ----------------------------------------------------------------------
# models/functions.tcl is the one source of cell functions, and
# models/tables.tcl knows which published column each derived one
# comes from.

FUNCTIONS_SCRIPT = r'''
source models/functions.tcl
source models/tables.tcl
foreach name $names {
    set cell [functions::cell $name]
    set inputs [dict get $cell inputs]
    puts "inputs\t$name\t$inputs"
    dict for {output expression} [dict get $cell outputs] {
        puts "output\t$name\t$output\t$expression"
    }
    set count [llength $inputs]
    for {set row 0} {$row < (1 << $count)} {incr row} {
        set values {}
        set bits {}
        foreach pin $inputs {
            set bit [expr {($row >> ($count - 1 - [llength $bits])) & 1}]
            lappend bits $bit
            dict set values $pin $bit
        }
        set results {}
        dict for {output expression} [dict get $cell outputs] {
            lappend results [functions::evaluate $expression $values]
        }
        puts "row\t$name\t$bits\t$results"
    }
    if {![dict exists $tables::cells $name]} {
        continue
    }
    set design [dict get $tables::cells $name design]
    set tables $tables::truth_tables
    dict set tables compressor $tables::compressor
    dict for {number spec} $tables {
        set labels [lindex [dict get $spec heading] end]
        set columns [dict get $spec columns]
        dict for {output expression} [dict get $cell outputs] {
            set index [lsearch -exact $columns [list output $design $output]]
            if {$index >= 0} {
                puts "column\t$name\t$number\t$design\t$output\t[lindex $labels $index]"
            }
        }
    }
}
'''


def read_functions(names, root=ROOT):
    for name in names:
        if not re.fullmatch(r'\w+', name):
            raise DatasheetError(f'{name!r} is not a cell name')
    script = f'set names {{{" ".join(names)}}}\n' + FUNCTIONS_SCRIPT
    try:
        done = subprocess.run(['tclsh'], input=script, capture_output=True, text=True,
                              cwd=root, timeout=60)
    except FileNotFoundError:
        raise DatasheetError('tclsh is not installed; it reads models/functions.tcl') from None
    except subprocess.TimeoutExpired:
        raise DatasheetError('tclsh took over 60 s to read models/functions.tcl') from None
    if done.returncode != 0:
        raise DatasheetError(f'models/functions.tcl: {done.stderr.strip()}')

    functions = {name: {'inputs': None, 'outputs': {}, 'rows': [], 'columns': {}}
                 for name in names}
    for line in done.stdout.splitlines():
        fields = line.split('\t')
        if len(fields) < 3 or fields[1] not in functions:
            raise DatasheetError(f'unparsed line from models/functions.tcl: {line!r}')
        kind, name = fields[0], fields[1]
        cell = functions[name]
        if kind == 'inputs' and len(fields) == 3:
            cell['inputs'] = fields[2].split()
        elif kind == 'output' and len(fields) == 4:
            cell['outputs'][fields[2]] = fields[3]
        elif kind == 'row' and len(fields) == 4:
            cell['rows'].append(([int(bit) for bit in fields[2].split()],
                                 [int(bit) for bit in fields[3].split()]))
        elif kind == 'column' and len(fields) == 6:
            cell['columns'].setdefault((fields[2], fields[3]), {})[fields[4]] = fields[5]
        else:
            raise DatasheetError(f'unparsed line from models/functions.tcl: {line!r}')
    for name, cell in functions.items():
        if not cell['inputs'] or not cell['outputs']:
            raise DatasheetError(f'models/functions.tcl gave no inputs or outputs of {name}')
        if len(cell['rows']) != 1 << len(cell['inputs']):
            raise DatasheetError(f'models/functions.tcl gave {len(cell["rows"])} rows of {name}')
        if len(cell['columns']) > 1:
            raise DatasheetError(f'{name} is derived from more than one published table')
    return functions


def function_source(name, cell):
    """Where the function of a cell comes from, as a phrase."""
    if not cell['columns']:
        return 'written in models/functions.tcl, as no published table covers it'
    (table, design), labels = next(iter(cell['columns'].items()))
    if sorted(labels) != sorted(cell['outputs']) or not all(labels.values()):
        raise DatasheetError(f'{name}: published columns {labels} do not cover its outputs')
    columns = listing(labels[output] for output in cell['outputs'])
    if table == 'compressor':
        where = f'{COMPRESSORS}, Section 3, Table 1'
    else:
        where = f'{ANALYSIS}, Table {table}'
    return f'{where}, {columns}'


# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

def site_width(path=TEMPLATE):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f'{path} is missing')
    found = re.findall(r'^set template\(site_width\)\s+([0-9.]+)\s*$', path.read_text(), re.M)
    if len(found) != 1:
        raise DatasheetError(f'{path}: {len(found)} site widths, not one')
    return float(found[0])


def read_lef(path, name):
    """SIZE and pin directions of one MACRO."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f'{path} is missing')
    macro, size, pins, pin = None, None, {}, None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith('#'):
            continue
        if words[0] == 'MACRO' and len(words) == 2:
            macro = words[1]
        elif macro != name:
            continue
        elif words == ['END', name]:
            macro = None
        elif words[0] == 'SIZE':
            match = re.fullmatch(r'\s*SIZE\s+(\d+\.?\d*)\s+BY\s+(\d+\.?\d*)\s*;\s*', raw)
            if match is None or size is not None:
                raise DatasheetError(f'{path}:{number}: unparsed SIZE line {raw.strip()!r}')
            size = (float(match.group(1)), float(match.group(2)))
        elif words[0] == 'PIN' and len(words) == 2:
            pin = words[1]
        elif words[0] == 'DIRECTION' and pin is not None:
            if len(words) != 3 or words[2] != ';':
                raise DatasheetError(f'{path}:{number}: unparsed DIRECTION line {raw.strip()!r}')
            pins[pin] = words[1].lower()
        elif words == ['END', str(pin)]:
            pin = None
    if size is None:
        raise DatasheetError(f'{path} has no MACRO {name} with a SIZE')
    if size[0] <= 0 or size[1] <= 0:
        raise DatasheetError(f'{path}: {name} has an empty SIZE')
    return size, pins


SPICE_SCALE = {'': 1.0, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12}


def spice_length(word, where):
    match = re.fullmatch(r'(\d+\.?\d*(?:e[+-]?\d+)?)([munp]?)', word.lower())
    if match is None:
        raise DatasheetError(f'{where}: cannot read the length {word!r}')
    return float(match.group(1)) * SPICE_SCALE[match.group(2)] * 1e6


def read_cdl(path, name):
    """MOS devices of one subcircuit: name -> (model, width um, multiplier)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f'{path} is missing')
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith('*'):
            continue
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    devices, inside, found = {}, False, False
    for line in lines:
        words = line.split()
        if words[0].lower() == '.subckt':
            inside = len(words) > 1 and words[1] == name
            found = found or inside
        elif words[0].lower() == '.ends':
            inside = False
        elif inside:
            where = f'{path}: {words[0]}'
            models = [word for word in words if re.fullmatch(r'sg13_(lv|hv)_[np]mos', word)]
            if words[0][0] not in 'Mm' or len(models) != 1:
                raise DatasheetError(f'{where} is not a MOS device')
            settings = dict(word.lower().split('=', 1) for word in words if '=' in word)
            if 'w' not in settings:
                raise DatasheetError(f'{where} has no width')
            try:
                multiplier = int(settings.get('m', '1'))
            except ValueError:
                raise DatasheetError(f'{where} has m={settings["m"]}') from None
            if multiplier < 1 or words[0] in devices:
                raise DatasheetError(f'{where} is given twice or has m={multiplier}')
            devices[words[0]] = (models[0], spice_length(settings['w'], where), multiplier)
    if not found:
        raise DatasheetError(f'{path} has no subcircuit {name}')
    if not devices:
        raise DatasheetError(f'{path}: {name} holds no MOS device')
    return devices


def load_segments(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f'{path} is missing; it lists the diffusion segments')
    spec = importlib.util.spec_from_file_location('datasheet_sizing', path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return {name: {segment: list(devices) for segment, (devices, _) in cell['stacks'].items()}
            for name, cell in module.CELLS.items()}


def segment_widths(name, segments, devices):
    """Width of each diffusion segment, one width for all its devices."""
    if name not in segments:
        raise DatasheetError(f'benches/sizing/size.py lists no segments of {name}')
    rows, covered = [], []
    for segment, names in segments[name].items():
        missing = [device for device in names if device not in devices]
        if missing:
            raise DatasheetError(f'{name}: segment {segment} names {listing(missing)}, '
                                 'which the CDL does not hold')
        widths = sorted({round(devices[device][1], 4) for device in names})
        if len(widths) != 1:
            raise DatasheetError(f'{name}: segment {segment} has widths '
                                 f'{listing(f"{width:g}" for width in widths)} um in the CDL')
        rows.append((segment, device_ranges(names), widths[0]))
        covered += names
    left = sorted(set(devices) - set(covered))
    if left:
        raise DatasheetError(f'{name}: {listing(left)} of the CDL lie in no segment')
    return rows


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def read_corner(folder, corner):
    library = reader.read_liberty(Path(folder) / f'{LIBRARY}_{corner}.lib')
    for name, wanted in (('time_unit', '1ns'), ('leakage_power_unit', '1pW')):
        if reader.text(library, name) != wanted:
            raise DatasheetError(f'{library.where()}: {name} is not "{wanted}"')
    unit = library.attributes.get('capacitive_load_unit', ([[]], 0))[0]
    if not isinstance(unit, list) or [item.lower() for item in unit[0]] != ['1', 'pf']:
        raise DatasheetError(f'{library.where()}: capacitive_load_unit is not (1,pf)')
    return library


def liberty_pins(cell, function):
    inputs = [pin.name for pin in reader.pins(cell, 'input')]
    outputs = [pin.name for pin in reader.pins(cell, 'output')]
    if (sorted(inputs) != sorted(function['inputs'])
            or sorted(outputs) != sorted(function['outputs'])):
        raise DatasheetError(f'{cell.where()}: pins {listing(sorted(inputs + outputs))} '
                             'differ from the cell function')


def leakage_states(cell, inputs):
    """Leakage (pW) of every input state, first input most significant."""
    groups = reader.children(cell, 'leakage_power')
    values = []
    for state in reader.states(inputs):
        holding = [group for group in groups
                   if reader.evaluate(reader.text(group, 'when'), state, group.where())]
        if len(holding) != 1:
            raise DatasheetError(f'{cell.where()}: {len(holding)} leakage_power groups hold at '
                                 + ' '.join(f'{pin}={bit}' for pin, bit in state.items()))
        values.append(reader.number(holding[0], 'value'))
    return values


def arc_tables(cell, output, inputs):
    """Every timing group of an output by arc (pin, sense) and edge."""
    arcs = {}
    for group in reader.children(reader.only(cell, 'pin', output), 'timing'):
        pin = reader.text(group, 'related_pin')
        if pin not in inputs:
            raise DatasheetError(f'{group.where()}: related_pin is not an input of the cell')
        sense = reader.text(group, 'timing_sense').replace('_unate', '')
        for edge in ('rise', 'fall'):
            arcs.setdefault((pin, sense), {}).setdefault(edge, []).append(
                reader.table(group, f'cell_{edge}'))
    if not arcs:
        raise DatasheetError(f'{cell.where()}: output {output} has no timing group')
    return arcs


def worst_arc(arcs, edge, inputs, where):
    """(arc, delay ps, table) of the slowest group; of equal delays the first arc in pin order."""
    best = None
    for key in sorted(arcs, key=lambda key: (inputs.index(key[0]), key[1])):
        for values in arcs[key].get(edge, []):
            delay = reader.at(values, SLEW, LOAD, f'{where}, {key[0]} cell_{edge}') * 1e3
            if not math.isfinite(delay) or delay <= 0:
                raise DatasheetError(f'{where}: {key[0]} cell_{edge} is {delay} ps')
            if best is None or delay > best[1]:
                best = (key, delay, values)
    if best is None:
        raise DatasheetError(f'{where}: no {edge} arc')
    return best


def limit(pin, name, corners):
    values = {round(reader.number(pin[corner], name), 9) for corner in corners}
    if len(values) != 1:
        raise DatasheetError(f'{pin[corners[0]].where()}: {name} differs between corners')
    return values.pop()


# ----------------------------------------------------------------------
# Kit comparison
# ----------------------------------------------------------------------

def parse_table(lines, start, where):
    """Header and rows of the first simple table at or after start."""
    number = start
    while number < len(lines) and not TABLE_RULE.match(lines[number]):
        if re.match(r'^\d+(\.\d+)* ', lines[number]) and number > start:
            break
        number += 1
    if number >= len(lines) or not TABLE_RULE.match(lines[number]):
        raise DatasheetError(f'{where}: no table')
    rule = lines[number]
    spans = [(match.start(), match.end()) for match in re.finditer(r'=+', rule)]

    def cells(line, at):
        for (_, end), (following, _) in zip(spans, spans[1:]):
            if line[end:following].strip():
                raise DatasheetError(f'{where}, line {at + 1}: text between table columns')
        return [line[begin:(spans[index + 1][0] if index + 1 < len(spans) else None)].strip()
                for index, (begin, _) in enumerate(spans)]

    if number + 2 >= len(lines) or lines[number + 2] != rule:
        raise DatasheetError(f'{where}, line {number + 1}: table without a header')
    header = cells(lines[number + 1], number + 1)
    rows = []
    number += 3
    while number < len(lines) and lines[number] != rule:
        if not lines[number].strip():
            raise DatasheetError(f'{where}, line {number + 1}: table without its closing rule')
        rows.append(cells(lines[number], number))
        number += 1
    if number >= len(lines):
        raise DatasheetError(f'{where}: table without its closing rule')
    return header, rows


def comparison_number(text, where):
    if text == '-':
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DatasheetError(f'{where}: {text!r} is not a number')
    return value


ARC_ROW = re.compile(r'^(\w+) to (\w+) (positive|negative|non), (rise|fall)$')


def read_comparison(path, cell, equivalent, corners):
    """Figures of one pair of doc/comparison.rst: label -> {column -> value}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f'{path} is missing')
    lines = path.read_text().splitlines()

    equivalents = {}
    for number, line in enumerate(lines):
        if line == '2 Equivalents':
            header, rows = parse_table(lines, number, f'{path}, Section 2')
            if 'Kit cells' not in header:
                raise DatasheetError(f'{path}, Section 2: no column "Kit cells"')
            equivalents = {row[0]: row[header.index('Kit cells')] for row in rows}
    if not equivalents.get(equivalent):
        raise DatasheetError(f'{path}: Section 2 does not list the kit cells of {equivalent}')

    title = re.compile(rf'^4\.\d+ {re.escape(cell)} against {re.escape(equivalent)}$')
    starts = [number for number, line in enumerate(lines) if title.match(line)]
    if len(starts) != 1:
        raise DatasheetError(f'{path}: {len(starts)} sections of {cell} against {equivalent}, '
                             'not one')
    where = f'{path}, section {lines[starts[0]]}'
    header, rows = parse_table(lines, starts[0] + 1, where)
    columns = {}
    for corner in corners:
        for side, label in (('cell', cell), ('equivalent', equivalent), ('ratio', 'Ratio')):
            name = f'{label} {short(corner)}'
            if name not in header:
                raise DatasheetError(f'{where}: no column "{name}"')
            columns[side, corner] = header.index(name)
    figures = {}
    for row in rows:
        if row[0] in figures:
            raise DatasheetError(f'{where}: row "{row[0]}" is given twice')
        figures[row[0]] = {key: comparison_number(row[index], f'{where}, row "{row[0]}"')
                           for key, index in columns.items()}
    return {'figures': figures, 'where': where, 'equivalent': equivalents[equivalent]}


def comparison_row(comparison, label):
    if label not in comparison['figures']:
        raise DatasheetError(f'{comparison["where"]}: no row "{label}"')
    return comparison['figures'][label]


def comparison_worst(comparison, output, edge, side, corner):
    """Slowest arc of one output and edge in the kit comparison, in ps."""
    delays = []
    for label, values in comparison['figures'].items():
        match = ARC_ROW.match(label)
        if match and match.group(2) == output and match.group(4) == edge:
            if values[side, corner] is not None:
                delays.append(values[side, corner])
    if not delays:
        raise DatasheetError(f'{comparison["where"]}: no {output} {edge} arc of the {side}')
    return max(delays)


def agree(liberty_value, comparison_value, what):
    if comparison_value is None or comparison_value <= 0:
        raise DatasheetError(f'{what}: the kit comparison gives {comparison_value}')
    if abs(liberty_value - comparison_value) > AGREEMENT * comparison_value:
        raise DatasheetError(f'{what}: the Liberty gives {liberty_value:.1f} and '
                             f'doc/comparison.rst {comparison_value:.1f}, more than '
                             f'{AGREEMENT:.0%} apart, so the two come from different runs')


# ----------------------------------------------------------------------
# Layout figure
# ----------------------------------------------------------------------
# Kit layer names, GDS layer and datatype, and the kit's colours, in the
# order they are drawn

LAYERS = [
    ('NWell',      31,  0, '#268c6b', 0.25),
    ('pSD',        14,  0, '#ccb899', 0.35),
    ('Activ',       1,  0, '#00ff00', 0.45),
    ('GatPoly',     5,  0, '#bf4026', 0.65),
    ('Metal1',      8,  0, '#39bfff', 0.50),
    ('Cont',        6,  0, '#00ffff', 1.00),
    ('Via1',       19,  0, '#ccccff', 1.00),
    ('Metal2',     10,  0, '#ccccd9', 0.55),
]
BOUNDARY = ('prBoundary', 189, 4, '#9900e6')
LABEL_LAYER = (8, 25)
REQUIRED_LAYER = 'Metal1'

# Figure units are 0.1 mm
UNIT           = 0.1
LEGEND_COLUMNS = 5
LEGEND_ENTRY   = 160
LEGEND_ROW     = 40
MARGIN         = 10
FONT           = 22


def svg_number(value):
    text = f'{value:.2f}'.rstrip('0').rstrip('.')
    return '0' if text in ('-0', '') else text


def svg_open(width, height, name, what):
    return [f'<svg xmlns="http://www.w3.org/2000/svg" width="{svg_number(width * UNIT)}mm" '
            f'height="{svg_number(height * UNIT)}mm" viewBox="0 0 {svg_number(width)} '
            f'{svg_number(height)}" font-family="sans-serif" font-size="{FONT}">',
            f'<!-- {name}  {what}. Generated by {GENERATOR} with {COMMAND}. Do not edit. -->']


def polygon_path(polygon):
    """Hull and holes of a polygon as one path, in database units."""
    loops = [list(polygon.each_point_hull())]
    loops += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    words = []
    for loop in loops:
        words.append(f'M{loop[0].x} {loop[0].y}')
        for before, point in zip(loop, loop[1:]):
            if point.y == before.y:
                words.append(f'H{point.x}')
            elif point.x == before.x:
                words.append(f'V{point.y}')
            else:
                words.append(f'L{point.x} {point.y}')
        words.append('Z')
    return ''.join(words)


def read_gds(path, name):
    """Merged polygons of each drawn layer and the pin labels of one cell."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f'{path} is missing; make layout writes it')
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DatasheetError(f'{path}: {error}') from None
    if not layout.has_cell(name):
        raise DatasheetError(f'{path} holds no cell {name}')
    cell = layout.cell(name)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise DatasheetError(f'{path}: database unit {layout.dbu} um, not 0.001')

    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    shapes = {}
    for kit_name, layer, datatype, *_ in LAYERS + [BOUNDARY]:
        paths = sorted(polygon_path(polygon) for polygon in region(layer, datatype).each())
        if paths:
            shapes[kit_name] = paths
    if REQUIRED_LAYER not in shapes:
        raise DatasheetError(f'{path}: {name} has no shapes on {REQUIRED_LAYER}')

    labels = []
    index = layout.find_layer(*LABEL_LAYER)
    if index is not None:
        found = cell.begin_shapes_rec(index)
        while not found.at_end():
            if found.shape().is_text():
                text = found.shape().text.transformed(found.trans())
                labels.append((text.string, text.x, text.y))
            found.next()
    bounds = cell.bbox()
    return {'shapes': shapes, 'labels': sorted(labels),
            'box': (bounds.left, bounds.bottom, bounds.right, bounds.top)}


def layout_svg(name, gds):
    names = [layer[0] for layer in LAYERS + [BOUNDARY] if layer[0] in gds['shapes']]
    columns = min(LEGEND_COLUMNS, len(names))
    rows = -(-len(names) // LEGEND_COLUMNS)
    height = FIGURE_HEIGHT / UNIT
    drawing = height - 2 * MARGIN - rows * LEGEND_ROW
    left, bottom, right, top = gds['box']
    scale = drawing / (top - bottom)
    width = max((right - left) * scale, columns * LEGEND_ENTRY) + 2 * MARGIN
    offset = (width - (right - left) * scale) / 2

    def figure_x(x):
        return offset + (x - left) * scale

    def figure_y(y):
        return MARGIN + (top - y) * scale

    lines = svg_open(width, height, f'{name}_layout.svg', f'Layout of {name} from its GDS')
    lines.append(f'<g transform="matrix({scale:.6g} 0 0 {-scale:.6g} '
                 f'{svg_number(figure_x(0))} {svg_number(figure_y(0))})">')
    for kit_name, _, _, colour, opacity in LAYERS:
        if kit_name in gds['shapes']:
            lines.append(f'<g fill="{colour}" fill-opacity="{opacity:g}" stroke="#000000" '
                         'stroke-width="5">')
            lines += [f'<path d="{path}"/>' for path in gds['shapes'][kit_name]]
            lines.append('</g>')
    if BOUNDARY[0] in gds['shapes']:
        lines.append(f'<g fill="none" stroke="{BOUNDARY[3]}" stroke-width="20" '
                     'stroke-dasharray="100 60">')
        lines += [f'<path d="{path}"/>' for path in gds['shapes'][BOUNDARY[0]]]
        lines.append('</g>')
    lines.append('</g>')

    lines.append('<g text-anchor="middle" font-weight="bold">')
    for text, x, y in gds['labels']:
        lines.append(f'<text x="{svg_number(figure_x(x))}" '
                     f'y="{svg_number(figure_y(y) + FONT / 3)}">{escape(text)}</text>')
    lines.append('</g>')

    # Legend
    colours = {layer[0]: layer for layer in LAYERS}
    for number, kit_name in enumerate(names):
        x = MARGIN + (number % LEGEND_COLUMNS) * LEGEND_ENTRY
        y = height - MARGIN - (rows - number // LEGEND_COLUMNS) * LEGEND_ROW + 8
        if kit_name in colours:
            swatch = (f'fill="{colours[kit_name][3]}" fill-opacity="{colours[kit_name][4]:g}" '
                      'stroke="#000000" stroke-width="1"')
        else:
            swatch = f'fill="none" stroke="{BOUNDARY[3]}" stroke-width="2" stroke-dasharray="6 3"'
        lines.append(f'<rect x="{svg_number(x)}" y="{svg_number(y)}" width="30" height="24" '
                     f'{swatch}/>')
        lines.append(f'<text x="{svg_number(x + 38)}" y="{svg_number(y + 20)}">{kit_name}</text>')
    lines.append('</svg>')
    return '\n'.join(lines) + '\n', width * UNIT


# ----------------------------------------------------------------------
# Delay figure
# ----------------------------------------------------------------------

PLOT_LEFT    = 110
PLOT_RIGHT   = 560
PLOT_TOP     = 20
PLOT_BOTTOM  = 400
LEGEND_LEFT  = 590
LEGEND_WIDTH = 130
COLOURS      = ['#1f77b4', '#d62728', '#2ca02c', '#9467bd', '#ff7f0e', '#8c564b']
DASHES       = ['', '12 6', '3 4']


def nice_step(span, count=5):
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 2.5, 5, 10):
        if factor * power >= raw:
            return factor * power
    return 10 * power


def tick_text(value, step):
    digits = max(0, -math.floor(math.log10(step) + 1e-9))
    if abs(step * 10 ** digits - round(step * 10 ** digits)) > 1e-9:
        digits += 1
    return f'{value:.{digits}f}'


def delay_svg(name, curves, corners, slew):
    """curves: list of (output, edge, corner, loads pF, delays ps)."""
    keys = []
    for output, edge, _, _, _ in curves:
        if (output, edge) not in keys:
            keys.append((output, edge))
    if len(keys) > len(COLOURS) or len(corners) > len(DASHES):
        raise DatasheetError(f'{name}: {len(keys)} outputs and edges or {len(corners)} corners '
                             'are more than the delay figure can tell apart')
    loads = [load for curve in curves for load in curve[3]]
    delays = [delay for curve in curves for delay in curve[4]]
    if not all(math.isfinite(value) and value >= 0 for value in loads + delays) \
            or max(loads) <= 0 or max(delays) <= 0:
        raise DatasheetError(f'{name}: the worst arcs hold a load or delay that cannot be drawn')
    x_step = nice_step(max(loads))
    y_step = nice_step(max(delays))
    x_top = max(loads)
    y_top = math.ceil(max(delays) / y_step - 1e-9) * y_step

    def plot_x(load):
        return PLOT_LEFT + load / x_top * (PLOT_RIGHT - PLOT_LEFT)

    def plot_y(delay):
        return PLOT_BOTTOM - delay / y_top * (PLOT_BOTTOM - PLOT_TOP)

    width = LEGEND_LEFT + LEGEND_WIDTH
    height = FIGURE_HEIGHT / UNIT
    lines = svg_open(width, height, f'{name}_delay.svg',
                     f'Delay of the worst arcs of {name} against load at {slew:g} ns')

    # Axes and ticks
    lines.append('<g stroke="#000000" stroke-width="1.5" fill="none">')
    lines.append(f'<path d="M{PLOT_LEFT} {PLOT_TOP}V{PLOT_BOTTOM}H{PLOT_RIGHT}"/>')
    lines.append('</g>')
    lines.append('<g stroke="#c0c0c0" stroke-width="1">')
    ticks_x = [step * x_step for step in range(int(x_top / x_step + 1e-9) + 1)]
    ticks_y = [step * y_step for step in range(int(round(y_top / y_step)) + 1)]
    for tick in ticks_x[1:]:
        lines.append(f'<path d="M{svg_number(plot_x(tick))} {PLOT_TOP}V{PLOT_BOTTOM}"/>')
    for tick in ticks_y[1:]:
        lines.append(f'<path d="M{PLOT_LEFT} {svg_number(plot_y(tick))}H{PLOT_RIGHT}"/>')
    lines.append('</g>')
    lines.append('<g text-anchor="middle">')
    for tick in ticks_x:
        lines.append(f'<text x="{svg_number(plot_x(tick))}" y="{PLOT_BOTTOM + 28}">'
                     f'{tick_text(tick, x_step)}</text>')
    lines.append(f'<text x="{(PLOT_LEFT + PLOT_RIGHT) // 2}" y="{PLOT_BOTTOM + 62}">'
                 'Load (pF)</text>')
    lines.append(f'<text transform="rotate(-90)" x="{-(PLOT_TOP + PLOT_BOTTOM) // 2}" y="24">'
                 'Delay (ps)</text>')
    lines.append('</g>')
    lines.append('<g text-anchor="end">')
    for tick in ticks_y:
        lines.append(f'<text x="{PLOT_LEFT - 8}" y="{svg_number(plot_y(tick) + 8)}">'
                     f'{tick_text(tick, y_step)}</text>')
    lines.append('</g>')

    # Curves
    lines.append('<g fill="none" stroke-width="3">')
    for output, edge, corner, curve_loads, curve_delays in curves:
        colour = COLOURS[keys.index((output, edge))]
        dash = DASHES[corners.index(corner)]
        points = ' '.join(f'{svg_number(plot_x(load))},{svg_number(plot_y(delay))}'
                          for load, delay in zip(curve_loads, curve_delays))
        dashed = f' stroke-dasharray="{dash}"' if dash else ''
        lines.append(f'<polyline stroke="{colour}"{dashed} points="{points}"/>')
    lines.append('</g>')

    # Legend
    entries = [(f'{output} {edge}', COLOURS[number], '') for number, (output, edge) in
               enumerate(keys)]
    entries += [(short(corner), '#000000', DASHES[number]) for number, corner in enumerate(corners)]
    for number, (text, colour, dash) in enumerate(entries):
        y = PLOT_TOP + 20 + number * 36
        dashed = f' stroke-dasharray="{dash}"' if dash else ''
        lines.append(f'<path d="M{LEGEND_LEFT} {y}h40" stroke="{colour}" stroke-width="3"'
                     f'{dashed}/>')
        lines.append(f'<text x="{LEGEND_LEFT + 50}" y="{y + 8}">{text}</text>')
    lines.append('</svg>')
    return '\n'.join(lines) + '\n', width * UNIT


# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------

def gather(name, sources, corners, functions, segments, site):
    """Every figure of one datasheet, each checked against its other sources."""
    if name not in CELLS:
        raise DatasheetError(f'{name} has no entry in the generator\'s CELLS; add its kind '
                             'and kit-gate equivalent')
    function = functions[name]
    inputs, outputs = function['inputs'], list(function['outputs'])
    equivalent = CELLS[name]['equivalent']

    libraries = {corner: reader.only(sources['libraries'][corner], 'cell', name)
                 for corner in corners}
    for cell in libraries.values():
        liberty_pins(cell, function)
    size, lef_pins = read_lef(Path(sources['lef']) / f'{name}.lef', name)
    for pin in inputs + outputs:
        wanted = 'input' if pin in inputs else 'output'
        if lef_pins.get(pin) != wanted:
            raise DatasheetError(f'{sources["lef"]}/{name}.lef: pin {pin} is '
                                 f'{lef_pins.get(pin, "missing")}, not {wanted}')
    devices = read_cdl(Path(sources['cdl']) / f'{name}.cdl', name)
    comparison = read_comparison(sources['comparison'], name, equivalent, corners)

    # Size
    area = size[0] * size[1]
    sites = round(size[0] / site)
    if abs(sites * site - size[0]) > 1e-6:
        raise DatasheetError(f'{name}: width {size[0]} um is not a whole number of sites')
    footprints = set()
    for corner, cell in libraries.items():
        if abs(reader.number(cell, 'area') - area) > 1e-3:
            raise DatasheetError(f'{cell.where()}: area {reader.number(cell, "area")} against '
                                 f'{area:.4f} um2 from the LEF SIZE')
        footprints.add(reader.text(cell, 'cell_footprint'))
    if len(footprints) != 1:
        raise DatasheetError(f'{name}: cell_footprint differs between corners')
    transistors = sum(multiplier for _, _, multiplier in devices.values())
    first = corners[0]
    for label, mine in (('Width (sites)', sites), ('Transistors', transistors)):
        theirs = comparison_row(comparison, label)['cell', first]
        if theirs != mine:
            raise DatasheetError(f'{comparison["where"]}: {label} of {name} is {theirs}, '
                                 f'the views give {mine}')
    equivalent_sites = comparison_row(comparison, 'Width (sites)')['equivalent', first]
    equivalent_area = comparison_row(comparison, 'Area')['equivalent', first]
    equivalent_transistors = comparison_row(comparison, 'Transistors')['equivalent', first]
    size_rows = [
        ('Width, sites (um)', f'{sites} ({size[0]:.2f})',
         f'{equivalent_sites:.0f} ({equivalent_sites * site:.2f})',
         f'{sites / equivalent_sites:.3f}'),
        ('Area (um2)', f'{area:.2f}', f'{equivalent_area:.2f}', f'{area / equivalent_area:.3f}'),
        ('Transistors', f'{transistors}', f'{equivalent_transistors:.0f}',
         f'{transistors / equivalent_transistors:.3f}'),
    ]

    # Pins
    pins = []
    for pin in inputs + outputs:
        groups = {corner: reader.only(libraries[corner], 'pin', pin) for corner in corners}
        if pin in inputs:
            capacitance = [reader.number(groups[corner], 'capacitance') * 1e3
                           for corner in corners]
            pins.append([pin, 'input'] + [f'{value:.2f}' for value in capacitance]
                        + [f'{limit(groups, "max_transition", corners):g}', '-'])
        else:
            pins.append([pin, 'output'] + ['-'] * len(corners)
                        + ['-', f'{limit(groups, "max_capacitance", corners):g}'])

    # Leakage
    leakage = {corner: leakage_states(libraries[corner], inputs) for corner in corners}
    leakage_ratio = {}
    for number, state in enumerate(reader.states(inputs)):
        code = ' '.join(f'{pin}{bit}' for pin, bit in state.items())
        label = f'Leakage, {code}'
        row = comparison_row(comparison, label)
        for corner in corners:
            agree(leakage[corner][number], row['cell', corner],
                  f'{name} leakage in state {code} at {corner}')
            if row['ratio', corner] is None:
                raise DatasheetError(f'{comparison["where"]}: row "{label}" has no ratio')
            leakage_ratio[number, corner] = row['ratio', corner]

    # Timing
    # Each ratio sets the slowest arc of the output and edge in the kit
    # comparison against the slowest of the equivalent, whichever arcs
    # those are. The plotted curve is the slowest group's table at the
    # middle slew.
    timing, curves, slews = [], [], set()
    for output in outputs:
        arcs = {corner: arc_tables(libraries[corner], output, inputs) for corner in corners}
        for edge in ('rise', 'fall'):
            row = [output, edge]
            for corner in corners:
                key, delay, values = worst_arc(arcs[corner], edge, inputs,
                                               f'{libraries[corner].where()}, pin {output}')
                agree(delay, comparison_worst(comparison, output, edge, 'cell', corner),
                      f'{name} {output} {edge} at {corner}')
                ratio = (comparison_worst(comparison, output, edge, 'cell', corner)
                         / comparison_worst(comparison, output, edge, 'equivalent', corner))
                row += [f'{key[0]} {key[1]}', f'{delay:.1f}', f'{ratio:.3f}']
                middle = len(values.index_1) // 2
                slews.add(values.index_1[middle])
                curves.append((output, edge, corner, values.index_2,
                               [value * 1e3 for value in values.values[middle]]))
            timing.append(row)
    if len(slews) != 1:
        raise DatasheetError(f'{name}: the middle slews of the worst arcs differ '
                             f'({listing(f"{slew:g}" for slew in sorted(slews))} ns)')

    return {
        'name': name, 'function': function, 'inputs': inputs, 'outputs': outputs,
        'equivalent': equivalent, 'equivalent_cells': comparison['equivalent'],
        'size': size, 'size_rows': size_rows, 'wider_by': sites - round(equivalent_sites),
        'footprint': footprints.pop(), 'segments': segment_widths(name, segments, devices),
        'pins': pins, 'leakage': leakage, 'leakage_ratio': leakage_ratio, 'timing': timing,
        'curves': curves, 'slew': slews.pop(),
    }


def document(sheet, corners, figures):
    name = sheet['name']
    function = sheet['function']
    equivalent = sheet['equivalent']
    lines = ['.. ' + '=' * 70,
             f'.. {name}.rst  Datasheet of {name}',
             f'.. Generated by {GENERATOR} with {COMMAND}. Do not edit.',
             '.. ' + '=' * 70,
             '']
    lines += heading(f'{name} {CELLS[name]["kind"]}', '=')

    # Function and leakage
    equations = listing(f'``{output} = {expression}``'
                        for output, expression in function['outputs'].items())
    lines += heading('1 Function and leakage', '-')
    lines += paragraph(
        f'{name} computes {equations} ({function_source(name, function)}). The truth table '
        f'and the leakage from every source are listed below, with each ratio to {equivalent}.')
    header = sheet['inputs'] + sheet['outputs']
    for corner in corners:
        header += [f'Leakage {short(corner)} (pW)', f'Ratio {short(corner)}']
    rows = []
    for number, (bits, results) in enumerate(function['rows']):
        row = [str(bit) for bit in bits + results]
        for corner in corners:
            row += [f'{sheet["leakage"][corner][number]:.1f}',
                    f'{sheet["leakage_ratio"][number, corner]:.3f}']
        rows.append(row)
    lines += rst_table(header, rows)

    # Pins
    lines += heading('2 Pins', '-')
    lines += paragraph('The pins and their Liberty limits are listed below.')
    header = (['Pin', 'Direction'] + [f'Capacitance {short(corner)} (fF)' for corner in corners]
              + ['max_transition (ns)', 'max_capacitance (pF)'])
    lines += rst_table(header, sheet['pins'])

    # Size
    height = sheet['size'][1]
    lines += heading('3 Size', '-')
    lines += paragraph(
        f'The cell is {height:.2f} um high, and its footprint is {sheet["footprint"]}. Its '
        f'size is listed below beside that of {equivalent} ({sheet["equivalent_cells"]}).')
    lines += rst_table(['Figure', name, equivalent, 'Ratio'], sheet['size_rows'])
    wider = sheet['wider_by']
    if wider > 0:
        lines += paragraph(f'{name} is {wider} site{"s" if wider > 1 else ""} wider than '
                           f'{equivalent}.')
    lines += paragraph('The device widths of each diffusion segment are given in the CDL and '
                       'in Sizing of the adder cells.')

    # Timing
    lines += heading('4 Timing', '-')
    lines += paragraph(
        f'The worst arc of each output and edge at {SLEW} ns and {LOAD} pF is listed below '
        f'with its ratio to {equivalent}. Every arc stays in the characterisation tables.')
    header = ['Output', 'Edge']
    for corner in corners:
        header += [f'Arc {short(corner)}', f'Delay {short(corner)} (ps)', f'Ratio {short(corner)}']
    lines += rst_table(header, sheet['timing'])

    # Figures
    lines += heading('5 Layout and delay', '-')
    if figures['side_by_side']:
        lines += ['|layout| |delay|', '']
    else:
        lines += ['|layout|', '', '|delay|', '']
    lines += [f'.. |layout| image:: {name}_layout.svg',
              f'   :alt: layout of {name}',
              f'.. |delay| image:: {name}_delay.svg',
              f'   :alt: delay of {name} against load',
              '']
    where = ('Figure 1 (left)', 'Figure 2 (right)') if figures['side_by_side'] else (
        'Figure 1', 'Figure 2')
    lines += paragraph(
        f'{where[0]} is the layout from the built GDS, and {where[1]} the delay of the arcs '
        f'of Section 4 against load at {sheet["slew"]:g} ns.')
    return '\n'.join(lines).rstrip() + '\n'


def figure_size(file_name, text):
    size = len(text.encode())
    if size > FIGURE_BYTES:
        raise DatasheetError(f'{file_name} is {size} bytes, past the {FIGURE_BYTES} of a figure')


def datasheet(name, sources, corners, functions, segments, site):
    """Text, figures and page count of one cell."""
    sheet = gather(name, sources, corners, functions, segments, site)
    gds = read_gds(Path(sources['gds']) / f'{name}.gds', name)
    layout, layout_width = layout_svg(name, gds)
    delay, delay_width = delay_svg(name, sheet['curves'], corners, sheet['slew'])
    for file_name, text in ((f'{name}_layout.svg', layout), (f'{name}_delay.svg', delay)):
        figure_size(file_name, text)
    if max(layout_width, delay_width) > PAGE_WIDTH:
        raise DatasheetError(f'{name}: a figure is {max(layout_width, delay_width):.0f} mm wide, '
                             f'past the page width of {PAGE_WIDTH:g} mm')

    # One row of figures when both fit the page width, else one row each
    side_by_side = layout_width + FIGURE_GAP + delay_width <= PAGE_WIDTH
    text = document(sheet, corners, {'side_by_side': side_by_side})
    count = page_lines(text)
    if count > PAGE_LINES:
        raise DatasheetError(f'{name}: {count} lines, past the page of {PAGE_LINES}')
    return {f'{name}.rst': text, f'{name}_layout.svg': layout, f'{name}_delay.svg': delay}, count


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def generate(options):
    corners = project.corner_names(options.limits)
    cells = project.cell_names(options.config)
    if options.cell:
        unknown = [name for name in options.cell if name not in cells]
        if unknown:
            raise DatasheetError(f'{listing(unknown)} not in [library] cells of {options.config}')
        cells = [name for name in cells if name in options.cell]
    sources = {
        'libraries': {corner: read_corner(options.lib, corner) for corner in corners},
        'lef': options.lef, 'cdl': options.cdl, 'gds': options.gds,
        'comparison': options.comparison,
    }
    functions = read_functions(cells)
    segments = load_segments(options.sizing)
    site = site_width(options.template)
    files, counts = {}, {}
    for name in cells:
        written, counts[name] = datasheet(name, sources, corners, functions, segments, site)
        files.update(written)
    return files, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description='Write the one-page datasheet of every cell.')
    parser.add_argument('--out', type=Path, default=ROOT / 'build' / 'doc' / 'datasheets')
    parser.add_argument('--cell', action='append', metavar='CELL',
                        help='only this cell (repeatable)')
    parser.add_argument('--lib', type=Path, default=ROOT / 'lib')
    parser.add_argument('--lef', type=Path, default=ROOT / 'lef')
    parser.add_argument('--cdl', type=Path, default=ROOT / 'cdl')
    parser.add_argument('--gds', type=Path, default=ROOT / 'build' / 'gds')
    parser.add_argument('--comparison', type=Path, default=ROOT / 'doc' / 'comparison.rst')
    parser.add_argument('--sizing', type=Path, default=SIZING)
    parser.add_argument('--template', type=Path, default=TEMPLATE)
    parser.add_argument('--limits', type=Path, default=project.LIMITS)
    parser.add_argument('--config', type=Path, default=project.CONFIG)
    parser.add_argument('--count', type=Path, metavar='FILE',
                        help='print the page lines of one reStructuredText file and stop')
    options = parser.parse_args(argv)

    if options.count is not None:
        try:
            if not options.count.is_file():
                raise DatasheetError(f'{options.count} is missing')
            count = page_lines(options.count.read_text())
        except DatasheetError as error:
            print(f'make_datasheet: {error}', file=sys.stderr)
            return 1
        print(f'{options.count}: {count} lines of {PAGE_LINES}')
        if count > PAGE_LINES:
            print(f'make_datasheet: {options.count} is past one page', file=sys.stderr)
            return 1
        return 0

    # A failed run removes the old datasheets, so they cannot pass for new ones.
    try:
        files, counts = generate(options)
    except (DatasheetError, reader.LibertyError, project.ProjectError) as error:
        for path in sorted(options.out.glob('*.rst')) + sorted(options.out.glob('*.svg')):
            path.unlink()
        print(f'make_datasheet: {error}', file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    for path in sorted(options.out.glob('*.rst')) + sorted(options.out.glob('*.svg')):
        if path.name not in files:
            path.unlink()
    for file_name, text in sorted(files.items()):
        (options.out / file_name).write_text(text)
    for name, count in counts.items():
        sizes = ', '.join(f'{(options.out / file_name).stat().st_size / 1024:.1f} kB'
                          for file_name in (f'{name}_layout.svg', f'{name}_delay.svg'))
        print(f'make_datasheet: {name}, {count} lines of {PAGE_LINES}, figures {sizes}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
