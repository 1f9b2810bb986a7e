# ======================================================================
# test_cross_load.py  Tests of the cross-load bench
# ======================================================================

import contextlib
import dataclasses
import importlib.util
import io
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'cross_load'
EXTRACTED = ROOT / 'build' / 'extracted'

SPEC = importlib.util.spec_from_file_location('cross_load',
                                              ROOT / 'benches' / 'sizing' / 'cross_load.py')
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

_, CORNERS = bench.project.read_limits(bench.project.LIMITS)
TYP = CORNERS['typ_1p20V_25C']
SLOW = CORNERS['slow_1p08V_125C']
MULTI_OUTPUT = ['bo_fa_1', 'bo_fa_ama1_1', 'bo_ha_1']


def arc(input_pin='A', edge='rise', side=(('B', 1),), output='CO', output_edge='rise'):
    return bench.Arc(input_pin, edge, side, output, output_edge)


def row(light, heavy, name='A'):
    timed = arc(input_pin=name)
    return bench.Row(timed, light, heavy, bench.difference(light, heavy))


# ----------------------------------------------------------------------
# Row and worst arc
# ----------------------------------------------------------------------

@pytest.mark.parametrize('heavy, passed', [(104.9, True), (105.1, False),
                                           (95.1, True), (94.9, False)])
def test_difference_just_past_five_percent(heavy, passed):
    assert row(100.0, heavy).passed is passed


def test_difference_is_taken_on_the_light_delay():
    assert bench.difference(200.0, 210.0) == pytest.approx(0.05)
    assert bench.difference(210.0, 200.0) == pytest.approx(10.0 / 210.0)


@pytest.mark.parametrize('light, heavy', [(0.0, 1e-10), (1e-10, 0.0), (-1e-10, 1e-10)])
def test_delay_that_is_not_positive_fails(light, heavy):
    with pytest.raises(bench.CrossLoadError, match='must be positive'):
        bench.difference(light, heavy)


@pytest.mark.parametrize('order', [1, -1])
def test_worst_arc_in_both_orders(order):
    rows = [row(100.0, 102.0, 'A'), row(100.0, 107.0, 'B'), row(100.0, 96.0, 'CI')][::order]
    worst = bench.worst_row(rows)
    assert worst.arc.input == 'B'
    assert worst.difference == pytest.approx(0.07)


def test_no_rows_fail():
    with pytest.raises(bench.CrossLoadError, match='no arcs'):
        bench.worst_row([])


def test_arc_without_a_delay_fails():
    first, second = arc(input_pin='A'), arc(input_pin='B')
    with pytest.raises(bench.CrossLoadError, match='no delay for B rise to CO rise'):
        bench.rows_of([first, second], {first: 1e-10, second: 1e-10}, {first: 1e-10})


def test_summary_names_the_worst_arc():
    cell = bench.read_cell('bo_ha_1')
    rows = [row(100e-12, 104e-12, 'A'), row(100e-12, 110e-12, 'CI')]
    assert bench.summary(cell, TYP, rows) == (
        'bo_ha_1 at typ_1p20V_25C: FAIL in 1 of 2 arcs, worst arc CI rise to CO rise at B=1, '
        '100.0 ps light and 110.0 ps heavy, difference 10.0%')


# ----------------------------------------------------------------------
# Cells and arcs
# ----------------------------------------------------------------------

@pytest.mark.parametrize('name, count', [('bo_fa_1', 36), ('bo_ha_1', 12), ('bo_fa_ama1_1', 20)])
def test_arc_counts(name, count):
    cell = bench.read_cell(name)
    assert bench.not_applicable(cell) is None
    assert len(bench.cell_arcs(cell)) == count


def test_ama1_b_rise_arcs():
    arcs = bench.cell_arcs(bench.read_cell('bo_fa_ama1_1'))
    side = (('A', 0), ('CI', 0))
    assert arc('B', 'rise', side, 'CO', 'rise') in arcs
    assert arc('B', 'rise', side, 'S', 'fall') in arcs
    assert arc('B', 'rise', (('A', 1), ('CI', 1)), 'CO', 'rise') not in arcs


def test_full_adder_carry_toggles_only_with_the_others_unequal():
    arcs = bench.cell_arcs(bench.read_cell('bo_fa_1'))
    carry = [timed for timed in arcs if timed.output == 'CO']
    assert carry and all(timed.side[0][1] != timed.side[1][1] for timed in carry)
    assert all(timed.output_edge == timed.edge for timed in carry)


def test_one_output_cell_is_not_applicable():
    cell = bench.read_cell('bo_maj3_1')
    assert bench.not_applicable(cell) == 'one output (X), so no other output to load'


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(bench.SizingError, match='no such file'):
        bench.read_cell('bo_fa_1', tmp_path)


def test_cell_without_logic_fails(tmp_path):
    text = (ROOT / 'cdl' / 'bo_ha_1.cdl').read_text().replace('bo_ha_1', 'bo_ha_9')
    (tmp_path / 'bo_ha_9.cdl').write_text(text)
    with pytest.raises(bench.CrossLoadError, match='holds no logic'):
        bench.read_cell('bo_ha_9', tmp_path)


def test_corners_map_to_the_sizing_models():
    assert bench.model_corner(TYP) == 'typ'
    assert bench.model_corner(SLOW) == 'slow'
    with pytest.raises(bench.CrossLoadError, match='none of the sizing bench corners'):
        bench.model_corner(dataclasses.replace(TYP, vdd=1.32))


# An output whose stage waits on a 0.18 pF node took 2.78 ns at
# slow_1p08V_125C, so the window leaves room for twice that.
def test_window_holds_the_slowest_known_case():
    assert bench.window(SLOW, [bench.TABLE_LOAD, bench.HEAVY_LOAD]) > 2 * 2.78e-9


# ----------------------------------------------------------------------
# Decks and ngspice results
# ----------------------------------------------------------------------

def fake_kit(tmp_path, monkeypatch):
    spiceinit = tmp_path / 'pdk' / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / '.spiceinit'
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text('set ngbehavior=hsa\n')
    monkeypatch.setenv('PDK_ROOT', str(tmp_path / 'pdk'))


def fake_ngspice(tmp_path, monkeypatch, outputs, status=0):
    """ngspice stand-in that prints the text given for each deck name."""
    canned = tmp_path / 'canned'
    canned.mkdir(exist_ok=True)
    for name, text in outputs.items():
        (canned / f'{name}.out').write_text(text)
    folder = tmp_path / 'bin'
    folder.mkdir(exist_ok=True)
    script = folder / 'ngspice'
    script.write_text(f'#!/bin/sh\ncat "{canned}/$(basename "$2" .sp).out"\nexit {status}\n')
    script.chmod(0o755)
    monkeypatch.setenv('PATH', f'{folder}{os.pathsep}{os.environ["PATH"]}')


def results(deck, delay=lambda deck, timed: 100e-12, settled=True):
    """Output of a good run: every delay and every output at its new level."""
    _, vdd, delays, ends = bench.deck_lines(deck)
    lines = [f'{key:20s}=  {delay(deck, timed):e} targ=  1e-10 trig=  1e-10'
             for key, timed in delays]
    lines += [f'{key:20s}=  {level if settled else vdd / 2:e}' for key, _, _, level in ends]
    return '\n'.join(lines) + '\n'


def half_adder_deck(netlist=CASES / 'bo_ha_1.spice', load=bench.LIGHT_LOAD):
    cell = bench.read_cell('bo_ha_1')
    arcs = [timed for timed in bench.cell_arcs(cell) if timed.output == 'CO']
    return bench.Deck('ha_co_light', cell, TYP, netlist, arcs, load)


def test_deck_loads_the_timed_output_and_the_others(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    lines, vdd, delays, ends = bench.deck_lines(half_adder_deck(load=bench.HEAVY_LOAD))
    assert vdd == 1.2
    assert 'Cco_a0 co_a0 0 2.34e-14' in lines and 'Cs_a0 s_a0 0 1.8e-13' in lines
    assert 'Xa0 co_a0 s_a0 in_a0 vdd vdd 0 bo_ha_1' in lines
    assert 'Va0 in_a0 0 PWL(0 0 1e-10 0 2.61e-10 1.2)' in lines
    assert len(delays) == 4 and len(ends) == 8
    assert any(line.startswith('meas tran d_a0 trig v(in_a0) val=0.6 rise=1 targ v(co_a0) '
                               'val=0.6 rise=1') for line in lines)


def test_netlist_with_other_ports_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    netlist = tmp_path / 'bo_ha_1.spice'
    netlist.write_text('.subckt bo_ha_1 CO S A CI VDD VSS\n.ends\n')
    with pytest.raises(bench.CrossLoadError, match='are not those of the CDL'):
        bench.deck_lines(half_adder_deck(netlist))


def test_good_result_is_read(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    deck = half_adder_deck()
    fake_ngspice(tmp_path, monkeypatch, {deck.name: results(deck)})
    measured = bench.run_deck(tmp_path / 'run', deck)
    assert sorted(measured.values()) == [100e-12] * 4
    assert (tmp_path / 'run' / deck.name / f'{deck.name}.sp').is_file()


@pytest.mark.parametrize('change, error, message', [
    (lambda text: '', bench.SizingError, 'no result for d_a0'),
    (lambda text: text.replace('d_a2  ', 'x_a2  ', 1), bench.SizingError, 'no result for d_a2'),
    (lambda text: text.replace('1.000000e-10', '1.0.0e-10', 1), bench.CrossLoadError,
     'unparsed ngspice result'),
    (lambda text: text.replace('1.000000e-10', 'nan', 1), bench.SizingError, 'no result'),
    (lambda text: text.replace('1.000000e-10', '-1.000000e-10', 1), bench.CrossLoadError,
     'delay -1e-10 s'),
    (lambda text: 'Error: measure d_a0 failed\n' + text, bench.SizingError, 'reported a failure'),
])
def test_garbled_or_missing_result_fails(tmp_path, monkeypatch, change, error, message):
    fake_kit(tmp_path, monkeypatch)
    deck = half_adder_deck()
    fake_ngspice(tmp_path, monkeypatch, {deck.name: change(results(deck))})
    with pytest.raises(error, match=message):
        bench.run_deck(tmp_path / 'run', deck)


def test_output_not_settled_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    deck = half_adder_deck()
    fake_ngspice(tmp_path, monkeypatch, {deck.name: results(deck, settled=False)})
    with pytest.raises(bench.CrossLoadError, match='at 0.600 V at the end of'):
        bench.run_deck(tmp_path / 'run', deck)


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    deck = half_adder_deck()
    fake_ngspice(tmp_path, monkeypatch, {deck.name: results(deck)}, status=1)
    with pytest.raises(bench.SizingError, match='exited with 1'):
        bench.run_deck(tmp_path / 'run', deck)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    deck = half_adder_deck(tmp_path / 'bo_ha_1.spice')
    with pytest.raises(bench.CrossLoadError, match='bo_ha_1.spice is missing'):
        bench.run_decks(tmp_path / 'run', [deck])
    assert not (tmp_path / 'run').exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(bench.CrossLoadError, match='ngspice are both needed'):
        bench.run_decks(tmp_path / 'run', [half_adder_deck()])


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run_main(capsys, *argv):
    status = bench.main([str(word) for word in argv])
    return status, capsys.readouterr().out.splitlines()


def half_adder_run(tmp_path, monkeypatch, heavy):
    """Every deck of bo_ha_1 at typ, 100 ps light and the given delay heavy."""
    fake_kit(tmp_path, monkeypatch)
    netlist = tmp_path / 'extracted' / 'bo_ha_1.spice'
    netlist.parent.mkdir()
    shutil.copy(CASES / 'bo_ha_1.spice', netlist)
    _, decks = bench.plan(bench.read_cell('bo_ha_1'), TYP, netlist)
    delay = {bench.LIGHT_LOAD: 100e-12, bench.HEAVY_LOAD: heavy}
    fake_ngspice(tmp_path, monkeypatch,
                 {deck.name: results(deck, lambda deck, timed: delay[deck.other_load])
                  for deck in decks})
    return ['--cell', 'bo_ha_1', '--corner', TYP.name, '--extracted', netlist.parent,
            '--out', tmp_path / 'run', '--no-second']


@pytest.mark.parametrize('heavy, status, verdict', [
    (104.9e-12, 0, 'cross_load: PASS'),
    (105.1e-12, 1, 'cross_load: FAIL bo_ha_1 at typ_1p20V_25C'),
])
def test_bench_just_past_the_limit(tmp_path, monkeypatch, capsys, heavy, status, verdict):
    result, out = run_main(capsys, *half_adder_run(tmp_path, monkeypatch, heavy))
    assert result == status
    assert out[-1] == verdict
    arcs = [line for line in out if line.startswith('typ_1p20V_25C    bo_ha_1 ')]
    assert len(arcs) == 12
    summary, = [line for line in out if line.startswith('bo_ha_1 at ')]
    assert summary.endswith('100.0 ps light and {:.1f} ps heavy, difference {:.1%}'.format(
        heavy * 1e12, heavy / 100e-12 - 1))


def test_one_output_cell_is_listed(tmp_path, monkeypatch, capsys):
    status, out = run_main(capsys, '--cell', 'bo_maj3_1', '--cell', 'bo_ha_1',
                           *half_adder_run(tmp_path, monkeypatch, 100e-12))
    assert status == 0
    assert out[0] == 'bo_maj3_1: not applicable, one output (X), so no other output to load'


def test_run_without_a_multi_output_cell_fails(tmp_path, capsys):
    status, out = run_main(capsys, '--cell', 'bo_maj3_1', '--out', tmp_path)
    assert status == 2
    assert out == ['bo_maj3_1: not applicable, one output (X), so no other output to load',
                   'cross_load: FAIL could not run: no cell of the run has more than one output']


def test_missing_netlist_fails_the_run(tmp_path, capsys):
    status, out = run_main(capsys, '--cell', 'bo_ha_1', '--extracted', tmp_path,
                           '--out', tmp_path / 'run')
    assert status == 2
    assert out[-1] == (f'cross_load: FAIL could not run: extracted netlist '
                       f'{tmp_path / "bo_ha_1.spice"} is missing, run make extract')


@pytest.mark.parametrize('option, name, message', [
    ('--cell', 'bo_fa_9', 'cell bo_fa_9 is not among the cells of'),
    ('--corner', 'fast_1p32V_m40C', 'corner fast_1p32V_m40C is not a [[corner]] of'),
])
def test_missing_cell_or_corner_fails(tmp_path, capsys, option, name, message):
    status, out = run_main(capsys, option, name, '--out', tmp_path)
    assert status == 2
    assert message in out[-1]


# ----------------------------------------------------------------------
# Liberty point of the second method
# ----------------------------------------------------------------------

DEMO = CASES / 'demo.lib'


@pytest.mark.parametrize('timed, value', [
    (arc('A', 'rise', (('B', 1),), 'CO', 'rise'), 0.112),
    (arc('A', 'fall', (('B', 1),), 'CO', 'fall'), 0.132),
    (arc('A', 'rise', (('B', 0),), 'S', 'rise'), 0.212),
    (arc('A', 'rise', (('B', 1),), 'S', 'fall'), 0.332),
])
def test_liberty_point_of_the_group_that_holds(timed, value):
    found = bench.liberty_delay(DEMO, TYP, 'demo_ha', timed, 96.6e-12, 23.4e-15)
    assert found == pytest.approx(value * 1e-9)


SUM_FALL = arc('A', 'rise', (('B', 1),), 'S', 'fall')


@pytest.mark.parametrize('old, new, timed, message', [
    ('when : "!B";', 'when : "1";', SUM_FALL, '2 timing groups'),
    ('when : "B";\n        cell_rise (demo_2x2) {\n          values ( \\\n            "0.101',
     'when : "!B";\n        cell_rise (demo_2x2) {\n          values ( \\\n            "0.101',
     arc(), '0 timing groups'),
    ('nom_voltage : 1.2;', 'nom_voltage : 1.08;', arc(), 'nom_voltage differ'),
    ('time_unit : "1ns";', 'time_unit : "1ps";', arc(), 'time_unit differ'),
    ('slew_upper_threshold_pct_rise : 80;', 'slew_upper_threshold_pct_rise : 90;', arc(),
     'slew_upper_threshold_pct_rise differ'),
])
def test_garbled_liberty_fails(tmp_path, old, new, timed, message):
    text = DEMO.read_text()
    assert text.count(old) == 1
    path = tmp_path / 'demo.lib'
    path.write_text(text.replace(old, new))
    with pytest.raises(bench.CrossLoadError, match=message):
        bench.liberty_delay(path, TYP, 'demo_ha', timed, 96.6e-12, 23.4e-15)


def test_point_off_the_table_fails():
    with pytest.raises(bench.LibertyError, match='is not a point of index_2'):
        bench.liberty_delay(DEMO, TYP, 'demo_ha', arc(), 96.6e-12, 64.8e-15)


@pytest.mark.parametrize('measured, good', [(101.9, True), (102.1, False),
                                            (98.1, True), (97.9, False)])
def test_second_method_bound_in_both_directions(measured, good):
    assert bench.within(measured, 100.0) is good


# ----------------------------------------------------------------------
# ngspice on the built netlists
# ----------------------------------------------------------------------

JOBS = min(int(os.environ.get('JOBS') or 1), bench.MAX_JOBS)


@pytest.fixture(scope='module')
def built(tmp_path_factory):
    """The bench on every cell at both corners, and what it printed."""
    missing = [name for name in MULTI_OUTPUT if not (EXTRACTED / f'{name}.spice').is_file()]
    if missing:
        pytest.fail(f'no extracted netlist of {", ".join(missing)}, run make extract')
    options = bench.arguments(['--out', str(tmp_path_factory.mktemp('cross_load')),
                               '--jobs', str(JOBS)])
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        report = bench.run(options)
    return report, printed.getvalue().splitlines()


@pytest.mark.built
def test_every_multi_output_cell_is_timed(built):
    report, out = built
    assert sorted(report.rows) == sorted((name, corner) for name in MULTI_OUTPUT
                                         for corner in CORNERS)
    assert report.not_applicable == {'bo_maj3_1': 'one output (X), so no other output to load'}
    assert 'bo_maj3_1: not applicable, one output (X), so no other output to load' in out


@pytest.mark.built
@pytest.mark.parametrize('name, corner', [(name, corner) for name in MULTI_OUTPUT
                                          for corner in CORNERS])
def test_cross_load_row(built, name, corner):
    report, _ = built
    rows = report.rows[(name, corner)]
    failing = [f'{row.arc.label()}: {row.light * 1e12:.1f} ps and {row.heavy * 1e12:.1f} ps, '
               f'{row.difference:.1%}' for row in rows if not row.passed]
    assert not failing, '; '.join(failing[:4])


def second_rows(built, corner):
    report, _ = built
    path = ROOT / 'build' / 'lib' / f'bo_stdcell_{corner}.lib'
    found = report.second[corner]
    assert sorted(found) == ['fall', 'rise']
    return path, found


@pytest.mark.built
@pytest.mark.parametrize('corner', list(CORNERS))
def test_second_method_meets_the_liberty(built, corner):
    _, found = second_rows(built, corner)
    for timed, measured, table in found.values():
        print(f'{timed.label()}: bench {measured * 1e12:.1f} ps, Liberty {table * 1e12:.1f} ps')
        assert bench.within(measured, table), timed.label()


@pytest.mark.built
@pytest.mark.parametrize('corner', list(CORNERS))
def test_second_method_with_the_other_edge_fails(built, corner):
    path, found = second_rows(built, corner)
    other = {'rise': 'fall', 'fall': 'rise'}
    for timed, measured, _ in found.values():
        swapped = dataclasses.replace(timed, output_edge=other[timed.output_edge])
        table = bench.liberty_delay(path, CORNERS[corner], bench.SECOND_CELL, swapped,
                                    bench.size.SLEW, bench.TABLE_LOAD)
        assert not bench.within(measured, table), timed.label()
