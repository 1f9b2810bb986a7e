# ======================================================================
# test_sizing_reference.py  Sizing driver against the kit's Liberty
# ======================================================================

import importlib.util
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'sizing'

SPEC = importlib.util.spec_from_file_location('size', ROOT / 'benches' / 'sizing' / 'size.py')
size = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(size)

LEAKAGE_TOLERANCE = 0.15
DELAY_TOLERANCE   = 0.10

# Kit cells of the reference adder, output pin and function
KIT_LOGIC = {
    'sg13g2_xor2_1':  ('X', lambda a, b: a ^ b),
    'sg13g2_nand2_1': ('Y', lambda a, b: 1 - (a & b)),
}


class LibertyError(Exception):
    pass


def kit_file(*parts):
    return Path(os.environ['PDK_ROOT']).joinpath('ihp-sg13g2', *parts)


def kit_library():
    return kit_file('libs.ref', 'sg13g2_stdcell', 'lib', 'sg13g2_stdcell_typ_1p20V_25C.lib')


def kit_netlist():
    return kit_file('libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')


# ----------------------------------------------------------------------
# Liberty reading
# ----------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f'{path}: no such file')
    return path.read_text()


def group_body(text, start):
    depth = 0
    for position in range(start, len(text)):
        if text[position] == '{':
            depth += 1
        elif text[position] == '}':
            depth -= 1
            if depth == 0:
                return text[start + 1:position]
    raise LibertyError('unbalanced braces')


def groups(text, head):
    return [group_body(text, match.end() - 1)
            for match in re.finditer(r'^\s*' + head + r'\s*\{', text, re.M)]


def liberty_cell(text, name):
    found = groups(text, r'cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)')
    if len(found) != 1:
        raise LibertyError(f'{name}: {len(found)} cell groups')
    return found[0]


def attribute(text, name):
    found = re.findall(r'^\s*' + re.escape(name) + r'\s*:\s*("[^"]*"|[^;]*);', text, re.M)
    if len(found) != 1:
        raise LibertyError(f'{name}: {len(found)} values')
    return found[0].strip().strip('"').strip()


def number(text):
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f'not a number: {text}')


def when_holds(expression, pins):
    inner = expression.strip()
    if inner.startswith('(') and inner.endswith(')'):
        inner = inner[1:-1]
    holds = True
    for term in re.split(r'\s*[&*]\s*', inner.strip()):
        match = re.fullmatch(r'(!?)(\w+)', term)
        if not match or match.group(2) not in pins:
            raise LibertyError(f'unparsed when: {expression}')
        holds &= pins[match.group(2)] == (0 if match.group(1) else 1)
    return holds


def state_leakage(cell_text, pins):
    """Leakage of the one leakage_power group whose when holds for pins."""
    entries = [(number(attribute(body, 'value')), attribute(body, 'when'))
               for body in groups(cell_text, r'leakage_power\s*\(\s*\)')]
    if not entries:
        raise LibertyError('no leakage_power groups')
    matching = [value for value, when in entries if when_holds(when, pins)]
    if len(matching) != 1:
        raise LibertyError(f'{len(matching)} leakage states hold for {pins}')
    return matching[0]


def numbers(text):
    return [number(word) for word in text.split(',')]


def index_point(index, value):
    found = [position for position, point in enumerate(index) if abs(point - value) < 1e-6]
    if len(found) != 1:
        raise LibertyError(f'{value:g} is not an index point of {index}')
    return found[0]


def table_point(cell_text, kind, slew, load):
    """Table value at an index point, slew in ns and load in pF."""
    found = groups(cell_text, re.escape(kind) + r'\s*\(\s*\w*\s*\)')
    if len(found) != 1:
        raise LibertyError(f'{kind}: {len(found)} tables')
    body = found[0]
    first = re.search(r'index_1\s*\(\s*"([^"]*)"\s*\)', body)
    second = re.search(r'index_2\s*\(\s*"([^"]*)"\s*\)', body)
    values = re.search(r'values\s*\((.*)\)\s*;', body, re.S)
    if not (first and second and values):
        raise LibertyError(f'{kind}: incomplete table')
    index_1, index_2 = numbers(first.group(1)), numbers(second.group(1))
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', values.group(1))]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f'{kind}: table shape does not match its index')
    return rows[index_point(index_1, slew)][index_point(index_2, load)]


def library_conditions(text):
    """Fail unless units, thresholds and typical corner match the driver."""
    head = text[:text.find('cell (')]
    _, vdd, temperature = size.CORNERS['typ']
    units = {'time_unit': '1ns', 'leakage_power_unit': '1pW'}
    values = {
        'slew_derate_from_library': 1,
        'input_threshold_pct_rise': 50, 'input_threshold_pct_fall': 50,
        'output_threshold_pct_rise': 50, 'output_threshold_pct_fall': 50,
        'slew_lower_threshold_pct_rise': 20, 'slew_lower_threshold_pct_fall': 20,
        'slew_upper_threshold_pct_rise': 80, 'slew_upper_threshold_pct_fall': 80,
        'nom_voltage': vdd, 'nom_temperature': temperature,
    }
    wrong = [name for name, unit in units.items() if attribute(head, name) != unit]
    wrong += [name for name, value in values.items()
              if abs(number(attribute(head, name)) - value) > 1e-9]
    if not re.search(r'capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)', head):
        wrong.append('capacitive_load_unit')
    if wrong:
        raise LibertyError('conditions differ: ' + ', '.join(wrong))


# ----------------------------------------------------------------------
# Kit netlist and reference adder
# ----------------------------------------------------------------------

def kit_ports(netlist, name):
    found = re.findall(r'^\.subckt\s+' + re.escape(name) + r'\s+(.*)$', netlist, re.M | re.I)
    if len(found) != 1:
        raise LibertyError(f'{name}: {len(found)} subcircuits in the kit netlist')
    return found[0].split()


def reference_pins(netlist, state):
    """Pin levels of every kit cell of the reference adder in one input state."""
    lines = size.KIT_ADDER.splitlines()
    instances = []
    for line in lines[1:-1]:
        words = line.split()
        instances.append((words[-1], dict(zip(kit_ports(netlist, words[-1]), words[1:-1]))))
    levels = dict(zip(['A', 'B', 'CI'], state))
    for _ in instances:
        for cell, pins in instances:
            output, function = KIT_LOGIC[cell]
            if pins['A'] in levels and pins['B'] in levels:
                levels[pins[output]] = function(levels[pins['A']], levels[pins['B']])
    result = []
    for cell, pins in instances:
        if any(net not in levels for port, net in pins.items() if port not in ('VDD', 'VSS')):
            raise LibertyError(f'{cell}: unresolved pin in the reference adder')
        result.append((cell, {port: levels[net] for port, net in pins.items()
                              if port not in ('VDD', 'VSS')}))
    return result


def within(measured, reference, tolerance):
    return abs(measured - reference) <= tolerance * reference


# ----------------------------------------------------------------------
# Measurements with the driver
# ----------------------------------------------------------------------

def inverter_delays(folder):
    """Output rise and output fall of sg13g2_inv_1 in seconds."""
    ports = kit_ports(read_text(kit_netlist()), 'sg13g2_inv_1')
    cell = {'ports': ports, 'inputs': ['A'], 'outputs': ['Y'],
            'logic': lambda a: {'y': 1 - a}}
    arcs = [(0, 'fall', (1,), 'y'), (0, 'rise', (0,), 'y')]
    rise, fall = size.delays(folder, 'inv_delay', cell, [('sg13g2_inv_1', '', arcs)],
                             kit_cells=True)['sg13g2_inv_1']
    return {'rise': rise, 'fall': fall}


def liberty_inverter():
    text = read_text(kit_library())
    library_conditions(text)
    cell = liberty_cell(text, 'sg13g2_inv_1')
    slew, load = size.SLEW * 1e9, size.LOAD * 1e12
    return {'rise': table_point(cell, 'cell_rise', slew, load) * 1e-9,
            'fall': table_point(cell, 'cell_fall', slew, load) * 1e-9}


# ----------------------------------------------------------------------
# Cross-checks against the kit
# ----------------------------------------------------------------------

def test_reference_adder_leakage_matches_liberty(tmp_path):
    state = (0, 0, 0)
    ports = size.KIT_ADDER.splitlines()[0].split()[2:]
    cell = {'ports': ports, 'inputs': ['A', 'B', 'CI'], 'outputs': ['CO', 'S']}
    table = size.leakage(tmp_path, 'kit_fa_leak', cell, [('kit_fa', size.KIT_ADDER)], 'typ')
    measured = table['kit_fa'][size.STATES.index(state)]

    library = read_text(kit_library())
    library_conditions(library)
    pins = reference_pins(read_text(kit_netlist()), state)
    assert len(pins) == 5
    expected = sum(state_leakage(liberty_cell(library, name), levels)
                   for name, levels in pins) * 1e-12
    print(f'leakage 000: measured {measured * 1e12:.1f} pW, Liberty {expected * 1e12:.1f} pW, '
          f'error {(measured / expected - 1) * 100:+.1f} %')

    assert within(measured, expected, LEAKAGE_TOLERANCE), \
        f'measured {measured * 1e12:.1f} pW, Liberty {expected * 1e12:.1f} pW'


# A comparison that misses its bound stays in. It is a listed miss while
# signoff/pending holds its row, and the row must go once it agrees.
PENDING = ROOT / 'signoff' / 'pending'


def listed_misses():
    keys = set()
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith('#'):
            keys.add(line.split(None, 1)[0])
    return keys


@pytest.mark.parametrize('edge', ['rise', 'fall'])
def test_inverter_delay_matches_liberty(tmp_path, edge):
    measured = inverter_delays(tmp_path)[edge]
    expected = liberty_inverter()[edge]
    report = (f'inv_1 {edge}: measured {measured * 1e12:.1f} ps, Liberty '
              f'{expected * 1e12:.1f} ps, error {(measured / expected - 1) * 100:+.1f} %')
    print(report)
    key = f'plan:miss:sizing_inv_1_{edge}'
    agrees = within(measured, expected, DELAY_TOLERANCE)
    if key in listed_misses():
        assert not agrees, f'{report}, within {DELAY_TOLERANCE:.0%}: remove {key} from signoff/pending'
        print(f'listed miss {key}')
        return
    assert agrees, report


def test_inverter_edges_keep_their_order(tmp_path):
    measured = inverter_delays(tmp_path)
    expected = liberty_inverter()
    assert expected['rise'] != expected['fall']
    assert (measured['rise'] > measured['fall']) == (expected['rise'] > expected['fall'])


# ----------------------------------------------------------------------
# Liberty reader on hand-written input
# ----------------------------------------------------------------------

def small(tmp_path, old=None, new=None):
    text = read_text(CASES / 'small.lib')
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / 'small.lib'
    path.write_text(text)
    return read_text(path)


@pytest.mark.parametrize('a, b, value', [(0, 0, 10), (0, 1, 20), (1, 0, 30), (1, 1, 40)])
def test_leakage_state_is_picked_by_when(tmp_path, a, b, value):
    cell = liberty_cell(small(tmp_path), 'demo_nand2')
    assert state_leakage(cell, {'A': a, 'B': b, 'Y': 1 - (a & b)}) == value


@pytest.mark.parametrize('old, new', [
    ('when : "!A&B";', 'when : "!A|B";'),
    ('when : "!A&B";', 'when : "!A&C";'),
    ('when : "!A&B";', 'when : "!A";'),
    ('when : "!A&B";', 'when : "A&!A";'),
    ('value : 20;', 'value : twenty;'),
    ('value : 20;', ''),
    ('when : "(A*B)";', 'when : "(A*B)";\n      when : "A";'),
])
def test_garbled_leakage_fails(tmp_path, old, new):
    cell = liberty_cell(small(tmp_path, old, new), 'demo_nand2')
    with pytest.raises(LibertyError):
        for a in (0, 1):
            for b in (0, 1):
                state_leakage(cell, {'A': a, 'B': b, 'Y': 1 - (a & b)})


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(LibertyError):
        liberty_cell(small(tmp_path), 'demo_nor2')
    with pytest.raises(LibertyError):
        read_text(tmp_path / 'absent.lib')
    with pytest.raises(LibertyError):
        liberty_cell(small(tmp_path, 'when : "A&!Y";\n    }\n  }\n}', 'when : "A&!Y";\n    }\n'),
                     'demo_inv')


def test_cell_without_leakage_fails(tmp_path):
    text = small(tmp_path, 'cell (demo_inv) {', 'cell (demo_inv) {\n  }\n  cell (demo_buf) {')
    with pytest.raises(LibertyError):
        state_leakage(liberty_cell(text, 'demo_inv'), {'A': 1, 'Y': 0})


def test_table_point_at_every_corner(tmp_path):
    cell = liberty_cell(small(tmp_path), 'demo_nand2')
    assert table_point(cell, 'cell_rise', 0.01, 0.001) == 0.011
    assert table_point(cell, 'cell_rise', 0.1, 0.05) == 0.023
    assert table_point(cell, 'cell_fall', 0.1, 0.001) == 0.041
    assert table_point(cell, 'cell_fall', 0.01, 0.05) == 0.033


@pytest.mark.parametrize('slew, load', [(0.05, 0.02), (0.1, 0.03), (0.1001, 0.02)])
def test_point_off_the_index_fails(tmp_path, slew, load):
    cell = liberty_cell(small(tmp_path), 'demo_nand2')
    with pytest.raises(LibertyError, match='index point'):
        table_point(cell, 'cell_rise', slew, load)


@pytest.mark.parametrize('old, new', [
    ('"0.021, 0.022, 0.023" \\', '"0.021, 0.022" \\'),
    ('index_2 ("0.001, 0.02, 0.05");\n          values ( \\\n            "0.011',
     'values ( \\\n            "0.011'),
    ('"0.011, 0.012, 0.013"', '"0.011, 0.0x2, 0.013"'),
])
def test_garbled_table_fails(tmp_path, old, new):
    cell = liberty_cell(small(tmp_path, old, new), 'demo_nand2')
    with pytest.raises(LibertyError):
        table_point(cell, 'cell_rise', 0.1, 0.02)


def test_library_conditions_pass():
    library_conditions(read_text(CASES / 'small.lib'))


@pytest.mark.parametrize('old, new', [
    ('slew_lower_threshold_pct_rise : 20;', 'slew_lower_threshold_pct_rise : 10;'),
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
    ('capacitive_load_unit (1,pf);', 'capacitive_load_unit (1,ff);'),
    ('nom_voltage : 1.2;', 'nom_voltage : 1.08;'),
    ('input_threshold_pct_fall : 50;\n', ''),
])
def test_library_conditions_differ(tmp_path, old, new):
    with pytest.raises(LibertyError):
        library_conditions(small(tmp_path, old, new))


# ----------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------

def test_tolerance_just_past_the_limit():
    assert within(114.9, 100.0, 0.15)
    assert within(85.1, 100.0, 0.15)
    assert not within(115.1, 100.0, 0.15)
    assert not within(84.9, 100.0, 0.15)


def test_reference_adder_pins_follow_the_kit_netlist():
    netlist = read_text(kit_netlist())
    pins = reference_pins(netlist, (1, 1, 0))
    names = [name for name, _ in pins]
    assert names.count('sg13g2_xor2_1') == 2 and names.count('sg13g2_nand2_1') == 3
    assert pins[0][1] == {'X': 0, 'A': 1, 'B': 1}
    assert pins[4][1] == {'Y': 1, 'A': 0, 'B': 1}
    with pytest.raises(LibertyError):
        reference_pins(netlist.replace('.subckt sg13g2_xor2_1 ', '.subckt nokit_xor2_1 '),
                       (0, 0, 0))
