# ======================================================================
# test_standby.py  Tests of the standby bench and its candidates
# ======================================================================

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'standby'
STUBS = CASES / 'extracted'
NETLIST = ROOT / 'build' / 'extracted' / 'bo_fa_1.spice'


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load('standby', ROOT / 'benches' / 'standby' / 'standby.py')
candidates = bench.candidates
size = load('size', ROOT / 'benches' / 'sizing' / 'size.py')

KIT, CORNERS = bench.project.read_limits(bench.project.LIMITS)
TYP = CORNERS['typ_1p20V_25C']
SLOW = CORNERS['slow_1p08V_125C']
STATES = bench.STATES


def circuit(name='kit_fa_x', netlist=Path('absent.spice'), inputs=None, outputs=None):
    return bench.Circuit(name, name, Path(netlist), inputs or bench.INPUTS,
                         outputs or bench.OUTPUTS)


# ----------------------------------------------------------------------
# Logic of the candidates
# ----------------------------------------------------------------------

GATES = {
    'sg13g2_xor2_1':  lambda pins: pins['A'] ^ pins['B'],
    'sg13g2_xnor2_1': lambda pins: 1 - (pins['A'] ^ pins['B']),
    'sg13g2_nand2_1': lambda pins: 1 - (pins['A'] & pins['B']),
    'sg13g2_and2_1':  lambda pins: pins['A'] & pins['B'],
    'sg13g2_a21oi_1': lambda pins: 1 - ((pins['A1'] & pins['A2']) | pins['B1']),
    'sg13g2_a21o_1':  lambda pins: (pins['A1'] & pins['A2']) | pins['B1'],
}
OUTPUT_PINS = {'X', 'Y'}


def evaluate(instances, state):
    """Settled nets of a kit-cell netlist, gates in any order."""
    nets = dict(zip(bench.INPUTS, state))
    pending = list(instances)
    while pending:
        ready = [entry for entry in pending
                 if all(net in nets for pin, net in entry[2].items() if pin not in OUTPUT_PINS)]
        assert ready, f'a loop or an undriven net among {pending}'
        for label, cell, pins in ready:
            values = {pin: nets[net] for pin, net in pins.items() if pin not in OUTPUT_PINS}
            output, = [net for pin, net in pins.items() if pin in OUTPUT_PINS]
            nets[output] = GATES[cell](values)
            pending.remove((label, cell, pins))
    return nets


# The plan's six-cell form of candidate (a), which the four-cell form replaces
SIX_CELL = [
    ('Xt',  'sg13g2_xor2_1',  {'A': 'A', 'B': 'B', 'X': 't'}),
    ('Xs',  'sg13g2_xor2_1',  {'A': 't', 'B': 'CI', 'X': 'S'}),
    ('Xtn', 'sg13g2_xnor2_1', {'A': 'A', 'B': 'B', 'Y': 'tn'}),
    ('Xp',  'sg13g2_a21oi_1', {'A1': 'CI', 'A2': 'CI', 'B1': 'tn', 'Y': 'p'}),
    ('Xn',  'sg13g2_a21oi_1', {'A1': 'A', 'A2': 'A', 'B1': 'B', 'Y': 'n'}),
    ('Xco', 'sg13g2_a21oi_1', {'A1': 'p', 'A2': 'p', 'B1': 'n', 'Y': 'CO'}),
]


@pytest.mark.parametrize('name', ['a', 'b', 'six cells', 'mapped case'])
def test_candidate_logic_is_a_full_adder(name):
    instances = {'six cells': SIX_CELL,
                 'mapped case': candidates.read_mapped(CASES / 'fa_mapped.v')}.get(name)
    instances = instances or candidates.HAND_BUILT[name]
    for state in STATES:
        nets = evaluate(instances, state)
        assert {'CO': nets['CO'], 'S': nets['S']} == bench.full_adder(state), state


def test_candidate_a_has_four_cells_of_the_plan_types():
    cells = [cell for _, cell, _ in candidates.HAND_BUILT['a']]
    assert len(cells) == 4
    assert set(cells) <= {'sg13g2_xor2_1', 'sg13g2_xnor2_1', 'sg13g2_a21oi_1'}


def test_candidate_b_is_the_sizing_bench_adder():
    text = candidates.subckt('b', None, STUBS)
    lines = [line.split() for line in text.splitlines()[1:-1]]
    theirs = [line.split() for line in size.KIT_ADDER.splitlines()[1:-1]]
    assert lines == theirs


def test_inverted_sum_case_is_wrong_in_one_state():
    instances = [
        ('Xab_xor',  'sg13g2_xor2_1',  {'A': 'A', 'B': 'B', 'X': 'ab'}),
        ('Xs_xor',   'sg13g2_xor2_1',  {'A': 'ab', 'B': 'CI', 'X': 's0'}),
        ('Xs_or',    'sg13g2_a21o_1',  {'A1': 'A', 'A2': 'B', 'B1': 's0', 'X': 'S'}),
    ]
    wrong = [state for state in STATES
             if evaluate(instances, state)['S'] != bench.full_adder(state)['S']]
    assert wrong == [(1, 1, 0)]


# ----------------------------------------------------------------------
# Candidate netlists
# ----------------------------------------------------------------------

def test_subckt_takes_pin_order_from_the_extracted_cells():
    text = candidates.subckt('a', None, STUBS)
    assert text.splitlines()[0] == '.subckt kit_fa_a CO S A B CI VDD VSS'
    assert 'Xco_a21oi CO S t n VDD VSS sg13g2_a21oi_1' in text.splitlines()
    assert text.splitlines()[-1] == '.ends kit_fa_a'


@pytest.mark.parametrize('name, cell', [('a', 'sg13g2_a21oi_1'), ('b', 'sg13g2_nand2_1')])
def test_missing_extracted_kit_cell_fails(tmp_path, name, cell):
    for path in STUBS.glob('*.spice'):
        if path.stem != cell:
            shutil.copy(path, tmp_path)
    with pytest.raises(candidates.CandidateError,
                       match=f'extracted kit cell {tmp_path / cell}.spice is missing'):
        candidates.subckt(name, None, tmp_path)


def test_extracted_ports_other_than_the_instance_fail(tmp_path):
    for path in STUBS.glob('*.spice'):
        shutil.copy(path, tmp_path)
    stub = tmp_path / 'sg13g2_nand2_1.spice'
    stub.write_text(stub.read_text().replace('Y A B VDD VSS', 'Y A B C VDD VSS'))
    with pytest.raises(candidates.CandidateError, match='extracted ports Y A B C VDD VSS'):
        candidates.subckt('b', None, tmp_path)


def test_unknown_candidate_fails():
    with pytest.raises(candidates.CandidateError, match='no candidate d'):
        candidates.kit_cells('d', None)


def test_mapped_case_is_read():
    instances = candidates.read_mapped(CASES / 'fa_mapped.v')
    assert [cell for _, cell, _ in instances] == \
        ['sg13g2_and2_1', 'sg13g2_xor2_1', 'sg13g2_a21o_1', 'sg13g2_xor2_1']
    assert instances[2] == ('X_4_', 'sg13g2_a21o_1',
                            {'A1': 'B', 'A2': 'n_1_', 'B1': 'n_0_', 'X': 'CO'})


@pytest.mark.parametrize('old, new, message', [
    ('sg13g2_and2_1 _2_', 'bo_fa_1 _2_', 'not a kit cell'),
    ('.B(ci),\n    .X(_0_)', '.B(1\'h0),\n    .X(_0_)', 'has the connection'),
    ('endmodule', 'assign s = _1_;\nendmodule', 'unmapped statement'),
    ('  wire _0_;\n', '', 'undeclared net _0_'),
    ('.A(a),\n    .B(ci),\n    .X(_0_)', '.A(a),\n    .A(ci),\n    .X(_0_)', 'connects A twice'),
    ('  output s;\n', '  input s;\n', 's is declared input and wire'),
    ('module fa(a, b, ci, co, s);', 'module fa(a, b, ci, co);', 'module ports'),
    ('endmodule', '', 'not one module fa'),
])
def test_garbled_mapped_netlist_fails(tmp_path, old, new, message):
    text = (CASES / 'fa_mapped.v').read_text()
    assert old in text
    path = tmp_path / 'fa_mapped.v'
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(candidates.CandidateError, match=message):
        candidates.read_mapped(path)


def test_missing_mapped_netlist_fails(tmp_path):
    with pytest.raises(candidates.CandidateError, match='mapped netlist .* is missing'):
        candidates.read_mapped(tmp_path / 'fa_mapped.v')


def test_yosys_maps_the_same_cells_every_run(tmp_path):
    first = candidates.read_mapped(candidates.synthesize(tmp_path / 'one'))
    assert first == candidates.read_mapped(CASES / 'fa_mapped.v')
    assert candidates.kit_cells('c', tmp_path / 'one') == \
        ['sg13g2_a21o_1', 'sg13g2_and2_1', 'sg13g2_xor2_1']


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(candidates.CandidateError, match='yosys was not found'):
        candidates.synthesize(tmp_path)


# ----------------------------------------------------------------------
# Least count
# ----------------------------------------------------------------------

OWN = {state: 9.0 for state in STATES}
P = {state: 1.0 if state in ((0, 0, 0), (1, 1, 1)) else 10.0 for state in STATES}
Q = {state: 8.0 if state[0] == 0 else 20.0 for state in STATES}


@pytest.mark.parametrize('order', [('P', 'Q'), ('Q', 'P')])
def test_least_count_of_the_review_case(order, capsys):
    figures = {'P': P, 'Q': Q}
    least = bench.compare(TYP, OWN, {name: figures[name] for name in order})
    out = capsys.readouterr().out.splitlines()
    assert least == 4
    assert bench.least_count(OWN, {name: figures[name] for name in order})[0] == {'P': 6, 'Q': 4}
    missed = [line for line in out if line.startswith('missed')]
    assert len(missed) == 6
    assert 'missed at typ_1p20V_25C: candidate P, state A B CI 1 1 1, bo_fa_1 9.00 pW ' \
           'against 1.00 pW' in missed
    assert 'missed at typ_1p20V_25C: candidate Q, state A B CI 0 1 0, bo_fa_1 9.00 pW ' \
           'against 8.00 pW' in missed


@pytest.mark.parametrize('value, count', [(9.0, 7), (9.001, 8), (8.999, 7)])
def test_equal_value_is_a_miss(value, count, capsys):
    other = {state: (value if state == (0, 1, 1) else 10.0) for state in STATES}
    assert bench.compare(SLOW, OWN, {'kit_fa_x': other}) == count
    out = capsys.readouterr().out
    assert ('candidate kit_fa_x, state A B CI 0 1 1' in out) is (count == 7)


@pytest.mark.parametrize('missing', ['own', 'first', 'second'])
def test_missing_state_fails(missing):
    own, first, second = dict(OWN), dict(P), dict(Q)
    del {'own': own, 'first': first, 'second': second}[missing][(1, 0, 1)]
    with pytest.raises(bench.StandbyError, match='no leakage in state 1 0 1'):
        bench.least_count(own, {'P': first, 'Q': second})


def test_no_candidate_fails():
    with pytest.raises(bench.StandbyError, match='no candidate'):
        bench.least_count(OWN, {})


# ----------------------------------------------------------------------
# Function check
# ----------------------------------------------------------------------

def levels_of(function, vdd, change=None):
    levels = {state: {pin: bit * vdd for pin, bit in function(state).items()} for state in STATES}
    if change:
        state, pin, volts = change
        levels[state][pin] = volts
    return levels


def test_full_adder_levels_pass():
    assert bench.function_misses(circuit(), TYP, levels_of(bench.full_adder, 1.2),
                                 bench.full_adder) == []


def test_sum_inverted_in_one_state_fails():
    levels = levels_of(bench.full_adder, 1.2, ((1, 1, 0), 'S', 1.2))
    assert bench.function_misses(circuit(), TYP, levels, bench.full_adder) == \
        ['kit_fa_x at typ_1p20V_25C: S is 1.200 V in state A B CI 1 1 0, expected 0']


@pytest.mark.parametrize('state, pin, volts, fails', [
    ((0, 0, 0), 'CO', 0.11 * 1.08, True), ((0, 0, 0), 'CO', 0.09 * 1.08, False),
    ((1, 1, 0), 'CO', 0.89 * 1.08, True), ((1, 1, 0), 'CO', 0.91 * 1.08, False)])
def test_level_just_past_the_tenth_fails(state, pin, volts, fails):
    levels = levels_of(bench.full_adder, 1.08, (state, pin, volts))
    assert bool(bench.function_misses(circuit(), SLOW, levels, bench.full_adder)) is fails


def test_missing_levels_fail():
    levels = levels_of(bench.full_adder, 1.2)
    del levels[(0, 0, 1)]
    assert bench.function_misses(circuit(), TYP, levels, bench.full_adder) == \
        ['kit_fa_x at typ_1p20V_25C: no output levels in state 0 0 1']


# ----------------------------------------------------------------------
# Decks and ngspice output
# ----------------------------------------------------------------------

def write_candidate(folder, name='a', netlists=STUBS):
    path = folder / f'kit_fa_{name}.spice'
    path.write_text(candidates.subckt(name, None, netlists))
    return circuit(f'kit_fa_{name}', path)


def test_deck_prints_levels_after_each_leakage(tmp_path):
    text = bench.deck_text(write_candidate(tmp_path), TYP, Path('/models'))
    lines = text.splitlines()
    assert 'Xcell open_co open_s in_a in_b in_ci vdd 0 kit_fa_a' in lines
    assert '.lib /models/cornerMOSlv.lib mos_tt' in lines
    at = lines.index('echo leak 101 $&leak')
    assert lines[at + 1:at + 4] == ['let level_co = v(open_co)', 'let level_s = v(open_s)',
                                    'echo level 101 $&level_co $&level_s']
    assert sum(line.startswith('echo level') for line in lines) == 8


def test_deck_takes_models_from_the_signoff_header(tmp_path):
    header = tmp_path / 'header.spice'
    header.write_text('* slow\n')
    text = bench.deck_text(write_candidate(tmp_path), SLOW, Path('/models'), header)
    assert f'.include {header.resolve()}' in text.splitlines()
    assert '/models/' not in text
    assert 'Vvdd vdd 0 1.08' in text.splitlines()


OUTPUT = '\n'.join(f'level {"".join(map(str, state))} 1.2e-06 {0.6 * sum(state):.3f}'
                   for state in STATES) + '\n'


def test_levels_are_read():
    levels = bench.parse_levels(OUTPUT, circuit(), 'deck')
    assert levels[(1, 1, 1)] == {'CO': 1.2e-06, 'S': 1.8}


@pytest.mark.parametrize('old, new, message', [
    ('level 011 1.2e-06 1.200\n', '', 'no output levels for 0 1 1'),
    ('level 011 1.2e-06 1.200', 'level 011 1.2e-06', 'unparsed line'),
    ('level 011 1.2e-06 1.200', 'level 011 1.2e-06 1.2OO', 'unparsed line'),
    ('level 011 1.2e-06 1.200', 'level 01 1.2e-06 1.200', 'unparsed line'),
    ('level 011 1.2e-06 1.200', 'level 011 1.2e-06 1.200\nlevel 011 0 0', 'printed twice'),
])
def test_garbled_levels_fail(old, new, message):
    assert old in OUTPUT
    with pytest.raises(bench.StandbyError, match=message):
        bench.parse_levels(OUTPUT.replace(old, new), circuit(), 'deck')


def test_missing_candidate_netlist_fails(tmp_path):
    present = write_candidate(tmp_path)
    absent = circuit('kit_fa_b', tmp_path / 'kit_fa_b.spice')
    message = f'netlist {absent.netlist} of kit_fa_b is missing'
    with pytest.raises(bench.StandbyError, match=message):
        bench.solve_all([present, absent], TYP, tmp_path / 'op', KIT)
    assert not (tmp_path / 'op').exists()


def fake_ngspice(folder, output):
    folder.mkdir()
    script = folder / 'ngspice'
    script.write_text(f'#!/bin/sh\nprintf "{output}"\nexit 0\n')
    script.chmod(0o755)
    return f'{folder}{os.pathsep}{os.environ["PATH"]}'


@pytest.mark.parametrize('output, message', [
    ('', 'no simulated leakage for'),
    ('leak 000 1e-10\\n', 'no simulated leakage for'),
])
def test_run_without_operating_point_fails(tmp_path, monkeypatch, output, message):
    monkeypatch.setenv('PATH', fake_ngspice(tmp_path / 'bin', output))
    with pytest.raises(bench.leakage.CheckError, match=message):
        bench.solve(write_candidate(tmp_path), TYP, tmp_path / 'run', KIT)


def test_run_with_leakage_but_no_levels_fails(tmp_path, monkeypatch):
    leaks = ''.join(f'leak {"".join(map(str, state))} 1e-10\\n' for state in STATES)
    monkeypatch.setenv('PATH', fake_ngspice(tmp_path / 'bin', leaks))
    with pytest.raises(bench.StandbyError, match='no output levels for 0 0 0'):
        bench.solve(write_candidate(tmp_path), TYP, tmp_path / 'run', KIT)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(bench.leakage.CheckError, match='ngspice was not found'):
        bench.solve(write_candidate(tmp_path), TYP, tmp_path / 'run', KIT)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run_main(capsys, *argv):
    status = bench.main([str(word) for word in argv])
    return status, capsys.readouterr().out.splitlines()


def test_missing_netlist_fails_without_a_figure(tmp_path, capsys):
    status, out = run_main(capsys, '--corner', TYP.name, '--netlist', tmp_path / 'bo_fa_1.spice',
                           '--out', tmp_path / 'run')
    assert status == 2
    assert out[-1] == ('standby: FAIL could not run: extracted netlist '
                       f'{tmp_path / "bo_fa_1.spice"} is missing')
    assert not any(' = ' in line for line in out)


def test_unknown_corner_fails(tmp_path, capsys):
    status, out = run_main(capsys, '--corner', 'nokit_1p20V_25C', '--netlist', NETLIST,
                           '--out', tmp_path)
    assert status == 2
    assert 'corner nokit_1p20V_25C is not a [[corner]]' in out[-1]


@pytest.mark.parametrize('key, value', [('SIGNOFF_VDD', '1.2'), ('SIGNOFF_TEMP', '25'),
                                        ('SIGNOFF_VDD', 'high')])
def test_signoff_corner_other_than_the_limits_fails(tmp_path, capsys, monkeypatch, key, value):
    monkeypatch.setenv(key, value)
    status, out = run_main(capsys, '--corner', SLOW.name, '--netlist', NETLIST, '--out', tmp_path)
    assert status == 2
    assert key in out[-1]


def test_missing_signoff_header_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv('SIGNOFF_HEADER', str(tmp_path / 'header.spice'))
    status, out = run_main(capsys, '--corner', TYP.name, '--netlist', NETLIST, '--out', tmp_path)
    assert status == 2
    assert 'header.spice is missing' in out[-1]


# ----------------------------------------------------------------------
# Second method
# ----------------------------------------------------------------------

KIT_NAND2 = {(0, 0): 49.0589, (0, 1): 67.7793, (1, 0): 43.355, (1, 1): 164.789}


def test_kit_liberty_states_of_nand2():
    path = bench.kit_liberty(TYP)
    assert bench.liberty_leakage(path, 'sg13g2_nand2_1', ['A', 'B'], bench.nand2) == KIT_NAND2


@pytest.mark.parametrize('error, good', [(0.149, True), (0.151, False), (-0.149, True),
                                         (-0.151, False)])
def test_second_method_bound_in_both_directions(error, good):
    simulated = {state: value * (1 + error) for state, value in KIT_NAND2.items()}
    rows = bench.second_rows(simulated, KIT_NAND2)
    assert all(row[4] is good for row in rows)


def swapped(values):
    return {(b, a): value for (a, b), value in values.items()}


def test_swapped_liberty_states_fail():
    rows = bench.second_rows(swapped(KIT_NAND2), KIT_NAND2)
    assert [round(row[3], 2) for row in rows] == [0.0, -0.36, 0.56, 0.0]
    assert not all(row[4] for row in rows)


# ----------------------------------------------------------------------
# ngspice on the built netlists
# ----------------------------------------------------------------------

@pytest.fixture(scope='module')
def built(tmp_path_factory):
    """Candidates, the extracted kit cells and the nand2 at typ."""
    assert NETLIST.is_file(), f'{NETLIST} is missing, run make extract'
    folder = tmp_path_factory.mktemp('standby')
    others, second = bench.build_candidates(folder)
    leak, levels = bench.solve(second, TYP, folder / 'nand2', KIT)
    return folder, others, second, leak, levels


@pytest.mark.built
def test_bench_at_typ(tmp_path, capsys):
    status, out = run_main(capsys, '--corner', TYP.name, '--netlist', NETLIST, '--out', tmp_path)
    assert status == 0, out[-3:]
    rows = [line.split() for line in out if len(line.split()) == 10 and line[:1] in '01']
    assert len(rows) == 8
    counts = [sum(row[index] == 'below' for row in rows) for index in (5, 7, 9)]
    assert out[-1] == f'fa_states_below_kit = {min(counts)}'
    assert out[0] == ('candidate c, mapped by Yosys and ABC: sg13g2_and2_1 sg13g2_xor2_1 '
                      'sg13g2_a21o_1 sg13g2_xor2_1')


@pytest.mark.built
def test_inverted_sum_fails_the_function_check(built, tmp_path):
    folder = built[0]
    netlists = folder / 'extracted'
    includes = [f'.include {netlists / f"{cell}.spice"}'
                for cell in ('sg13g2_xor2_1', 'sg13g2_a21o_1', 'sg13g2_nand2_1')]
    path = tmp_path / 'kit_fa_flip.spice'
    path.write_text('\n'.join(includes) + '\n' + (CASES / 'sum_flipped.spice').read_text())
    flipped = circuit('kit_fa_flip', path)
    _, levels = bench.solve(flipped, TYP, tmp_path / 'run', KIT)
    misses = bench.function_misses(flipped, TYP, levels, bench.full_adder)
    assert len(misses) == 1
    assert misses[0].startswith('kit_fa_flip at typ_1p20V_25C: S is 1.')
    assert misses[0].endswith('in state A B CI 1 1 0, expected 0')


@pytest.mark.built
def test_nand2_function_at_typ(built):
    _, _, second, _, levels = built
    assert bench.function_misses(second, TYP, levels, bench.nand2) == []


@pytest.mark.built
def test_nand2_with_an_input_high_meets_the_kit_liberty(built):
    leak = built[3]
    rows = bench.second_rows(leak, KIT_NAND2)
    assert [row[4] for row in rows if row[0] in ((0, 1), (1, 1))] == [True, True]


# The extracted nand2 reads 16.2 % and 18.6 % below the kit's Liberty in
# states A B 0 0 and 1 0, as in the kit pair bench
# (plan:miss:kit_pairs_nand2_leakage).
@pytest.mark.built
@pytest.mark.xfail(strict=True, reason='states 0 0 and 1 0 of the extracted nand2 miss 15 %')
def test_nand2_meets_the_kit_liberty(built):
    rows = bench.second_rows(built[3], KIT_NAND2)
    for state, simulated, expected, error, good in rows:
        print(f'{state}: {simulated:.2f} pW against {expected:.2f} pW, {error:+.1%}')
    assert all(row[4] for row in rows)


@pytest.mark.built
def test_nand2_with_a_and_b_exchanged_fails(built):
    rows = bench.second_rows(swapped(built[3]), KIT_NAND2)
    worst = max(abs(row[3]) for row in rows)
    assert worst > 0.36
    assert not all(row[4] for row in rows)
