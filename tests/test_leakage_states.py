# ======================================================================
# test_leakage_states.py  Tests of the leakage state check
# ======================================================================

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'leakage'
SCRIPT = ROOT / 'checks' / 'leakage_states.py'
LIMITS = ROOT / 'signoff' / 'bo_stdcell.limits.toml'
NETLIST = ROOT / 'build' / 'extracted' / 'bo_maj3_1.spice'

SPEC = importlib.util.spec_from_file_location('leakage_states', SCRIPT)
leakage = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(leakage)

KIT, CORNERS = leakage.read_limits(LIMITS)
TYP = CORNERS['typ_1p20V_25C']


def run_check(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# ----------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------

@pytest.mark.parametrize('liberty, fails', [
    (204.2, True), (203.8, False), (195.8, True), (196.2, False)])
def test_two_percent_in_both_directions(liberty, fails):
    assert leakage.out_of_tolerance(liberty, 200.0) is fails


@pytest.mark.parametrize('liberty, fails', [
    (30.9, False), (31.1, True), (29.1, False), (28.9, True)])
def test_one_picowatt_floor_below_fifty(liberty, fails):
    assert leakage.out_of_tolerance(liberty, 30.0) is fails


@pytest.mark.parametrize('total, fails', [(100.09, False), (100.11, True), (99.89, True)])
def test_cell_leakage_is_the_mean(total, fails):
    cell = leakage.read_liberty(CASES / 'maj3_typ.lib').cells[0]
    cell.cell_leakage = total
    assert bool(leakage.mean_finding(cell, TYP)) is fails


# ----------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------

def test_complete_case_is_read():
    library = leakage.read_liberty(CASES / 'maj3_typ.lib')
    cell, = library.cells
    assert (library.name, library.nom_voltage, library.nom_temperature) == \
        ('bo_stdcell_typ_1p20V_25C', 1.2, 25.0)
    assert cell.inputs == ['A', 'B', 'C']
    assert cell.leakage[(1, 1, 1)][0] == 60.0
    assert leakage.coverage_findings(cell, TYP) == []
    assert leakage.mean_finding(cell, TYP) == []


def test_missing_state_is_named():
    cell, = leakage.read_liberty(CASES / 'missing_state.lib').cells
    assert leakage.coverage_findings(cell, TYP) == \
        ['bo_maj3_1 at typ_1p20V_25C: no leakage_power for A=1 B=0 C=1']


@pytest.mark.parametrize('case, message', [
    ('garbled_value.lib', r"cell bo_maj3_1, line 28: 'abc' is not a number"),
    ('unknown_pin.lib',   r'cell bo_maj3_1, line 45: .*names D, which is no input'),
    ('duplicate_state.lib', r'cell bo_maj3_1, line 47: state A=0 B=1 C=0 is covered again'),
    ('no_when.lib',       r'cell bo_maj3_1, line 43: no when'),
    ('wrong_unit.lib',    r'line 8: leakage_power_unit "1pA"'),
])
def test_garbled_liberty_fails(case, message):
    with pytest.raises(leakage.LibertyError, match=message) as error:
        leakage.read_liberty(CASES / case)
    assert case in str(error.value)


def test_unknown_corner_fails():
    library = leakage.read_liberty(CASES / 'unknown_corner.lib')
    with pytest.raises(leakage.CheckError, match='corner nokit_1p20V_25C is not a'):
        leakage.corner_of(library, CORNERS)


def test_voltage_other_than_corner_fails():
    library = leakage.read_liberty(CASES / 'wrong_voltage.lib')
    corner = leakage.corner_of(library, CORNERS)
    assert leakage.condition_findings(library, corner) == \
        [f'{library.path}: nom_voltage 1.08 is not the vdd 1.2 of typ_1p20V_25C']


# ----------------------------------------------------------------------
# Deck and ngspice output
# ----------------------------------------------------------------------

def test_slow_deck_loads_its_corner():
    text = leakage.deck_text('bo_maj3_1', ['A', 'B', 'C'], ['X', 'A', 'B', 'C', 'VDD', 'VSS'],
                             CORNERS['slow_1p08V_125C'], NETLIST, Path('/models'))
    for line in ['.lib /models/cornerMOSlv.lib mos_ss', '.lib /models/cornerRES.lib res_wcs',
                 '.lib /models/cornerCAP.lib cap_wcs', '.lib /models/cornerDIO.lib dio_ss',
                 '.temp 125', 'Vvdd vdd 0 1.08', 'Xcell open_x in_a in_b in_c vdd 0 bo_maj3_1',
                 'alter vin_b dc = 1.08', 'echo leak 111 $&leak']:
        assert line in text.splitlines()


def test_missing_or_unparsed_value_fails():
    good = 'leak 0 1.5E-10\nleak 1 2.5E-10\n'
    assert leakage.parse_output(good, ['A'], 'deck') == pytest.approx({(0,): 150.0, (1,): 250.0})
    with pytest.raises(leakage.CheckError, match='no simulated leakage for A=1'):
        leakage.parse_output('leak 0 1.5E-10\n', ['A'], 'deck')
    with pytest.raises(leakage.CheckError, match='unparsed line'):
        leakage.parse_output('leak 0\nleak 1 2.5E-10\n', ['A'], 'deck')


@pytest.mark.built
def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / 'bo_maj3_1.spice'
    netlist.write_text('* no subcircuit\n')
    with pytest.raises(leakage.CheckError, match='holds no .subckt bo_maj3_1'):
        leakage.subckt_ports(netlist, 'bo_maj3_1')

    assert NETLIST.is_file(), f'{NETLIST} is missing, run make extract'
    netlist.write_text(NETLIST.read_text().replace('sg13_lv_nmos', 'sg13_lv_nokit', 1))
    with pytest.raises(leakage.CheckError, match='ngspice exited with 1'):
        leakage.simulate('bo_maj3_1', ['A', 'B', 'C'], TYP, netlist, tmp_path / 'run', KIT)


# ----------------------------------------------------------------------
# Missing inputs and tools
# ----------------------------------------------------------------------

def test_missing_liberty_file_fails(tmp_path):
    done = run_check(tmp_path / 'absent.lib', '--run', tmp_path / 'run')
    assert done.returncode == 2
    assert f'Liberty file {tmp_path / "absent.lib"} is missing' in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = run_check(CASES / 'maj3_typ.lib', '--netlists', tmp_path, '--run', tmp_path / 'run')
    assert done.returncode == 2
    assert f'extracted netlist {tmp_path / "bo_maj3_1.spice"} is missing' in done.stdout


def test_missing_ngspice_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    done = run_check(CASES / 'maj3_typ.lib', '--run', tmp_path / 'run', env=env)
    assert done.returncode == 2
    assert 'ngspice was not found on PATH' in done.stdout


def test_missing_limits_fails(tmp_path):
    done = run_check(CASES / 'maj3_typ.lib', '--limits', tmp_path / 'absent.toml',
                     '--run', tmp_path / 'run')
    assert done.returncode == 2
    assert 'absent.toml is missing' in done.stdout


# ----------------------------------------------------------------------
# ngspice end to end
# ----------------------------------------------------------------------

def write_case(path, values):
    """maj3_typ.lib with its state values and their mean replaced."""
    def state_value(match):
        state, = leakage.when_states(match.group(2), ['A', 'B', 'C'], 'case')
        return f'value : {values[state]:.4f};\n{match.group(1)}when : "{match.group(2)}";'

    text = (CASES / 'maj3_typ.lib').read_text()
    text = re.sub(r'value : [^;]+;\n( *)when : "([^"]+)";', state_value, text)
    mean = sum(values.values()) / len(values)
    path.write_text(text.replace('cell_leakage_power : 100;', f'cell_leakage_power : {mean:.4f};'))
    return path


@pytest.mark.built
def test_maj3_against_ngspice(tmp_path, capsys):
    assert NETLIST.is_file(), f'{NETLIST} is missing, run make extract'
    simulated = leakage.simulate('bo_maj3_1', ['A', 'B', 'C'], TYP, NETLIST,
                                 tmp_path / 'probe', KIT)
    options = ['--netlists', NETLIST.parent, '--run', tmp_path / 'run']

    # Values as simulated
    case = write_case(tmp_path / 'maj3_sim.lib', simulated)
    assert leakage.main([str(case), *map(str, options)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == 'leakage_states: PASS 8 states'

    # One state 2.1 % high
    simulated[(1, 0, 1)] *= 1.021
    case = write_case(tmp_path / 'maj3_high.lib', simulated)
    assert leakage.main([str(case), *map(str, options)]) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith('leakage_states: FAIL bo_maj3_1 at typ_1p20V_25C A=1 B=0 C=1 off by +2.1')
