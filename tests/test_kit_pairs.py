# ======================================================================
# test_kit_pairs.py  Unit and second-method tests of the kit pair bench
# ======================================================================

import importlib.util
import math
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'kit_pairs'

SPEC = importlib.util.spec_from_file_location('kit_pairs',
                                              ROOT / 'benches' / 'sizing' / 'kit_pairs.py')
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TYP = bench.Corner('typ_1p20V_25C', 'tt', 1.2, 25.0)
MAJORITY = '00010111'


def case(tmp_path, name, old=None, new=None):
    text = (CASES / name).read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


def demo(name='demo_maj3', inputs=('A', 'B', 'C'), outputs=None):
    outputs = outputs or {'X': MAJORITY}
    return bench.Design(name, name, list(inputs), dict(outputs),
                        list(outputs) + list(inputs) + ['VDD', 'VSS'], name, [name])


# ----------------------------------------------------------------------
# LEF sizes
# ----------------------------------------------------------------------

def test_lef_sizes_of_every_macro(tmp_path):
    sizes = bench.lef_sizes(case(tmp_path, 'small.lef'))
    assert sizes == {'demo_inv_1': (1.44, 3.78), 'demo_fa_1': (8.64, 3.78)}
    assert bench.macro_area(sizes, 'demo_fa_1', 'small.lef') == pytest.approx(32.6592)


@pytest.mark.parametrize('old, new', [
    ('SIZE 8.640 BY 3.780 ;', 'SIZE 8.640 BY ;'),
    ('SIZE 8.640 BY 3.780 ;', 'SIZE 8.64O BY 3.780 ;'),
    ('SIZE 8.640 BY 3.780 ;', 'SIZE 0 BY 3.780 ;'),
    ('SIZE 8.640 BY 3.780 ;', 'SIZE 8.640 BY 3.780 ;\n  SIZE 8.640 BY 3.780 ;'),
    ('  SIZE 8.640 BY 3.780 ;\n', ''),
    ('END demo_fa_1', ''),
    ('END PROPERTYDEFINITIONS', ''),
    ('MACRO demo_inv_1', 'MACRO demo_inv_1 extra'),
])
def test_garbled_lef_fails(tmp_path, old, new):
    with pytest.raises(bench.KitPairsError):
        bench.lef_sizes(case(tmp_path, 'small.lef', old, new))


def test_missing_lef_or_macro_fails(tmp_path):
    with pytest.raises(bench.KitPairsError, match='no such LEF'):
        bench.lef_sizes(tmp_path / 'absent.lef')
    sizes = bench.lef_sizes(case(tmp_path, 'small.lef'))
    with pytest.raises(bench.KitPairsError, match='no MACRO demo_nand2_1'):
        bench.macro_area(sizes, 'demo_nand2_1', 'small.lef')


def test_kit_areas_from_the_kit_lef():
    path = bench.kit_lef(os.environ['PDK_ROOT'])
    sizes = bench.lef_sizes(path)
    expected = {'sg13g2_a21oi_1': 2.40, 'sg13g2_inv_1': 1.44, 'sg13g2_xor2_1': 3.84,
                'sg13g2_and2_1': 2.40, 'sg13g2_nand2_1': 1.92}
    for name, width in expected.items():
        assert bench.macro_area(sizes, name, path) == pytest.approx(width * 3.78)


def test_library_cell_area():
    path = bench.cell_lef('bo_fa_1')
    assert bench.macro_area(bench.lef_sizes(path), 'bo_fa_1', path) == pytest.approx(8.64 * 3.78)


# ----------------------------------------------------------------------
# ngspice results
# ----------------------------------------------------------------------

KEYS = ['i_a_s0', 'v_y_s0', 'i_vdd_s0', 'i_a_s1', 'v_y_s1', 'i_vdd_s1']


def test_results_are_read(tmp_path):
    values = bench.parse_results(case(tmp_path, 'op_output.txt').read_text(), KEYS, 'demo')
    assert values['i_vdd_s0'] == -4.1e-11
    assert values['v_y_s1'] == 3.1e-06


@pytest.mark.parametrize('old, new, message', [
    ('r i_a_s1 -2.5e-12\n', '', 'no result for i_a_s1'),
    ('r i_a_s1 -2.5e-12', 'r i_a_s1 -2.5e-l2', 'not a number'),
    ('r i_a_s1 -2.5e-12', 'r i_a_s1 nan', 'not a number'),
    ('r i_a_s1 -2.5e-12', 'r i_a_s1 -2.5e-12 V', 'unparsed'),
    ('r i_a_s1 -2.5e-12', 'r i_a_s1 -2.5e-12\nr i_a_s1 -2.5e-12', 'twice'),
])
def test_garbled_results_fail(tmp_path, old, new, message):
    text = case(tmp_path, 'op_output.txt', old, new).read_text()
    with pytest.raises(bench.KitPairsError, match=message):
        bench.parse_results(text, KEYS, 'demo')


# ----------------------------------------------------------------------
# Cell functions
# ----------------------------------------------------------------------

FUNCTIONS = 'cell demo_ha\nports CO S A B\ninputs A B\noutput S 0110\noutput CO 0001\n'


def test_functions_are_read():
    cell = bench.parse_functions(FUNCTIONS, ['demo_ha'])['demo_ha']
    assert cell['inputs'] == ['A', 'B'] and cell['outputs'] == {'S': '0110', 'CO': '0001'}


@pytest.mark.parametrize('old, new', [
    ('output S 0110', 'output S 011'),
    ('output S 0110', 'output S 01x0'),
    ('ports CO S A B', 'ports CO S A'),
    ('inputs A B\n', ''),
    ('cell demo_ha', 'cell demo_fa'),
    ('output CO 0001', 'output CO'),
])
def test_garbled_functions_fail(old, new):
    with pytest.raises(bench.KitPairsError):
        bench.parse_functions(FUNCTIONS.replace(old, new), ['demo_ha'])


def test_project_functions_through_tclsh():
    cells = bench.read_functions(['bo_fa_ama1_1', 'bo_ha_1', 'bo_fa_1'])
    ama1 = cells['bo_fa_ama1_1']
    assert ama1['inputs'] == ['A', 'B', 'CI']
    for state in bench.all_states(3):
        a, b, ci = state
        code = bench.state_code(state)
        assert int(ama1['outputs']['S'][code]) == int(not b and (not a or not ci))
        assert int(ama1['outputs']['CO'][code]) == int(b or (a and ci))
        assert int(cells['bo_fa_1']['outputs']['S'][code]) == a ^ b ^ ci
    assert cells['bo_ha_1']['outputs'] == {'S': '0110', 'CO': '0001'}


def test_unknown_cell_function_fails():
    with pytest.raises(bench.KitPairsError):
        bench.read_functions(['nokit_fa_1'])


# ----------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------

def test_slowest_in_both_orders():
    assert bench.slowest([((0, 1), 2.0e-10), ((1, 0), 2.1e-10)]) == ((1, 0), 2.1e-10)
    assert bench.slowest([((1, 0), 2.1e-10), ((0, 1), 2.0e-10)]) == ((1, 0), 2.1e-10)


def test_slowest_of_equal_delays_is_the_first():
    assert bench.slowest([((0, 1), 2.0e-10), ((1, 0), 2.0e-10)])[0] == (0, 1)


@pytest.mark.parametrize('candidates', [[], [((0,), 0.0)], [((0,), -1e-12)], [((0,), math.nan)]])
def test_slowest_of_bad_delays_fails(candidates):
    with pytest.raises(bench.KitPairsError):
        bench.slowest(candidates)


def toggle_values(design, corner, delays, charge=-1.0e-14, leakage=-1.0e-10, level=None):
    """Results of a toggle deck in which every output settles as it should."""
    lines, keys, toggles = bench.toggle_deck(design, corner, Path('/nonexistent'), '/nonexistent')
    values = {}
    for pin, state, tag in toggles:
        index = design.inputs.index(pin)
        after = list(state)
        after[index] = 1 - state[index]
        for output in design.outputs:
            values[f'u_{output.lower()}_{tag}'] = bench.value_of(design, output, state) * corner.vdd
            values[f'w_{output.lower()}_{tag}'] = (bench.value_of(design, output, tuple(after))
                                                   * corner.vdd)
            key = f'd_{output.lower()}_{tag}'
            if key in keys:
                values[key] = delays.get((pin, state), 1.0e-10)
        values[f'q_{tag}'] = charge
        values[f'i_{tag}'] = leakage
    if level is not None:
        values.update(level)
    assert sorted(values) == sorted(keys)
    return values, toggles


@pytest.mark.parametrize('first, second', [(2.0e-10, 2.2e-10), (2.2e-10, 2.0e-10)])
def test_arc_takes_the_slowest_side_state(first, second):
    design = demo()
    # C rises from A0 B1 and from A1 B0; X rises in both
    delays = {('C', (0, 1, 0)): first, ('C', (1, 0, 0)): second}
    values, toggles = toggle_values(design, TYP, delays)
    arcs, _ = bench.toggle_figures(design, TYP, values, toggles)
    state, delay = arcs[('C', 'X', 'positive')]['rise']
    assert delay == max(first, second)
    assert state == ((0, 1) if first > second else (1, 0))
    assert set(arcs) == {(pin, 'X', 'positive') for pin in 'ABC'}


def test_output_off_its_level_fails():
    design = demo()
    values, toggles = toggle_values(design, TYP, {}, level={'w_x_tc_010': 1.17})
    with pytest.raises(bench.KitPairsError, match='ends at 1.170 V'):
        bench.toggle_figures(design, TYP, values, toggles)
    values, toggles = toggle_values(design, TYP, {}, level={'w_x_tc_010': 1.18})
    bench.toggle_figures(design, TYP, values, toggles)


# ----------------------------------------------------------------------
# Leakage, logic and energy definitions
# ----------------------------------------------------------------------

def test_leakage_counts_the_supply_and_every_input_held_high():
    # 100 pA from VDD and 20 pA into A at 1.2 V; B sits at 0 V, so it adds nothing
    power = bench.leakage_power(1.2, -100e-12, {'A': (1, -20e-12), 'B': (0, 5e-12)})
    assert power == pytest.approx(144e-12)
    with pytest.raises(bench.KitPairsError):
        bench.leakage_power(1.2, -100e-12, {'A': (2, -20e-12)})


def test_leakage_figures_of_an_operating_point(tmp_path):
    design = demo('demo_inv', ['A'], {'Y': '10'})
    values = bench.parse_results(case(tmp_path, 'op_output.txt').read_text(), KEYS, 'demo')
    table = bench.leakage_figures(design, TYP, values)
    assert table[(0,)] == pytest.approx(49.2e-12)
    assert table[(1,)] == pytest.approx(42.0e-12 + 3.0e-12)
    assert bench.logic_errors(design, TYP, values) == []
    values['v_y_s0'] = 1.07
    assert len(bench.logic_errors(design, TYP, values)) == 1


def test_logic_levels_just_past_the_margins():
    assert bench.settled(1.081, 1, 1.2, 0.10)
    assert not bench.settled(1.079, 1, 1.2, 0.10)
    assert bench.settled(0.119, 0, 1.2, 0.10)
    assert not bench.settled(0.121, 0, 1.2, 0.10)


def test_transition_energy_less_the_leakage():
    # 10 fC from VDD over 1 ns, of which 1 nA of leakage is 1 aC
    energy = bench.transition_energy(1.2, -10e-15, -1e-9, 1e-9)
    assert energy == pytest.approx(1.2 * 9.999e-15)


def test_energy_per_operation_is_the_mean_of_every_toggle():
    design = demo()
    values, toggles = toggle_values(design, TYP, {})
    for number, (_, _, tag) in enumerate(toggles):
        values[f'q_{tag}'] = -number * 1e-15
        values[f'i_{tag}'] = 0.0
    _, energies = bench.toggle_figures(design, TYP, values, toggles)
    assert len(energies) == 24
    assert bench.mean_energy(energies, design.inputs) == pytest.approx(1.2 * 11.5e-15)
    energies.popitem()
    with pytest.raises(bench.KitPairsError, match='24 toggles'):
        bench.mean_energy(energies, design.inputs)


def test_every_state_has_sources_of_its_own():
    lines, keys = bench.operating_deck(demo(), TYP, Path('/nonexistent'), '/nonexistent')
    assert sum(line.startswith('Vdd_') for line in lines) == 8
    assert sum(line.startswith('Vin_') for line in lines) == 24
    assert len(keys) == 8 * (1 + 3 + 1)


# ----------------------------------------------------------------------
# Second methods on recorded figures
# ----------------------------------------------------------------------

# sg13g2_nand2_1 A to Y at typ, ns, from the bench and the kit's Liberty
NAND_DELAY = {'rise': 0.11827, 'fall': 0.15133}
NAND_LIBERTY = {'rise': 0.129513, 'fall': 0.165599}
NAND_LEAKAGE = {(0, 0): 41.12, (0, 1): 61.21, (1, 0): 35.27, (1, 1): 157.03}
NAND_LIBERTY_LEAKAGE = {(0, 0): 49.0589, (0, 1): 67.7793, (1, 0): 43.355, (1, 1): 164.789}


def passes(rows, tolerance):
    return all(good for *_, good in bench.compare(rows, tolerance))


def test_tolerance_just_past_the_limit():
    assert passes([('x', 109.9, 100.0)], 0.10)
    assert passes([('x', 90.1, 100.0)], 0.10)
    assert not passes([('x', 110.1, 100.0)], 0.10)
    assert not passes([('x', 89.9, 100.0)], 0.10)


def test_edges_must_lie_apart():
    assert bench.edges_apart({'rise': 100.0, 'fall': 126.0}, 0.10) > 0.20
    assert bench.edges_apart({'rise': 126.0, 'fall': 100.0}, 0.10) > 0.20
    with pytest.raises(bench.KitPairsError, match='swapped edge would pass'):
        bench.edges_apart({'rise': 100.0, 'fall': 124.0}, 0.10)
    bench.edges_apart(NAND_LIBERTY, bench.DELAY_TOLERANCE)


def test_recorded_delay_and_its_swapped_edges():
    assert passes(bench.delay_rows(NAND_DELAY, NAND_LIBERTY), bench.DELAY_TOLERANCE)
    swapped = {'rise': NAND_DELAY['fall'], 'fall': NAND_DELAY['rise']}
    assert not passes(bench.delay_rows(swapped, NAND_LIBERTY), bench.DELAY_TOLERANCE)


# The extracted nand2 reads 16.2 % and 18.6 % below the kit's Liberty in
# states 0 0 and 1 0, past the 15 % that the leakage check holds its own
# deck to (plan:miss:kit_pairs_nand2_leakage).
@pytest.mark.xfail(strict=True, reason='states 0 0 and 1 0 of the extracted nand2 miss 15 %')
def test_recorded_leakage_agrees():
    rows = [(state, NAND_LEAKAGE[state], NAND_LIBERTY_LEAKAGE[state]) for state in NAND_LEAKAGE]
    assert passes(rows, bench.LEAKAGE_TOLERANCE)


def test_recorded_leakage_with_swapped_states_fails():
    rows = [(state, NAND_LEAKAGE[state], NAND_LIBERTY_LEAKAGE[state[::-1]])
            for state in NAND_LEAKAGE]
    assert not passes(rows, bench.LEAKAGE_TOLERANCE)


def test_recorded_energy_wrong_edge_and_factor_two():
    reference = bench.energy_reference(0.00187958, 0.0234, 1.2)
    assert reference == pytest.approx(0.0355758, rel=1e-5)
    assert passes([('rise', 0.038644, reference)], bench.ENERGY_TOLERANCE)
    assert not passes([('fall toggle', -0.00015, reference)], bench.ENERGY_TOLERANCE)
    assert not passes([('rise', 2 * 0.038644, reference)], bench.ENERGY_TOLERANCE)
    half_load = bench.energy_reference(0.00187958, 0.0234 / 2, 1.2)
    assert not passes([('rise', 0.038644, half_load)], bench.ENERGY_TOLERANCE)


# ----------------------------------------------------------------------
# Liberty values at the comparison point
# ----------------------------------------------------------------------

def small_cell(tmp_path, name, old=None, new=None):
    return bench.liberty_cell(case(tmp_path, 'small_kit.lib', old, new), name)


def test_liberty_leakage_by_state(tmp_path):
    cell = small_cell(tmp_path, 'demo_nand2')
    table = bench.liberty_leakage(cell, ['A', 'B'], bench.all_states(2))
    assert table == {(0, 0): 49, (0, 1): 68, (1, 0): 43, (1, 1): 165}


def test_liberty_leakage_needs_one_group_per_state(tmp_path):
    cell = small_cell(tmp_path, 'demo_nand2', 'when : "A*!B";', 'when : "A";')
    with pytest.raises(bench.KitPairsError, match='2 leakage states'):
        bench.liberty_leakage(cell, ['A', 'B'], bench.all_states(2))


def test_liberty_delay_of_the_group_whose_when_holds(tmp_path):
    cell = small_cell(tmp_path, 'demo_maj3')
    first = bench.liberty_delays(cell, 'X', 'C', {'rise': (0, 1), 'fall': (0, 1)}, ['A', 'B', 'C'])
    second = bench.liberty_delays(cell, 'X', 'C', {'rise': (1, 0), 'fall': (1, 0)}, ['A', 'B', 'C'])
    assert first == {'rise': 0.220, 'fall': 0.238}
    assert second == {'rise': 0.210, 'fall': 0.228}
    with pytest.raises(bench.KitPairsError, match='0 timing groups'):
        bench.liberty_delays(cell, 'X', 'C', {'rise': (1, 1), 'fall': (1, 1)}, ['A', 'B', 'C'])


def test_liberty_internal_energy(tmp_path):
    cell = small_cell(tmp_path, 'demo_nand2')
    assert bench.liberty_internal(cell, 'A', 'rise_power') == 0.0019
    assert bench.liberty_internal(cell, 'A', 'fall_power') == 0.0025
    with pytest.raises(bench.KitPairsError, match='0 internal_power groups'):
        bench.liberty_internal(cell, 'B', 'rise_power')


def test_liberty_units_must_match(tmp_path):
    with pytest.raises(bench.KitPairsError, match='time_unit'):
        small_cell(tmp_path, 'demo_nand2', 'time_unit : "1ns";', 'time_unit : "1ps";')


# ----------------------------------------------------------------------
# Corners, pairs, netlists and the fragment
# ----------------------------------------------------------------------

def test_corners_from_the_limits_file():
    corners = bench.read_corners()
    assert [corner.name for corner in corners] == ['typ_1p20V_25C', 'slow_1p08V_125C']
    assert (corners[1].process, corners[1].vdd, corners[1].temp) == ('ss', 1.08, 125.0)


def test_unknown_kit_or_missing_limits_fail(tmp_path):
    limits = tmp_path / 'limits.toml'
    limits.write_text((ROOT / 'tests' / 'cases' / 'leakage' / 'typ_limits.toml').read_text()
                      .replace('"ihp-sg13g2"', '"nokit"'))
    with pytest.raises(bench.KitPairsError, match='nokit'):
        bench.read_corners(limits)
    with pytest.raises(bench.KitPairsError, match='missing'):
        bench.read_corners(tmp_path / 'absent.toml')


def test_missing_netlist_fails(tmp_path):
    (tmp_path / 'bo_fa_1.spice').write_text('.subckt bo_fa_1 CO S A B CI VDD VSS\n.ends\n')
    bench.require_netlists(['bo_fa_1'], tmp_path)
    with pytest.raises(bench.KitPairsError, match=r'no extracted netlist .*bo_ha_1\.spice'):
        bench.require_netlists(['bo_fa_1', 'bo_ha_1'], tmp_path)


def test_pairs_of_a_cell():
    assert bench.pair_names(['bo_fa_1']) == [('bo_fa_1', 'kit_fa')]
    assert bench.pair_names(['bo_fa_ama1_1']) == [('bo_fa_ama1_1', 'kit_ama1'),
                                                  ('bo_fa_ama1_1', 'bo_fa_1')]
    assert len(bench.pair_names(None)) == 4
    with pytest.raises(bench.KitPairsError):
        bench.pair_names(['nokit_fa_1'])


def test_every_pair_needs_its_netlists():
    ours, kit = bench.needed_cells(bench.pair_names(None))
    assert ours == ['bo_fa_1', 'bo_fa_ama1_1', 'bo_ha_1']
    assert kit == ['sg13g2_a21oi_1', 'sg13g2_and2_1', 'sg13g2_inv_1', 'sg13g2_nand2_1',
                   'sg13g2_xor2_1']


def synthetic_figures(design, scale):
    figures = bench.Figures()
    for state in bench.all_states(len(design.inputs)):
        figures.leakage[state] = scale * 1e-10
    figures.arcs = {('A', 'X', 'positive'): {'rise': ((0, 1), scale * 1e-10),
                                             'fall': ((1, 0), scale * 2e-10)}}
    figures.energy = scale * 1e-14
    return figures


def test_fragment_names_its_generator_and_command():
    left, right = demo('demo_maj3'), demo('demo_kit')
    left.area, right.area = 10.0, 20.0
    corners = [TYP, bench.Corner('slow_1p08V_125C', 'ss', 1.08, 125.0)]
    figures = {}
    for corner in corners:
        figures[(left.name, corner.name)] = synthetic_figures(left, 1.0)
        figures[(right.name, corner.name)] = synthetic_figures(right, 2.0)
    command = 'python3 benches/sizing/kit_pairs.py --rst demo.rst'
    text = bench.rst_fragment(command, [(left.name, right.name)],
                              {left.name: left, right.name: right}, corners, figures)
    lines = text.splitlines()
    assert lines[0] == '.. Generated by benches/sizing/kit_pairs.py, not edited by hand.'
    assert lines[1] == f'.. Command: {command}'
    assert 'demo_maj3 is compared with demo_kit in the table below.' in text
    assert text.count('\n=====') == 3
    row = next(line for line in lines if line.startswith('A to X positive, fall'))
    assert row.split()[-6:] == ['200.0', '400.0', '0.500', '200.0', '400.0', '0.500']
    assert text == bench.rst_fragment(command, [(left.name, right.name)],
                                      {left.name: left, right.name: right}, corners, figures)


# ----------------------------------------------------------------------
# Second methods on the built netlists
# ----------------------------------------------------------------------

@pytest.fixture(scope='module')
def measured(tmp_path_factory):
    """bo_fa_1 and sg13g2_nand2_1 through the bench at the first corner."""
    out = tmp_path_factory.mktemp('kit_pairs')
    pdk_root = os.environ['PDK_ROOT']
    netlists = ROOT / 'build' / 'extracted'
    corners = bench.read_corners()[:1]
    bench.require_netlists(['bo_fa_1'], netlists)
    bench.extract_kit_cells([bench.SECOND_CELL], netlists, out / 'extract')
    bench.require_netlists([bench.SECOND_CELL], netlists)
    kit_path = bench.kit_lef(pdk_root)
    lef = bench.cell_lef('bo_fa_1')
    function = bench.read_functions(['bo_fa_1'])['bo_fa_1']
    designs = {
        'bo_fa_1': bench.cell_design('bo_fa_1', function, netlists, lef),
        bench.SECOND_CELL: bench.single_kit_design(bench.SECOND_CELL, netlists,
                                                   bench.lef_sizes(kit_path), kit_path),
    }
    figures, wrong = bench.simulate(designs, corners, out / 'run', netlists, pdk_root)
    assert wrong == []
    corner = corners[0]
    methods = bench.second_methods(figures[(bench.SECOND_CELL, corner.name)],
                                   designs[bench.SECOND_CELL],
                                   figures[('bo_fa_1', corner.name)], designs['bo_fa_1'],
                                   corner, pdk_root)
    return {'figures': figures, 'designs': designs, 'corner': corner, 'methods': methods}


def swapped_edges(rows, tolerance):
    values = {label: (measured, reference) for label, measured, reference, *_ in rows}
    return bench.compare([('rise', values['fall'][0], values['rise'][1]),
                          ('fall', values['rise'][0], values['fall'][1])], tolerance)


@pytest.mark.built
@pytest.mark.parametrize('method', ['kit_delay', 'own_delay', pytest.param('leakage', marks=pytest.mark.xfail(
    strict=True, reason='plan:miss:kit_pairs_nand2_leakage, two states past 15 %')), 'energy'])
def test_second_method_agrees(measured, method):
    title, tolerance, rows = measured['methods'][method]
    for label, value, reference, error, good in rows:
        print(f'{title} {label}: {value:.5g} against {reference:.5g}, {error:+.1%}')
    assert all(good for *_, good in rows), f'{title} misses {tolerance:.0%}'


@pytest.mark.built
@pytest.mark.parametrize('method', ['kit_delay', 'own_delay'])
def test_swapped_edges_fail(measured, method):
    _, tolerance, rows = measured['methods'][method]
    assert not all(good for *_, good in swapped_edges(rows, tolerance))


# A and B exchanged
SWAPPED_STATES = {'A0 B0': 'A0 B0', 'A0 B1': 'A1 B0', 'A1 B0': 'A0 B1', 'A1 B1': 'A1 B1'}


@pytest.mark.built
def test_swapped_leakage_states_fail(measured):
    _, tolerance, rows = measured['methods']['leakage']
    values = {label: (value, reference) for label, value, reference, *_ in rows}
    assert sorted(values) == sorted(SWAPPED_STATES)
    swapped = [(label, values[label][0], values[SWAPPED_STATES[label]][1]) for label in values]
    assert not all(good for *_, good in bench.compare(swapped, tolerance))


@pytest.mark.built
def test_energy_of_the_wrong_edge_or_twice_fails(measured):
    _, tolerance, rows = measured['methods']['energy']
    (label, value, reference, _, _), = rows
    figures = measured['figures'][(bench.SECOND_CELL, measured['corner'].name)]
    _, falling = bench.output_toggle(figures, measured['designs'][bench.SECOND_CELL],
                                     bench.SECOND_PIN, 'Y', 'fall')
    assert not passes([('fall', falling * 1e15, reference)], tolerance)
    assert not passes([('rise', 2 * value, reference)], tolerance)
    assert not passes([('rise', value / 2, reference)], tolerance)
