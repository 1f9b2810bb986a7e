# ======================================================================
# test_compare.py  Unit and built tests of the kit comparison study
# ======================================================================

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'compare'
STUDY = ROOT / 'studies' / 'compare' / 'compare.py'

SPEC = importlib.util.spec_from_file_location('compare', STUDY)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)
bench = study.bench
reader = study.reader

TYP = bench.Corner('typ_1p20V_25C', 'tt', 1.2, 25.0)
SLOW = bench.Corner('slow_1p08V_125C', 'ss', 1.08, 125.0)


def case(tmp_path, name, old=None, new=None):
    text = (CASES / name).read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


def library(tmp_path, old=None, new=None):
    return bench.liberty_library(case(tmp_path, 'chain_kit.lib', old, new))


# ----------------------------------------------------------------------
# Worst arc, mean leakage and ratios
# ----------------------------------------------------------------------

def arcs_figures(arcs):
    figures = bench.Figures()
    figures.arcs = arcs
    return figures


@pytest.mark.parametrize('first, second', [(2.0e-10, 2.1e-10), (2.1e-10, 2.0e-10)])
def test_worst_arc_in_both_orders(first, second):
    figures = arcs_figures({
        ('A', 'X', 'positive'): {'rise': ((0, 1), first), 'fall': ((1, 0), 1.0e-10)},
        ('B', 'X', 'positive'): {'rise': ((0, 1), 1.5e-10), 'fall': ((1, 0), second)},
    })
    key, edge, delay = study.worst_arc(figures)
    assert delay == max(first, second)
    assert (key[0], edge) == (('A', 'rise') if first > second else ('B', 'fall'))


def test_worst_arc_of_equal_delays_is_the_first_in_order():
    figures = arcs_figures({
        ('B', 'X', 'positive'): {'rise': ((0, 1), 2.0e-10)},
        ('A', 'X', 'positive'): {'fall': ((0, 1), 2.0e-10)},
    })
    assert study.worst_arc(figures)[:2] == (('A', 'X', 'positive'), 'fall')


@pytest.mark.parametrize('delay', [0.0, -1e-12, math.nan, math.inf])
def test_worst_arc_of_a_bad_delay_fails(delay):
    figures = arcs_figures({('A', 'X', 'positive'): {'rise': ((0, 1), delay)}})
    with pytest.raises(study.CompareError):
        study.worst_arc(figures)
    with pytest.raises(study.CompareError, match='no arc'):
        study.worst_arc(arcs_figures({}))


def test_mean_leakage_of_every_state():
    figures = bench.Figures()
    figures.leakage = {(0, 0): 1.0, (0, 1): 2.0, (1, 0): 3.0, (1, 1): 6.0}
    assert study.mean_leakage(figures, ['A', 'B']) == 3.0
    del figures.leakage[(1, 1)]
    with pytest.raises(study.CompareError, match='3 states'):
        study.mean_leakage(figures, ['A', 'B'])


def test_ratio_of_bad_values_fails():
    assert study.ratio(3.0, 4.0) == 0.75
    assert study.ratio(None, 4.0) is None
    for right in (0.0, -1.0, math.nan):
        with pytest.raises(study.CompareError):
            study.ratio(1.0, right)


# ----------------------------------------------------------------------
# Liberty composition
# ----------------------------------------------------------------------

GRID = reader.Table([0.02, 0.10], [0.001, 0.021], [[0.010, 0.050], [0.030, 0.070]])


def test_interpolation_at_and_between_grid_points():
    assert study.interpolate(GRID, 0.10, 0.001, 'grid') == pytest.approx(0.030)
    assert study.interpolate(GRID, 0.06, 0.011, 'grid') == pytest.approx(0.040)
    assert study.interpolate(GRID, 0.10, 0.002, 'grid') == pytest.approx(0.032)
    assert study.interpolate(GRID, 0.036, 0.021, 'grid') == pytest.approx(0.054)


@pytest.mark.parametrize('slew, load', [(0.0199, 0.01), (0.1001, 0.01), (0.05, 0.00099),
                                        (0.05, 0.02101)])
def test_interpolation_just_outside_the_grid_fails(slew, load):
    with pytest.raises(study.CompareError, match='outside'):
        study.interpolate(GRID, slew, load, 'grid')


def test_interpolation_on_a_garbled_axis_fails():
    for axis in ([0.10, 0.02], [0.02]):
        with pytest.raises(study.CompareError, match='rising list'):
            study.interpolate(reader.Table(axis, [0.001, 0.021], GRID.values), 0.05, 0.01, 'grid')


def cell(tmp_path, name):
    return reader.only(library(tmp_path), 'cell', name)


def test_group_whose_when_holds_or_the_plain_one(tmp_path):
    oai = cell(tmp_path, 'demo_oai')
    held = study.timing_group(oai, 'Y', 'B1', 'negative', {'A1': 0, 'A2': 1, 'B1': 0})
    plain = study.timing_group(oai, 'Y', 'B1', 'negative', {'A1': 1, 'A2': 0, 'B1': 0})
    assert reader.table(held, 'cell_rise').values == [[0.031]]
    assert reader.table(plain, 'cell_rise').values == [[0.032]]


def test_group_of_the_sense_asked_for(tmp_path):
    xor = cell(tmp_path, 'demo_xor2')
    positive = study.timing_group(xor, 'X', 'A', 'positive', {'A': 0, 'B': 0})
    negative = study.timing_group(xor, 'X', 'A', 'negative', {'A': 0, 'B': 1})
    assert reader.table(positive, 'cell_rise').values == [[0.041]]
    assert reader.table(negative, 'cell_rise').values == [[0.042]]
    with pytest.raises(study.CompareError, match='0 groups hold'):
        study.timing_group(xor, 'X', 'A', 'positive', {'A': 0, 'B': 1})


def test_two_groups_that_hold_or_none_fail(tmp_path):
    # The plain group of B1 made conditional on A2
    lib = library(tmp_path, 'negative_unate;\n        cell_rise (scalar) {\n          values ("0.032")',
                  'negative_unate;\n        when : "A2";\n        cell_rise (scalar) {\n'
                  '          values ("0.032")')
    oai = reader.only(lib, 'cell', 'demo_oai')
    with pytest.raises(study.CompareError, match='2 groups hold'):
        study.timing_group(oai, 'Y', 'B1', 'negative', {'A1': 0, 'A2': 1, 'B1': 0})
    with pytest.raises(study.CompareError, match='0 groups hold'):
        study.timing_group(oai, 'Y', 'B1', 'negative', {'A1': 1, 'A2': 0, 'B1': 0})


INVERTERS = {'instances': [('demo_inv', {'A': 'A', 'Y': 'n'}),
                           ('demo_inv', {'A': 'n', 'Y': 'X'})]}


def test_composed_rise_through_two_inverters(tmp_path):
    # n falls into 2 fF, then X rises from a 35.2 ps edge into 21 fF
    events, energy, steps = study.compose(INVERTERS, library(tmp_path), ['A'], ['X'], 'A',
                                          (0,), 1.2, slew=0.10, load=0.021)
    assert events['n'][2] == 'fall' and events['X'][2] == 'rise'
    assert events['n'][0] == pytest.approx(0.0256)
    assert events['n'][1] == pytest.approx(0.0352)
    assert events['X'][0] == pytest.approx(0.0794)
    assert energy == pytest.approx(0.001525 + 0.00238 + 0.021 * 1.44)
    assert [step['load'] for step in steps] == pytest.approx([0.002, 0.021])


def test_composed_fall_counts_the_inner_net_rising(tmp_path):
    events, energy, _ = study.compose(INVERTERS, library(tmp_path), ['A'], ['X'], 'A',
                                      (1,), 1.2, slew=0.10, load=0.021)
    assert events['X'][0] == pytest.approx(0.036 + 0.0464)
    assert events['X'][2] == 'fall'
    assert energy == pytest.approx(0.00315 + 0.004 * 1.44 + 0.0014)


def test_composition_of_two_switching_inputs_fails(tmp_path):
    spec = {'instances': [('demo_nand2', {'A': 'A', 'B': 'A', 'Y': 'X'})]}
    with pytest.raises(study.CompareError, match='2 inputs switch'):
        study.compose(spec, library(tmp_path), ['A'], ['X'], 'A', (0,), 1.2, 0.10, 0.021)


def test_composition_out_of_order_fails(tmp_path):
    spec = {'instances': INVERTERS['instances'][::-1]}
    with pytest.raises(study.CompareError, match='used before it is driven'):
        study.compose(spec, library(tmp_path), ['A'], ['X'], 'A', (0,), 1.2, 0.10, 0.021)


def test_composition_with_wrong_pins_fails(tmp_path):
    spec = {'instances': [('demo_inv', {'B': 'A', 'Y': 'X'})]}
    with pytest.raises(study.CompareError, match='pins'):
        study.compose(spec, library(tmp_path), ['A'], ['X'], 'A', (0,), 1.2, 0.10, 0.021)


def test_state_before_the_edge():
    assert study.edge_state((0, 1), 0, 'rise', 'positive') == (0, 0, 1)
    assert study.edge_state((0, 1), 0, 'fall', 'positive') == (1, 0, 1)
    assert study.edge_state((0, 1), 2, 'rise', 'negative') == (0, 1, 1)


@pytest.mark.parametrize('rise, fall', [(100.0, 135.4), (135.4, 100.0)])
def test_edges_just_apart_enough(rise, fall):
    assert study.edges_apart({'rise': rise, 'fall': fall}, 0.15, 'arc') > 0.35


@pytest.mark.parametrize('rise, fall', [(100.0, 135.2), (135.2, 100.0)])
def test_edges_just_too_close_fail(rise, fall):
    with pytest.raises(study.CompareError, match='swapped edge could pass'):
        study.edges_apart({'rise': rise, 'fall': fall}, 0.15, 'arc')


def test_check_rows_and_misses():
    rows = study.check_rows([('x', 114.9, 100.0), ('y', 115.1, 100.0)], 0.15, True)
    assert [good for *_, good, _ in rows] == [True, False]
    swapped = study.check_rows([('z', 114.9, 100.0)], 0.15, False)
    methods = {'one': {'rows': rows + swapped}}
    assert study.method_misses(methods) == ['y', 'z']


# ----------------------------------------------------------------------
# Second methods on recorded figures
# ----------------------------------------------------------------------

# kit_maj at typ_1p20V_25C from an extracted run: A to X with its
# slowest side states, and the two toggles of A between A0 B1 C0 and
# A1 B1 C0 (J)
MAJ_ARC = {'rise': ((0, 1), 174.11e-12), 'fall': ((0, 1), 246.54e-12)}
MAJ_TOGGLES = {('A', (0, 1, 0)): 35.96e-15, ('A', (1, 1, 0)): 11.96e-15}


def kit_typ_library():
    return bench.liberty_library(bench.kit_liberty(os.environ['PDK_ROOT'], TYP))


def maj_design():
    return bench.Design('kit_maj', 'kit_maj', ['A', 'B', 'C'], {'X': '00010111'},
                        ['X', 'A', 'B', 'C', 'VDD', 'VSS'], 'kit_maj', [])


def test_recorded_delay_agrees_and_its_swapped_edges_differ():
    figures = bench.Figures()
    figures.arcs = {study.COMPOSED_ARC: MAJ_ARC}
    method = study.delay_method(figures, maj_design(), study.EQUIVALENTS['kit_maj'],
                                kit_typ_library(), TYP.vdd)
    assert study.method_misses({'delay': method}) == []
    found = [good for *_, good, _ in method['rows']]
    assert found == [True, True, False, False]
    assert [step['cell'] for step in method['paths']['rise']] == ['sg13g2_o21ai_1',
                                                                  'sg13g2_nand2_1']


def test_recorded_delay_with_its_edges_exchanged_misses():
    figures = bench.Figures()
    figures.arcs = {study.COMPOSED_ARC: {'rise': ((0, 1), MAJ_ARC['fall'][1]),
                                         'fall': ((0, 1), MAJ_ARC['rise'][1])}}
    method = study.delay_method(figures, maj_design(), study.EQUIVALENTS['kit_maj'],
                                kit_typ_library(), TYP.vdd)
    assert len(study.method_misses({'delay': method})) == 4


def test_recorded_energy_agrees_and_its_swapped_cases_differ():
    figures = bench.Figures()
    figures.toggles = dict(MAJ_TOGGLES)
    method = study.energy_method(figures, maj_design(), study.EQUIVALENTS['kit_maj'],
                                 kit_typ_library(), TYP.vdd)
    assert study.method_misses({'energy': method}) == []
    assert [good for *_, good, _ in method['rows']] == [True, False, False, False]


@pytest.mark.parametrize('scale', [2.0, 0.5])
def test_recorded_energy_off_by_a_factor_of_two_misses(scale):
    figures = bench.Figures()
    figures.toggles = {key: value * scale for key, value in MAJ_TOGGLES.items()}
    method = study.energy_method(figures, maj_design(), study.EQUIVALENTS['kit_maj'],
                                 kit_typ_library(), TYP.vdd)
    assert method['rows'][0][0] in study.method_misses({'energy': method})


def test_recorded_energy_of_the_reverse_toggle_misses():
    figures = bench.Figures()
    figures.toggles = {('A', (0, 1, 0)): MAJ_TOGGLES[('A', (1, 1, 0))],
                       ('A', (1, 1, 0)): MAJ_TOGGLES[('A', (0, 1, 0))]}
    method = study.energy_method(figures, maj_design(), study.EQUIVALENTS['kit_maj'],
                                 kit_typ_library(), TYP.vdd)
    assert method['rows'][0][0] in study.method_misses({'energy': method})


def test_energy_without_its_toggle_fails():
    figures = bench.Figures()
    figures.toggles = {('A', (0, 1, 0)): 35.96e-15}
    with pytest.raises(study.CompareError, match='no toggle'):
        study.energy_method(figures, maj_design(), study.EQUIVALENTS['kit_maj'],
                            kit_typ_library(), TYP.vdd)


# ----------------------------------------------------------------------
# Widths and transistor counts
# ----------------------------------------------------------------------

def test_site_width_from_the_template(tmp_path):
    assert study.site_width() == 0.48
    path = tmp_path / 'template.tcl'
    path.write_text('set template(site_width)         0.48O\n')
    with pytest.raises(study.CompareError, match='0 site widths'):
        study.site_width(path)
    with pytest.raises(study.CompareError, match='no such file'):
        study.site_width(tmp_path / 'absent.tcl')


def test_whole_sites_only():
    assert study.sites(8.64, 0.48) == 18
    for width in (8.65, 0.0, 0.2):
        with pytest.raises(study.CompareError, match='whole number'):
            study.sites(width, 0.48)


def test_transistors_counted_m_times():
    text = (CASES / 'devices.cdl').read_text()
    assert study.transistor_count(text, 'demo_inv', 'devices.cdl') == 2
    assert study.transistor_count(text, 'demo_nand2_2', 'devices.cdl') == 8
    assert study.transistor_count(text, 'demo_buf', 'devices.cdl') == 4


@pytest.mark.parametrize('name, old, new, message', [
    ('demo_inv', '.SUBCKT demo_inv', '.SUBCKT demo_inverter', '0 subcircuits'),
    ('demo_inv', '.subckt demo_buf', '.subckt demo_inv', '2 subcircuits'),
    ('demo_buf', '.ends', '', 'no .ends'),
    ('demo_inv', 'sg13_lv_nmos m=1 w=740', 'sg13_lv_nmos m=0 w=740', 'm=0'),
    ('demo_inv', 'sg13_lv_nmos m=1 w=740', 'sg13_lv_nmos m=l w=740', 'm=l'),
    ('demo_inv', 'MN0 Y A VSS VSS sg13_lv_nmos', 'RN0 Y A VSS VSS sg13_lv_nmos', 'not a MOS'),
    ('demo_buf', 'XN0 n A VSS VSS sg13_lv_nmos', 'XN0 n A VSS VSS demo_inv', 'not a MOS'),
])
def test_garbled_schematic_fails(name, old, new, message):
    text = (CASES / 'devices.cdl').read_text()
    assert old in text
    with pytest.raises(study.CompareError, match=message):
        study.transistor_count(text.replace(old, new, 1), name, 'devices.cdl')


def test_schematic_without_devices_fails():
    with pytest.raises(study.CompareError, match='no MOS device'):
        study.transistor_count('.subckt demo_tie Y VDD VSS\n.ends\n', 'demo_tie', 'tie')


def test_own_cells_counted_from_cdl():
    assert study.own_count('bo_fa_1') == 28
    assert study.own_count('bo_maj3_1') == 12
    with pytest.raises(study.CompareError, match='no such schematic'):
        study.own_count('nokit_fa_1')


def test_kit_netlist_prefers_cdl(tmp_path):
    folder = tmp_path / bench.KIT / 'libs.ref' / 'sg13g2_stdcell'
    with pytest.raises(study.CompareError, match='no cdl'):
        study.kit_netlist(tmp_path)
    for kind, suffix in (('spice', 'spice'), ('cdl', 'cdl')):
        (folder / kind).mkdir(parents=True)
        (folder / kind / f'sg13g2_stdcell.{suffix}').write_text('')
        assert study.kit_netlist(tmp_path).parent.name == kind


def test_kit_cells_counted_from_the_kit():
    path = study.kit_netlist(os.environ['PDK_ROOT'])
    text = path.read_text()
    expected = {'sg13g2_inv_1': 2, 'sg13g2_nand2_1': 4, 'sg13g2_o21ai_1': 6,
                'sg13g2_xor2_1': 10, 'sg13g2_a21oi_1': 6}
    for name, count in expected.items():
        assert study.transistor_count(text, name, path.name) == count


# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

FA = {'inputs': ['A', 'B', 'CI'], 'outputs': {'S': '01101001', 'CO': '00010111'}}
KIT_SIZES = {'sg13g2_xor2_1': (3.84, 3.78), 'sg13g2_nand2_1': (1.92, 3.78)}


def candidate(old=None, new=None, cells=('sg13g2_nand2_1', 'sg13g2_xor2_1')):
    text = (CASES / 'candidate.spice').read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    return study.candidate_design('kit_fa_z', text, list(cells), FA, KIT_SIZES, 'kit.lef')


def test_candidate_area_of_every_instance():
    design, cells = candidate()
    assert design.subckt == 'kit_fa_z'
    assert design.ports == ['CO', 'S', 'A', 'B', 'CI', 'VDD', 'VSS']
    assert design.area == pytest.approx((2 * 3.84 + 3 * 1.92) * 3.78)
    assert sorted(cells) == ['sg13g2_nand2_1'] * 3 + ['sg13g2_xor2_1'] * 2


@pytest.mark.parametrize('old, new, message', [
    ('CO S A B CI VDD VSS', 'S CO A B CI VDD VSS', 'ports'),
    ('Xab_nand g1 A B VDD VSS sg13g2_nand2_1', 'Mab g1 A B VSS sg13_lv_nmos', 'not a kit cell'),
    ('.ends kit_fa_z', '', 'expected one'),
    ('Xab_nand g1 A B VDD VSS sg13g2_nand2_1', '.subckt other A\n.ends\n', 'expected one'),
    ('Xab_nand g1 A B VDD VSS sg13g2_nand2_1', 'Xab_nand g1 A B VDD VSS sg13g2_and2_1',
     'instances of'),
])
def test_garbled_candidate_fails(old, new, message):
    with pytest.raises(study.CompareError, match=message):
        candidate(old, new)


def test_candidate_whose_kit_cells_differ_fails():
    with pytest.raises(study.CompareError, match='instances of'):
        candidate(cells=['sg13g2_xor2_1'])


def test_missing_candidates_module_fails(tmp_path):
    with pytest.raises(study.CompareError, match='is missing'):
        study.load_candidates(tmp_path / 'candidates.py')
    (tmp_path / 'lacking.py').write_text('CANDIDATES = {"a": "one"}\n')
    with pytest.raises(study.CompareError, match='defines no kit_cells'):
        study.load_candidates(tmp_path / 'lacking.py')


def test_candidate_errors_fail_the_study(tmp_path):
    (tmp_path / 'failing.py').write_text(
        'CANDIDATES = {"a": "one"}\n'
        'class CandidateError(Exception):\n    pass\n'
        'def kit_cells(name, folder):\n    raise CandidateError("yosys was not found")\n'
        'def subckt(name, folder):\n    return ""\n')
    module = study.load_candidates(tmp_path / 'failing.py')
    with pytest.raises(study.CompareError, match=r'candidate \(a\): yosys was not found'):
        study.candidate_call(module, 'kit_cells', 'a', tmp_path)
    (tmp_path / 'empty.py').write_text('CANDIDATES = {}\nkit_cells = subckt = None\n')
    with pytest.raises(study.CompareError, match='no candidate'):
        study.candidate_names(study.load_candidates(tmp_path / 'empty.py'))


def test_pairs_of_the_study():
    pairs = study.pairs_of(['a', 'b', 'c'])
    assert pairs[:3] == [('bo_fa_1', 'kit_fa_a'), ('bo_fa_1', 'kit_fa_b'), ('bo_fa_1', 'kit_fa_c')]
    assert ('bo_maj3_1', 'kit_maj') in pairs and ('bo_fa_ama1_1', 'bo_fa_1') in pairs
    assert study.pairs_of(['a'], ['bo_maj3_1']) == [('bo_maj3_1', 'kit_maj')]
    with pytest.raises(study.CompareError, match='nokit_fa_1'):
        study.pairs_of(['a'], ['nokit_fa_1'])


def test_majority_equivalent_matches_bo_maj3_1():
    function = bench.read_functions(['bo_maj3_1'])['bo_maj3_1']
    gates = {'sg13g2_nand2_1': lambda a, b: 1 - (a & b),
             'sg13g2_o21ai_1': lambda a1, a2, b1: 1 - ((a1 | a2) & b1)}
    for state in bench.all_states(3):
        nets = dict(zip(function['inputs'], state))
        for cell, pins in study.EQUIVALENTS['kit_maj']['instances']:
            output = next(pin for pin in pins if pin in ('Y', 'X'))
            inputs = [nets[pins[pin]] for pin in pins if pin != output]
            nets[pins[output]] = gates[cell](*inputs)
        assert nets['X'] == int(function['outputs']['X'][bench.state_code(state)])


# ----------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------

def block_column(name, label, area, delay, leakage):
    return {'name': name, 'label': label, 'area': area,
            'delay': {TYP.name: delay, SLOW.name: 1.5 * delay},
            'leakage': {TYP.name: leakage, SLOW.name: 4 * leakage}}


@pytest.mark.parametrize('reference_first', [True, False])
def test_block_ratios_to_kitref_in_either_order(reference_first):
    kitref = block_column('kitref', 'kitref', 200.0, 600.0, 3000.0)
    exact = block_column('sub4', 'exact', 150.0, 750.0, 1500.0)
    columns = [kitref, exact] if reference_first else [exact, kitref]
    lines = study.block_table(columns, [TYP, SLOW])
    assert lines[1].split()[:2] == ['Figure', 'kitref']
    area = next(line for line in lines if line.startswith('Cell area'))
    assert area.split()[-3:] == ['200.00', '150.00', '0.750']
    slow = next(line for line in lines if line.startswith('Leakage, slow'))
    assert slow.split()[-3:] == ['12000.0', '6000.0', '0.500']


def test_blocks_without_runs_fail(tmp_path):
    with pytest.raises(study.CompareError, match='blocks'):
        study.block_figures(tmp_path)


# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

def synthetic_study(command='make compare'):
    designs, figures = {}, {}
    for name, scale in (('bo_maj3_1', 1.0), ('kit_maj', 2.0)):
        design = maj_design()
        design.name = design.label = name
        design.area = 10.0 * scale
        designs[name] = design
        for corner in (TYP, SLOW):
            found = bench.Figures()
            found.leakage = {state: scale * 1e-10 for state in bench.all_states(3)}
            found.arcs = {('A', 'X', 'positive'): {'rise': ((0, 1), scale * 1e-10),
                                                   'fall': ((1, 0), scale * 2e-10)}}
            found.energy = scale * 1e-14
            figures[(name, corner.name)] = found
    method = {'rows': study.check_rows([('delay', 100.0, 105.0)], 0.15, True), 'unit': 'ps',
              'paths': {'rise': [{'cell': 'sg13g2_nand2_1', 'pin': 'A', 'net': 'X',
                                  'edge': 'rise', 'slew': 0.0966, 'load': 0.0234,
                                  'delay': 0.105, 'internal': 0.002}]},
              'states': {'rise': (0, 1, 0)}}
    result = {
        'command': command, 'designs': designs, 'figures': figures, 'corners': [TYP, SLOW],
        'pairs': [('bo_maj3_1', 'kit_maj')], 'equivalents': ['kit_maj'],
        'site': 0.48, 'sites': {'bo_maj3_1': 8, 'kit_maj': 13}, 'transistors': {'bo_maj3_1': 12, 'kit_maj': 14},
        'descriptions': {'kit_maj': 'majority'}, 'kit_netlist': 'cdl/sg13g2_stdcell.cdl',
        'cells': {'kit_maj': ['sg13g2_nand2_1', 'sg13g2_o21ai_1', 'sg13g2_nand2_1']},
        'methods': {'delay': method, 'energy': dict(method, unit='fJ')},
        'blocks': ([block_column('kitref', 'kitref', 200.0, 600.0, 3000.0),
                    block_column('sub4', 'bo_sub4, exact chain', 150.0, 750.0, 1500.0)],
                   [TYP.name, SLOW.name]),
        'worst': {}, 'leakage': {}, 'energy': {},
    }
    for (name, corner), found in figures.items():
        result['worst'][(name, corner)] = study.worst_arc(found)
        result['leakage'][(name, corner)] = study.mean_leakage(found, ['A', 'B', 'C'])
        result['energy'][(name, corner)] = found.energy
    return result


def test_document_names_its_generator_and_command_only():
    text = study.document(synthetic_study())
    lines = text.splitlines()
    assert lines[1] == '.. comparison.rst  Library cells and blocks against kit gates'
    assert lines[2] == '.. Generated by studies/compare/compare.py with make compare. Do not edit.'
    assert text == study.document(synthetic_study())
    assert str(ROOT) not in text and '/tmp' not in text
    assert not re.search(r'\b20\d\d-\d\d-\d\d\b|\bcommit\b', text)
    assert '``make block``' in text


def test_document_rows_and_ratios():
    text = study.document(synthetic_study())
    row = next(line for line in text.splitlines() if line.startswith('A to X positive, fall'))
    assert row.split()[-6:] == ['200.0', '400.0', '0.500', '200.0', '400.0', '0.500']
    summary = next(line.split() for line in text.splitlines()
                   if line.split()[:2] == ['bo_maj3_1', 'kit_maj'])
    assert summary[2:] == ['0.500'] * 7
    assert text.count('\n1 Method\n') == 1 and text.count('\n7 Limits\n') == 1


# ----------------------------------------------------------------------
# Built: the study on the majority pair, twice
# ----------------------------------------------------------------------

PAIR = 'bo_maj3_1'


def run_study(folder):
    done = subprocess.run([sys.executable, str(STUDY), '--cell', PAIR, '--jobs', '2',
                           '--run', str(folder / 'run'), '--out', str(folder / 'comparison.rst')],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return (folder / 'comparison.rst').read_text()


@pytest.fixture(scope='module')
def runs(tmp_path_factory):
    first = tmp_path_factory.mktemp('compare_first')
    second = tmp_path_factory.mktemp('compare_second')
    return {'first': run_study(first), 'second': run_study(second), 'folder': first}


def table_row(text, section, label):
    """Cells of the row that starts with label in the section titled section."""
    lines = text.splitlines()
    start = lines.index(section)
    for line in lines[start + 2:]:
        if re.match(r'^\d+(\.\d+)? ', line) and line != section:
            break
        if line.startswith(label + '  '):
            return re.split(r'\s{2,}', line.strip())
    raise AssertionError(f'no row {label!r} in {section!r}')


SECTION = '4.1 bo_maj3_1 against kit_maj'


@pytest.mark.built
def test_study_gives_the_same_bytes_twice(runs):
    assert runs['first'] == runs['second']
    assert runs['first'].splitlines()[2] == (
        '.. Generated by studies/compare/compare.py with python3 studies/compare/compare.py '
        '--cell bo_maj3_1. Do not edit.')


def lef_size(path, macro):
    text = Path(path).read_text()
    found = re.search(r'^MACRO ' + re.escape(macro) + r'\b.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)',
                      text, re.M | re.S)
    assert found, f'{path}: no SIZE of {macro}'
    return float(found.group(1)), float(found.group(2))


@pytest.mark.built
def test_area_and_width_from_the_lef_size(runs):
    own = ROOT / 'build' / 'lef' / 'bo_maj3_1.lef'
    width, height = lef_size(own if own.is_file() else ROOT / 'lef' / 'bo_maj3_1.lef',
                             'bo_maj3_1')
    kit = bench.kit_lef(os.environ['PDK_ROOT'])
    kit_widths = [lef_size(kit, cell)[0]
                  for cell in ('sg13g2_nand2_1', 'sg13g2_o21ai_1', 'sg13g2_nand2_1')]
    kit_height = lef_size(kit, 'sg13g2_nand2_1')[1]
    area = table_row(runs['first'], SECTION, 'Area')
    assert float(area[1]) == pytest.approx(width * height, abs=0.005)
    assert float(area[2]) == pytest.approx(sum(kit_widths) * kit_height, abs=0.005)
    sites = table_row(runs['first'], SECTION, 'Width (sites)')
    assert int(sites[1]) == round(width / 0.48) and int(sites[2]) == round(sum(kit_widths) / 0.48)


def spiceinit_run(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ['PDK_ROOT']
    shutil.copy(Path(pdk_root) / bench.KIT / 'libs.tech' / 'ngspice' / '.spiceinit', folder)
    (folder / f'{name}.sp').write_text('\n'.join(lines) + '\n')
    env = dict(os.environ, PDK=bench.KIT, OMP_NUM_THREADS='1')
    done = subprocess.run(['ngspice', '-b', f'{name}.sp'], cwd=folder, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def crossing(times, values, level, rising, last):
    found = []
    for number in range(1, len(times)):
        before, after = values[number - 1] - level, values[number] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(times[number - 1] + share * (times[number] - times[number - 1]))
    assert found, 'no crossing'
    return found[-1] if last else found[0]


@pytest.mark.built
def test_delay_from_the_waveform_crossings(runs, tmp_path):
    # A to X rises from A0 B0 C1 or A0 B1 C0; the table holds the slower
    pdk_root = os.environ['PDK_ROOT']
    netlists = ROOT / 'build' / 'extracted'
    function = bench.read_functions(['bo_maj3_1'])['bo_maj3_1']
    design = bench.equivalent_design('kit_maj', function, netlists,
                                     bench.lef_sizes(bench.kit_lef(pdk_root)),
                                     bench.kit_lef(pdk_root), study.EQUIVALENTS['kit_maj'])
    lines, _, _ = bench.toggle_deck(design, TYP, netlists, pdk_root)
    tags = ['ta_001', 'ta_010']
    vectors = ' '.join(f'v(in_{tag}) v(x_{tag})' for tag in tags)
    lines.insert(lines.index('quit'), f'wrdata waves.txt {vectors}')
    lines.insert(lines.index('.control') + 1, 'set wr_singlescale')
    spiceinit_run(tmp_path, 'kit_maj_waves', lines)
    rows = [[float(word) for word in line.split()]
            for line in (tmp_path / 'waves.txt').read_text().splitlines() if line.strip()]
    times = [row[0] for row in rows]
    delays = []
    for number in range(len(tags)):
        start = crossing(times, [row[1 + 2 * number] for row in rows], TYP.vdd / 2, True, False)
        end = crossing(times, [row[2 + 2 * number] for row in rows], TYP.vdd / 2, True, True)
        delays.append((end - start) * 1e12)
    row = table_row(runs['first'], SECTION, 'A to X positive, rise')
    assert float(row[2]) == pytest.approx(max(delays), abs=0.15)


@pytest.mark.built
def test_leakage_from_the_operating_point(runs, tmp_path):
    # bo_maj3_1 at A1 B0 C1, typ: every source's power at its own DC point
    pdk_root = os.environ['PDK_ROOT']
    netlist = ROOT / 'build' / 'extracted' / 'bo_maj3_1.spice'
    ports = bench.subckt_ports(netlist, 'bo_maj3_1')
    levels = {'VDD': 1, 'A': 1, 'B': 0, 'C': 1}
    models = Path(pdk_root) / bench.KIT / 'libs.tech' / 'ngspice' / 'models'
    lines = ['* bo_maj3_1 leakage at A1 B0 C1',
             f'.lib {models}/cornerMOSlv.lib mos_tt', '.temp 25', f'.include {netlist}']
    lines += [f'Vsrc_{pin.lower()} node_{pin.lower()} 0 {level * TYP.vdd:g}'
              for pin, level in levels.items()]
    nets = {pin: f'node_{pin.lower()}' for pin in levels}
    nets.update(VSS='0', X='node_x')
    lines += [f'X1 {" ".join(nets[port] for port in ports)} bo_maj3_1', '.control', 'op']
    lines += [f'print i(vsrc_{pin.lower()})' for pin in levels]
    lines += ['quit', '.endc', '.end']
    output = spiceinit_run(tmp_path, 'maj_op', lines)
    power = 0.0
    for pin, level in levels.items():
        found = re.search(r'^i\(vsrc_' + pin.lower() + r'\)\s*=\s*(\S+)', output, re.M)
        assert found, f'no current of {pin}'
        power -= level * TYP.vdd * float(found.group(1))
    row = table_row(runs['first'], SECTION, 'Leakage, A1 B0 C1')
    assert float(row[1]) == pytest.approx(power * 1e12, abs=0.06)


@pytest.mark.built
def test_second_methods_agree_and_swaps_differ(runs):
    rows = [line for line in runs['first'].splitlines() if line.startswith('kit_maj A ')]
    assert len(rows) == 8
    for line in rows:
        cells = re.split(r'\s{2,}', line.strip())
        assert cells[-2] == cells[-1], line


@pytest.mark.built
def test_candidate_c_is_mapped_the_same_twice(tmp_path):
    module = study.load_candidates()
    first = module.instances_of('c', tmp_path / 'first')
    second = module.instances_of('c', tmp_path / 'second')
    assert first == second
