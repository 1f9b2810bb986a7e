# ======================================================================
# test_sizing.py  Unit tests for the sizing driver
# ======================================================================

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SPEC = importlib.util.spec_from_file_location('size', ROOT / 'benches' / 'sizing' / 'size.py')
size = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(size)

MAJ = (ROOT / 'tests' / 'cases' / 'sizing' / 'maj3_widths.cdl').read_text()


def write_cell(tmp_path, n='600.00', p='0.860', text=None):
    path = tmp_path / 'bo_maj3_1.cdl'
    path.write_text(text if text is not None else MAJ.format(n=n, p=p))
    return path


def checked(tmp_path, **widths):
    cell = size.parse_cdl(write_cell(tmp_path, **widths))
    size.check_widths(cell, size.MAJ_STACKS)
    return cell


# ----------------------------------------------------------------------
# Width limits
# ----------------------------------------------------------------------

def test_widths_at_the_limits_pass(tmp_path):
    cell = checked(tmp_path, n='600.00', p='0.860')
    assert size.stack_widths(cell, size.MAJ_STACKS)['carry_n'] == 0.60


def test_lowest_widths_pass(tmp_path):
    checked(tmp_path, n='440.00', p='0.440')


@pytest.mark.parametrize('widths', [
    {'n': '620.00'},
    {'n': '420.00'},
    {'p': '0.880'},
    {'p': '0.420'},
])
def test_width_past_a_limit_fails(tmp_path, widths):
    with pytest.raises(size.SizingError, match='outside'):
        checked(tmp_path, **widths)


def test_width_off_grid_fails(tmp_path):
    with pytest.raises(size.SizingError, match='grid'):
        checked(tmp_path, n='510.00')


def test_split_stack_fails(tmp_path):
    text = MAJ.format(n='500.00', p='0.860').replace(
        'MN2 cn A x1 VSS sg13_lv_nmos m=1 w=500.00n', 'MN2 cn A x1 VSS sg13_lv_nmos m=1 w=520.00n')
    cell = size.parse_cdl(write_cell(tmp_path, text=text))
    with pytest.raises(size.SizingError, match='differ'):
        size.check_widths(cell, size.MAJ_STACKS)


def test_missing_device_fails(tmp_path):
    text = MAJ.format(n='500.00', p='0.860').replace(
        'MP6 X cn VDD VDD sg13_lv_pmos m=1 w=0.860u l=130.00n ng=1\n', '')
    cell = size.parse_cdl(write_cell(tmp_path, text=text))
    with pytest.raises(size.SizingError, match='cover'):
        size.check_widths(cell, size.MAJ_STACKS)


# ----------------------------------------------------------------------
# CDL reading
# ----------------------------------------------------------------------

def test_project_cdl_files_pass():
    for name in size.CELLS:
        cell = size.load_cell(name)
        assert cell['name'] == name


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(size.SizingError, match='no such file'):
        size.parse_cdl(tmp_path / 'absent.cdl')


@pytest.mark.parametrize('old, new', [
    ('l=130.00n ng=1\nMN2', 'l=150.00n ng=1\nMN2'),
    ('sg13_lv_nmos m=1 w=500.00n', 'nokit_nmos m=1 w=500.00n'),
    ('*.PININFO A:I', '*.PININFO A'),
    ('.ENDS', ''),
    ('MN6 X cn', 'MN6 X  cn'),
])
def test_garbled_cdl_fails(tmp_path, old, new):
    text = MAJ.format(n='500.00', p='0.860')
    assert old in text
    with pytest.raises(size.SizingError):
        size.parse_cdl(write_cell(tmp_path, text=text.replace(old, new, 1)))


# ----------------------------------------------------------------------
# Worst delay, standby count and width choice
# ----------------------------------------------------------------------

def test_worst_is_the_largest_in_both_orders():
    assert size.worst_of([1.0e-10, 2.0e-10]) == 2.0e-10
    assert size.worst_of([2.0e-10, 1.0e-10]) == 2.0e-10


@pytest.mark.parametrize('values', [[], [1.0e-10, 0.0], [-1.0e-10]])
def test_bad_delay_set_fails(values):
    with pytest.raises(size.SizingError):
        size.worst_of(values)


def test_states_below_counts_strictly():
    kit = [10.0] * 8
    assert size.states_below([9.0] * 7 + [10.0], kit) == 7
    assert size.states_below([10.0] + [9.0] * 7, kit) == 7
    assert size.states_below([11.0] * 8, kit) == 0


def test_states_below_needs_eight_states():
    with pytest.raises(size.SizingError):
        size.states_below([1.0] * 7, [2.0] * 8)
    with pytest.raises(size.SizingError):
        size.states_below([1.0] * 8, [2.0] * 9)


def rows(*entries):
    return [{'width': w, 'delay': d, 'below': {'typ': t, 'slow': s}} for w, d, t, s in entries]


def test_choice_takes_smallest_within_knee():
    table = rows((0.30, 130.0, 8, 8), (0.46, 104.0, 8, 8), (0.64, 100.0, 8, 8))
    assert size.choose(table, 0.64) == 0.64
    assert size.choose(table, 0.30) == 0.46
    assert size.choose(list(reversed(table)), 0.30) == 0.46


def test_choice_just_past_the_knee():
    table = rows((0.46, 105.1, 8, 8), (0.64, 100.0, 8, 8))
    assert size.choose(table, 0.46) == 0.64
    table = rows((0.46, 104.9, 8, 8), (0.64, 100.0, 8, 8))
    assert size.choose(table, 0.46) == 0.46


def test_choice_drops_widths_below_the_standby_count():
    table = rows((0.46, 120.0, 8, 8), (0.64, 100.0, 6, 5))
    assert size.choose(table, 0.64) == 0.46
    table = rows((0.46, 120.0, 8, 8), (0.64, 100.0, 5, 6))
    assert size.choose(table, 0.64) == 0.46
    table = rows((0.46, 120.0, 8, 8), (0.64, 100.0, 6, 6))
    assert size.choose(table, 0.64) == 0.64


def test_choice_fails_without_a_usable_width():
    with pytest.raises(size.SizingError):
        size.choose(rows((0.46, 120.0, 5, 8)), 0.46)


# ----------------------------------------------------------------------
# Arcs, levels and results
# ----------------------------------------------------------------------

def test_every_arc_switches_its_output():
    for name, spec in size.CELLS.items():
        cell = dict(spec, inputs=['A', 'B', 'C'])
        for _, arcs in spec['stacks'].values():
            assert arcs
            for arc in arcs:
                size.arc_states(cell, arc)


def test_arc_without_output_change_fails():
    cell = dict(size.CELLS['bo_maj3_1'], inputs=['A', 'B', 'C'])
    with pytest.raises(size.SizingError):
        size.arc_states(cell, (0, 'rise', (0, 0, 0), 'x'))
    with pytest.raises(size.SizingError):
        size.arc_states(cell, (0, 'rise', (1, 1, 0), 'x'))


def test_logic_levels_just_past_the_margins():
    assert size.judge_level(1.081, 1.2, 1)
    assert not size.judge_level(1.079, 1.2, 1)
    assert size.judge_level(0.119, 1.2, 0)
    assert not size.judge_level(0.121, 1.2, 0)


def test_missing_result_fails():
    with pytest.raises(size.SizingError, match='no result'):
        size.require({'d0_0': 1.0e-10}, ['d0_0', 'd0_1'], 'deck')


def test_broken_deck_fails(tmp_path):
    with pytest.raises(size.SizingError):
        size.run_deck(tmp_path, 'broken', ['* broken deck', 'R1 a', '.control', 'op', 'quit', '.endc'])


# ----------------------------------------------------------------------
# bo_fa_ama1_1: segment limits, output stages and kit equivalent
# ----------------------------------------------------------------------

AMA1 = (ROOT / 'tests' / 'cases' / 'sizing' / 'ama1_widths.cdl').read_text()
AMA1_WIDTHS = {'sn': '0.60', 'sp': '1.00', 'con': '0.60', 'cop': '1.00',
               'son': '0.44', 'sop': '0.86'}


def ama1_cell(tmp_path, **widths):
    path = tmp_path / 'bo_fa_ama1_1.cdl'
    path.write_text(AMA1.format(**dict(AMA1_WIDTHS, **widths)))
    cell = size.parse_cdl(path)
    cell.update(size.CELLS['bo_fa_ama1_1'])
    size.check_widths(cell, cell['stacks'])
    return cell


@pytest.mark.parametrize('widths', [
    {},
    {'sp': '0.64'},
    {'cop': '0.44', 'sop': '0.44'},
    {'sn': '0.44', 'con': '0.44'},
    {'sop': '1.00', 'son': '0.60'},
])
def test_ama1_widths_at_the_segment_limits_pass(tmp_path, widths):
    ama1_cell(tmp_path, **widths)


@pytest.mark.parametrize('widths', [
    {'sp': '0.62'},
    {'sp': '1.02'},
    {'cop': '0.42'},
    {'cop': '1.02'},
    {'sop': '1.02'},
    {'sn': '0.62'},
    {'con': '0.42'},
    {'son': '0.62'},
])
def test_ama1_width_past_a_segment_limit_fails(tmp_path, widths):
    with pytest.raises(size.SizingError, match='outside'):
        ama1_cell(tmp_path, **widths)


def test_ama1_s_inverters_share_one_width(tmp_path):
    text = AMA1.format(**AMA1_WIDTHS).replace('MN6 S sn VSS VSS sg13_lv_nmos m=1 w=0.44u',
                                              'MN6 S sn VSS VSS sg13_lv_nmos m=1 w=0.46u')
    path = tmp_path / 'bo_fa_ama1_1.cdl'
    path.write_text(text)
    cell = size.parse_cdl(path)
    cell.update(size.CELLS['bo_fa_ama1_1'])
    with pytest.raises(size.SizingError, match='differ'):
        size.check_widths(cell, cell['stacks'])


def test_candidates_keep_to_the_segment_limits():
    ama1 = size.CELLS['bo_fa_ama1_1']
    assert size.candidate_widths(ama1, 'stage_p', 'p', 1.00) == [0.64, 0.66, 0.72, 0.86, 1.00]
    assert size.candidate_widths(ama1, 'co_inv_p', 'p', 0.80) == [0.44, 0.58, 0.66, 0.72, 0.80,
                                                                  0.86, 1.00]
    assert size.candidate_widths(ama1, 's_inv_p', 'p', 0.86) == [0.44, 0.58, 0.66, 0.72, 0.86,
                                                                 1.00]
    fa = size.CELLS['bo_fa_1']
    assert size.candidate_widths(fa, 'carry_p', 'p', 0.86) == [0.44, 0.58, 0.66, 0.72, 0.86]
    assert size.candidate_widths(fa, 'carry_n', 'n', 0.54) == [0.44, 0.46, 0.50, 0.54, 0.60]


def test_ama1_output_segments_time_their_own_output():
    stacks = size.CELLS['bo_fa_ama1_1']['stacks']
    for stack, output in (('co_inv_n', 'co'), ('co_inv_p', 'co'),
                          ('s_inv_n', 's'), ('s_inv_p', 's')):
        assert {arc[3] for arc in stacks[stack][1]} == {output}
    for stack in ('stage_n', 'stage_p'):
        assert {arc[3] for arc in stacks[stack][1]} == {'s', 'co'}


def test_ama1_inverter_arcs_move_their_output_the_right_way():
    cell = dict(size.CELLS['bo_fa_ama1_1'], inputs=['A', 'B', 'CI'])
    stacks = cell['stacks']
    assert {size.arc_states(cell, arc)[1] for arc in stacks['co_inv_n'][1]} == {'fall'}
    assert {size.arc_states(cell, arc)[1] for arc in stacks['co_inv_p'][1]} == {'rise'}


# The two S inverters leak in every state, and no width of the sweep
# keeps six of eight states below the kit pair.
@pytest.mark.xfail(strict=True, reason='plan:miss:ama1_standby_kit_pair')
def test_ama1_standby_count_against_the_kit_pair(tmp_path):
    cell = size.load_cell('bo_fa_ama1_1')
    widths = size.stack_widths(cell, cell['stacks'])
    reference, text = size.reference_of(cell)
    subckts = [('bo_fa_ama1_1', size.subckt(cell, cell['stacks'], widths, 'bo_fa_ama1_1')),
               (reference, text)]
    for corner in size.CORNERS:
        table = size.leakage(tmp_path / corner, 'leak', cell, subckts, corner)
        assert size.states_below(table['bo_fa_ama1_1'], table[reference]) >= size.STATES_NEEDED


def ama1_model_rows():
    script = ('source models/functions.tcl\n'
              'set cell [functions::cell bo_fa_ama1_1]\n'
              'foreach a {0 1} { foreach b {0 1} { foreach ci {0 1} {\n'
              '    set values [dict create A $a B $b CI $ci]\n'
              '    puts "$a $b $ci [functions::evaluate [dict get $cell outputs S] $values]'
              ' [functions::evaluate [dict get $cell outputs CO] $values]"\n'
              '}}}\n')
    done = subprocess.run(['tclsh'], input=script, capture_output=True, text=True,
                          cwd=ROOT, timeout=60)
    assert done.returncode == 0, done.stderr
    return [tuple(map(int, line.split())) for line in done.stdout.splitlines()]


def test_ama1_logic_is_the_derived_model():
    rows = ama1_model_rows()
    assert len(rows) == 8
    for a, b, ci, s, co in rows:
        assert size.ama1(a, b, ci) == {'s': s, 'co': co}


def kit_outputs(tmp_path, text, name):
    """CO and S of a kit subcircuit in every state, typical corner."""
    lines, vdd = size.header(f'{name} logic', 'typ', kit_cells=True)
    lines.append(text)
    keys = []
    for state in size.STATES:
        tag = ''.join(map(str, state))
        inputs = ['vdd' if value else '0' for value in state]
        lines.append(f'X{tag} co_{tag} s_{tag} {" ".join(inputs)} vdd 0 {name}')
        keys += [f'co_{tag}', f's_{tag}']
    body = ['op'] + [f'let {key} = v({key})' for key in keys] + [f'print {key}' for key in keys]
    lines.extend(size.control(body))
    values = size.require(size.run_deck(tmp_path, name, lines), keys, name)
    return vdd, list(zip(values[::2], values[1::2]))


def test_kit_equivalent_does_the_cell_function(tmp_path):
    vdd, outputs = kit_outputs(tmp_path, size.KIT_AMA1, 'kit_ama1')
    for state, (co, s) in zip(size.STATES, outputs):
        expected = size.ama1(*state)
        assert size.judge_level(co, vdd, expected['co']), state
        assert size.judge_level(s, vdd, expected['s']), state


def test_kit_check_catches_swapped_inputs(tmp_path):
    swapped = size.KIT_AMA1.replace('S A CI B VDD', 'S A B CI VDD').replace('kit_ama1', 'kit_swapped')
    assert swapped != size.KIT_AMA1
    vdd, outputs = kit_outputs(tmp_path, swapped, 'kit_swapped')
    misses = [state for state, (co, _) in zip(size.STATES, outputs)
              if not size.judge_level(co, vdd, size.ama1(*state)['co'])]
    assert misses == [(0, 0, 1), (0, 1, 0)]


# Two-input cells: bo_ha_1
# ----------------------------------------------------------------------

HA = (ROOT / 'tests' / 'cases' / 'sizing' / 'ha_widths.cdl').read_text()


def half_adder(tmp_path, n='500.00', p='0.720'):
    path = tmp_path / 'bo_ha_1.cdl'
    path.write_text(HA.format(n=n, p=p))
    cell = size.parse_cdl(path)
    cell.update(size.CELLS['bo_ha_1'])
    size.check_widths(cell, size.HA_STACKS)
    return cell


def test_half_adder_widths_at_its_limits_pass(tmp_path):
    cell = half_adder(tmp_path, n='600.00', p='1.000')
    assert size.stack_widths(cell, size.HA_STACKS)['sum_p'] == 1.00
    half_adder(tmp_path, n='440.00', p='0.440')


@pytest.mark.parametrize('widths', [
    {'n': '620.00'},
    {'n': '420.00'},
    {'p': '1.020'},
    {'p': '0.420'},
])
def test_half_adder_width_past_a_limit_fails(tmp_path, widths):
    with pytest.raises(size.SizingError, match='outside'):
        half_adder(tmp_path, **widths)


def test_wider_pmos_limit_stays_with_the_half_adder(tmp_path):
    with pytest.raises(size.SizingError, match='outside'):
        checked(tmp_path, n='500.00', p='1.000')


def test_input_states_in_order():
    assert size.input_states(2) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert size.input_states(3)[1] == (0, 0, 1)
    assert size.input_states(3)[4] == (1, 0, 0)
    with pytest.raises(size.SizingError):
        size.input_states(0)


def test_input_count_differs_from_the_cdl(tmp_path, monkeypatch):
    (tmp_path / 'cdl').mkdir()
    text = HA.format(n='500.00', p='0.720').replace(
        'CO S A B VDD VSS', 'CO S A B C VDD VSS').replace('B:I', 'B:I C:I')
    (tmp_path / 'cdl' / 'bo_ha_1.cdl').write_text(text)
    monkeypatch.setattr(size, 'ROOT', tmp_path)
    with pytest.raises(size.SizingError, match='expected 2 inputs, the CDL has 3'):
        size.load_cell('bo_ha_1')


def test_states_below_counts_four_states():
    kit = [10.0] * 4
    assert size.states_below([9.0] * 3 + [10.0], kit, 4) == 3
    assert size.states_below([10.0] + [9.0] * 3, kit, 4) == 3
    with pytest.raises(size.SizingError):
        size.states_below([9.0] * 3, kit, 4)
    with pytest.raises(size.SizingError):
        size.states_below([9.0] * 4, kit)


def test_half_adder_choice_needs_three_states():
    needed = size.CELLS['bo_ha_1']['states_needed']
    assert needed == 3
    table = rows((0.58, 120.0, 4, 4), (0.72, 100.0, 3, 2))
    assert size.choose(table, 0.72, needed) == 0.58
    table = rows((0.58, 120.0, 4, 4), (0.72, 100.0, 2, 3))
    assert size.choose(table, 0.72, needed) == 0.58
    table = rows((0.58, 120.0, 4, 4), (0.72, 100.0, 3, 3))
    assert size.choose(table, 0.72, needed) == 0.72


def test_half_adder_arcs_reach_both_outputs():
    outputs = {arc[3] for _, arcs in size.HA_STACKS.values() for arc in arcs}
    assert outputs == {'s', 'co'}
    for _, arcs in size.HA_STACKS.values():
        assert all(len(arc[2]) == 2 for arc in arcs)


# At these widths the slow corner's deck with the kit reference leaves
# z1 singular on the first Newton step at A = B = 1.
def test_operating_point_starts_with_gmin_stepping(tmp_path, monkeypatch):
    cell = size.load_cell('bo_ha_1')
    widths = {'carry_n': 0.46, 'carry_p': 0.66, 'sum_n': 0.44, 'sum_p': 0.66}
    subckts = [('bo_ha_1', size.subckt(cell, cell['stacks'], widths, 'bo_ha_1')),
               size.reference_of(cell)]
    table = size.leakage(tmp_path / 'gmin', 'leak', cell, subckts, 'slow')
    assert len(table['bo_ha_1']) == 4 and len(table['kit_ha']) == 4
    monkeypatch.setattr(size, 'OP_OPTIONS', '* no option')
    with pytest.raises(size.SizingError, match='reported a failure'):
        size.leakage(tmp_path / 'newton', 'leak', cell, subckts, 'slow')


def test_unknown_standby_reference_fails():
    with pytest.raises(size.SizingError, match='no standby reference nokit_ha'):
        size.reference_of({'name': 'bo_ha_1', 'reference': 'nokit_ha'})
    assert size.reference_of({'name': 'bo_fa_1'})[0] == 'kit_fa'


def test_ama1_keeps_the_standby_count_of_the_specification():
    ama1 = size.CELLS['bo_fa_ama1_1']
    assert ama1.get('states_needed', size.STATES_NEEDED) == 6
    assert ama1['standby_bounds_sweep'] is False


def test_ama1_smallest_widths_still_miss_the_standby_count(tmp_path):
    cell = size.load_cell('bo_fa_ama1_1')
    smallest = {stack: size.width_limits(cell, stack, cell['devices'][members[0]]['kind'])[0]
                for stack, (members, _) in cell['stacks'].items()}
    assert smallest['stage_p'] == 0.64 and smallest['s_inv_n'] == 0.44
    reference, text = size.reference_of(cell)
    subckts = [('smallest', size.subckt(cell, cell['stacks'], smallest, 'smallest')),
               (reference, text)]
    table = size.leakage(tmp_path, 'leak', cell, subckts, 'typ')
    assert size.states_below(table['smallest'], table[reference]) == 5
