# ======================================================================
# test_sizing_reference.py  Sizing driver against the kit's Liberty
# ======================================================================

import importlib.util
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'sizing'

SPEC = importlib.util.spec_from_file_location('size', ROOT / 'benches' / 'sizing' / 'size.py')
size = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(size)

sys.path.insert(0, str(ROOT / 'checks'))
import liberty as reader  # noqa: E402
from liberty import LibertyError  # noqa: E402

LEAKAGE_TOLERANCE = 0.15
DELAY_TOLERANCE   = 0.10

# Kit cells of the reference adder, output pin and function
KIT_LOGIC = {
    'sg13g2_xor2_1':  ('X', lambda a, b: a ^ b),
    'sg13g2_nand2_1': ('Y', lambda a, b: 1 - (a & b)),
}


def kit_file(*parts):
    return Path(os.environ['PDK_ROOT']).joinpath('ihp-sg13g2', *parts)


def kit_library():
    return kit_file('libs.ref', 'sg13g2_stdcell', 'lib', 'sg13g2_stdcell_typ_1p20V_25C.lib')


def kit_netlist():
    return kit_file('libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')


# ----------------------------------------------------------------------
# Liberty reading
# ----------------------------------------------------------------------

def liberty_cell(library, name):
    return reader.only(library, 'cell', name)


def state_leakage(cell, pins):
    """Leakage of the one leakage_power group whose when holds for pins."""
    groups = reader.children(cell, 'leakage_power')
    if not groups:
        raise LibertyError(f'{cell.where()}: no leakage_power groups')
    matching = [reader.number(group, 'value') for group in groups
                if reader.evaluate(reader.text(group, 'when'), pins, group.where())]
    if len(matching) != 1:
        raise LibertyError(f'{cell.where()}: {len(matching)} leakage states hold for {pins}')
    return matching[0]


def table_point(cell, kind, slew, load):
    """Table value at an index point, slew in ns and load in pF."""
    found = reader.descendants(cell, kind)
    if len(found) != 1:
        raise LibertyError(f'{cell.where()}: {len(found)} tables {kind}')
    return reader.at(reader.table(found[0].parent, kind), slew, load, found[0].where())


def library_conditions(library):
    """Fail unless units, thresholds and typical corner match the driver."""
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
    wrong = [name for name, unit in units.items() if reader.text(library, name) != unit]
    wrong += [name for name, value in values.items()
              if abs(reader.number(library, name) - value) > 1e-9]
    if library.attributes.get('capacitive_load_unit', ([], 0))[0] != [['1', 'pf']]:
        wrong.append('capacitive_load_unit')
    if wrong:
        raise LibertyError('conditions differ: ' + ', '.join(wrong))


# ----------------------------------------------------------------------
# Kit netlist and reference adder
# ----------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f'{path}: no such file')
    return path.read_text()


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
    library = reader.read_liberty(kit_library())
    library_conditions(library)
    cell = liberty_cell(library, 'sg13g2_inv_1')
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

    library = reader.read_liberty(kit_library())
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
    text = (CASES / 'small.lib').read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / 'small.lib'
    path.write_text(text)
    return reader.read_liberty(path)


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
    with pytest.raises(LibertyError):
        cell = liberty_cell(small(tmp_path, old, new), 'demo_nand2')
        for a in (0, 1):
            for b in (0, 1):
                state_leakage(cell, {'A': a, 'B': b, 'Y': 1 - (a & b)})


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(LibertyError):
        liberty_cell(small(tmp_path), 'demo_nor2')
    with pytest.raises(LibertyError, match='absent.lib is missing'):
        reader.read_liberty(tmp_path / 'absent.lib')
    with pytest.raises(LibertyError):
        liberty_cell(small(tmp_path, 'when : "A&!Y";\n    }\n  }\n}', 'when : "A&!Y";\n    }\n'),
                     'demo_inv')


def test_cell_without_leakage_fails(tmp_path):
    library = small(tmp_path, 'cell (demo_inv) {', 'cell (demo_inv) {\n  }\n  cell (demo_buf) {')
    with pytest.raises(LibertyError, match='no leakage_power groups'):
        state_leakage(liberty_cell(library, 'demo_inv'), {'A': 1, 'Y': 0})


def test_table_point_at_every_corner(tmp_path):
    cell = liberty_cell(small(tmp_path), 'demo_nand2')
    assert table_point(cell, 'cell_rise', 0.01, 0.001) == 0.011
    assert table_point(cell, 'cell_rise', 0.1, 0.05) == 0.023
    assert table_point(cell, 'cell_fall', 0.1, 0.001) == 0.041
    assert table_point(cell, 'cell_fall', 0.01, 0.05) == 0.033


@pytest.mark.parametrize('slew, load', [(0.05, 0.02), (0.1, 0.03), (0.1001, 0.02)])
def test_point_off_the_index_fails(tmp_path, slew, load):
    cell = liberty_cell(small(tmp_path), 'demo_nand2')
    with pytest.raises(LibertyError, match='is not a point of index_'):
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
    library_conditions(reader.read_liberty(CASES / 'small.lib'))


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
