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
CONFIG = ROOT / 'signoff' / 'bo_stdcell.toml'
NETLIST = ROOT / 'build' / 'extracted' / 'bo_maj3_1.spice'

SPEC = importlib.util.spec_from_file_location('leakage_states', SCRIPT)
leakage = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(leakage)

KIT, CORNERS = leakage.project.read_limits(LIMITS)
LISTED = leakage.project.cell_names(CONFIG)
TWO_CELLS = CASES / 'two_cells.toml'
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
    ('garbled_value.lib', r"line 28: 'abc' is not a number \(cell bo_maj3_1, leakage_power"),
    ('unknown_pin.lib',   r'line 45: cell bo_maj3_1, leakage_power: .*names D, which is no input'),
    ('duplicate_state.lib', r'line 47: cell bo_maj3_1, leakage_power: state A=0 B=1 C=0 '
                            r'is covered again, first at line 23'),
    ('no_when.lib',       r'line 43: cell bo_maj3_1, leakage_power: has no when'),
    ('wrong_unit.lib',    r'line 8: leakage_power_unit "1pA"'),
])
def test_garbled_liberty_fails(case, message):
    with pytest.raises(leakage.LibertyError, match=message) as error:
        leakage.read_liberty(CASES / case)
    assert case in str(error.value)


# ----------------------------------------------------------------------
# Cells of the sign-off configuration
# ----------------------------------------------------------------------

# The case libraries hold bo_fa_1 and bo_maj3_1, so they are checked
# against a configuration that lists those two, whatever the library holds.


def test_listed_cells_pass():
    library = leakage.read_liberty(CASES / 'two_cells_typ.lib')
    assert [cell.name for cell in library.cells] == ['bo_fa_1', 'bo_maj3_1']
    listed = leakage.project.cell_names(TWO_CELLS)
    assert leakage.cell_findings(library, listed, TWO_CELLS) == []


def test_listed_cell_missing_fails():
    library = leakage.read_liberty(CASES / 'maj3_typ.lib')
    listed = leakage.project.cell_names(TWO_CELLS)
    assert leakage.cell_findings(library, listed, TWO_CELLS) == \
        [f'{library.path}: cell bo_fa_1 of {TWO_CELLS} is missing']


@pytest.mark.parametrize('order', [(0, 1), (1, 0)])
def test_missing_cell_is_named_in_either_file(order):
    files = [CASES / 'two_cells_typ.lib', CASES / 'maj3_typ.lib']
    listed = leakage.project.cell_names(TWO_CELLS)
    findings = []
    for position in order:
        findings += leakage.cell_findings(leakage.read_liberty(files[position]), listed, TWO_CELLS)
    assert findings == [f'{files[1]}: cell bo_fa_1 of {TWO_CELLS} is missing']


def test_unlisted_cell_fails():
    config = CASES / 'maj3_cells.toml'
    library = leakage.read_liberty(CASES / 'two_cells_typ.lib')
    assert leakage.cell_findings(library, leakage.project.cell_names(config), config) == \
        [f'{library.path}: cell bo_fa_1 is not among the cells of {config}']


def test_missing_config_fails(tmp_path):
    done = run_check(CASES / 'maj3_typ.lib', '--config', tmp_path / 'absent.toml',
                     '--run', tmp_path / 'run')
    assert done.returncode == 2
    assert 'absent.toml is missing' in done.stdout


def test_config_without_cells_fails(tmp_path):
    config = tmp_path / 'no_cells.toml'
    config.write_text('[library]\nlayout = "build/gds/{cell}.gds"\n')
    done = run_check(CASES / 'maj3_typ.lib', '--config', config, '--run', tmp_path / 'run')
    assert done.returncode == 2
    assert '[library] cells is missing' in done.stdout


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
    options = ['--netlists', NETLIST.parent, '--run', tmp_path / 'run',
               '--limits', CASES / 'typ_limits.toml', '--config', CASES / 'maj3_cells.toml']

    # Values as simulated
    case = write_case(tmp_path / 'maj3_sim.lib', simulated)
    assert leakage.main([str(case), *map(str, options)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == 'leakage_states: PASS 8 states'

    # The same library against both listed cells
    assert leakage.main([str(case), *map(str, options[:-2]), '--config', str(TWO_CELLS)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == \
        f'leakage_states: FAIL {case}: cell bo_fa_1 of {TWO_CELLS} is missing'

    # The same library against the limits file's two corners
    assert leakage.main([str(case), *map(str, options[:4]), '--config', str(CASES / 'maj3_cells.toml')]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == \
        f'leakage_states: FAIL could not run: no Liberty file given for corner slow_1p08V_125C of {LIMITS}'

    # One state 2.1 % high
    simulated[(1, 0, 1)] *= 1.021
    case = write_case(tmp_path / 'maj3_high.lib', simulated)
    assert leakage.main([str(case), *map(str, options)]) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith('leakage_states: FAIL bo_maj3_1 at typ_1p20V_25C A=1 B=0 C=1 off by +2.1')


# ----------------------------------------------------------------------
# Listed cells end to end
# ----------------------------------------------------------------------

INPUTS = {'bo_fa_1': ['A', 'B', 'CI'], 'bo_maj3_1': ['A', 'B', 'C'], 'bo_fa_ama1_1': ['A', 'B', 'CI'],
          'bo_ha_1': ['A', 'B'], 'bo_nokit_1': ['A']}


def library_text(corner, cells):
    """Liberty of one corner holding the given leakage of each state."""
    lines = [f'library (bo_stdcell_{corner.name}) {{',
             '  leakage_power_unit : "1pW";',
             f'  nom_temperature : {corner.temp:g};',
             f'  nom_voltage : {corner.vdd:g};']
    for name, values in cells.items():
        inputs = INPUTS[name]
        lines += [f'  cell ({name}) {{',
                  f'    cell_leakage_power : {sum(values.values()) / len(values):.6f};']
        for state, value in values.items():
            when = '&'.join(pin if bit else f'!{pin}' for pin, bit in zip(inputs, state))
            lines += ['    leakage_power () {', f'      value : {value:.6f};',
                      f'      when : "{when}";', '    }']
        lines += [f'    pin ({pin}) {{ direction : input; }}' for pin in inputs]
        lines += ['  }']
    return '\n'.join(lines + ['}']) + '\n'


@pytest.fixture(scope='module')
def simulated_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp('leakage')
    result = {}
    for corner in CORNERS.values():
        for name in LISTED:
            netlist = NETLIST.parent / f'{name}.spice'
            assert netlist.is_file(), f'{netlist} is missing, run make extract'
            result[corner.name, name] = leakage.simulate(name, INPUTS[name], corner, netlist,
                                                         folder / corner.name / name, KIT)
    return result


def write_corners(folder, simulated, missing=None, extra=None):
    paths = []
    for corner in CORNERS.values():
        cells = {name: simulated[corner.name, name] for name in LISTED
                 if (corner.name, name) != missing}
        if extra == corner.name:
            cells['bo_nokit_1'] = {(0,): 10.0, (1,): 20.0}
        path = folder / f'bo_stdcell_{corner.name}.lib'
        path.write_text(library_text(corner, cells))
        paths.append(path)
    return paths


def run_main(paths, folder, capsys):
    status = leakage.main([*map(str, paths), '--netlists', str(NETLIST.parent),
                           '--run', str(folder / 'run')])
    return status, capsys.readouterr().out.splitlines()


@pytest.mark.built
def test_every_listed_cell_at_every_corner_passes(tmp_path, simulated_cells, capsys):
    paths = write_corners(tmp_path, simulated_cells)
    status, out = run_main(paths, tmp_path, capsys)
    states = sum(2 ** len(INPUTS[name]) for name in LISTED) * len(CORNERS)
    assert (status, out[-1]) == (0, f'leakage_states: PASS {states} states')


@pytest.mark.built
@pytest.mark.parametrize('missing', [0, 1])
@pytest.mark.parametrize('reverse', [False, True], ids=['typ first', 'slow first'])
def test_cell_missing_from_one_file_fails(tmp_path, simulated_cells, capsys, missing, reverse):
    corner = list(CORNERS)[missing]
    paths = write_corners(tmp_path, simulated_cells, missing=(corner, 'bo_fa_1'))
    status, out = run_main(paths[::-1] if reverse else paths, tmp_path, capsys)
    assert status == 1
    assert out[-1] == (f'leakage_states: FAIL {paths[missing]}: '
                       f'cell bo_fa_1 of {CONFIG} is missing')


@pytest.mark.built
def test_unlisted_cell_fails_end_to_end(tmp_path, simulated_cells, capsys):
    paths = write_corners(tmp_path, simulated_cells, extra=list(CORNERS)[-1])
    status, out = run_main(paths, tmp_path, capsys)
    assert status == 1
    assert out[-1] == (f'leakage_states: FAIL {paths[-1]}: '
                       f'cell bo_nokit_1 is not among the cells of {CONFIG}')


# ----------------------------------------------------------------------
# Power from every source against the supply's alone
# ----------------------------------------------------------------------

def test_deck_counts_every_input_held_high():
    text = leakage.deck_text('bo_maj3_1', ['A', 'B', 'C'], ['X', 'A', 'B', 'C', 'VDD', 'VSS'],
                             TYP, NETLIST, Path('/models'))
    leaks = [line for line in text.splitlines() if line.startswith('let leak')]
    assert leaks[0] == 'let leak = -i(vvdd)*1.2 + -i(vin_a)*0 + -i(vin_b)*0 + -i(vin_c)*0'
    assert leaks[5] == 'let leak = -i(vvdd)*1.2 + -i(vin_a)*1.2 + -i(vin_b)*0 + -i(vin_c)*1.2'


@pytest.mark.built
def test_supply_only_liberty_fails(tmp_path, capsys):
    """bo_fa_1 with the supply-only values it held before every source was counted."""
    netlists = NETLIST.parent
    assert (netlists / 'bo_fa_1.spice').is_file(), 'run make extract'
    status = leakage.main([str(CASES / 'fa_vdd_only_typ.lib'), '--netlists', str(netlists),
                           '--run', str(tmp_path / 'run'), '--limits', str(CASES / 'typ_limits.toml'),
                           '--config', str(CASES / 'fa_cells.toml')])
    last = capsys.readouterr().out.splitlines()[-1]
    assert status == 1
    assert re.search(r'bo_fa_1 at typ_1p20V_25C A=1 B=1 CI=1 off by -4\d\.\d\d %', last), last
    # With every input low both figures are the supply's
    assert 'A=0 B=0 CI=0' not in last


KIT_CELL = 'sg13g2_a21oi_1'
KIT_INPUTS = ['A1', 'A2', 'B1']

# The kit's Liberty against this check's deck on the extracted kit cell
KIT_TOLERANCE = 0.15


@pytest.fixture(scope='module')
def kit_a21oi(tmp_path_factory):
    """The extracted sg13g2_a21oi_1 and the kit Liberty's leakage of each state."""
    sys.path.insert(0, str(ROOT / 'checks'))
    import liberty as reader

    folder = tmp_path_factory.mktemp('a21oi')
    done = subprocess.run(['signoff', 'extract', str(CONFIG), KIT_CELL, '--to', str(folder / 'netlists'),
                           '--out', str(folder / 'extract')], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-400:] + done.stderr[-400:]
    netlist = folder / 'netlists' / f'{KIT_CELL}.spice'
    assert netlist.is_file(), f'signoff extract wrote no {netlist}'

    path = Path(os.environ['PDK_ROOT']) / KIT / 'libs.ref' / 'sg13g2_stdcell' / 'lib' / f'sg13g2_stdcell_{TYP.name}.lib'
    cell = reader.only(reader.read_liberty(path), 'cell', KIT_CELL)
    kit = {}
    for state in leakage.all_states(KIT_INPUTS):
        levels = dict(zip(KIT_INPUTS, state))
        # The kit's conditions name the output too
        levels['Y'] = int(not ((levels['A1'] and levels['A2']) or levels['B1']))
        found = [reader.number(group, 'value') for group in reader.children(cell, 'leakage_power')
                 if 'when' in group.attributes
                 and reader.evaluate(reader.text(group, 'when'), levels, group.where())]
        assert len(found) == 1, f'{len(found)} leakage groups of {KIT_CELL} hold for {state}'
        kit[state] = found[0]
    return folder, netlist, kit


def misses(simulated, kit):
    return {state: simulated[state] / kit[state] - 1 for state in kit
            if abs(simulated[state] / kit[state] - 1) > KIT_TOLERANCE}


@pytest.fixture(scope='module')
def every_source(kit_a21oi):
    folder, netlist, kit = kit_a21oi
    return leakage.simulate(KIT_CELL, KIT_INPUTS, TYP, netlist, folder / 'every', KIT)


@pytest.mark.built
def test_every_source_meets_the_kit_liberty_with_every_input_high(kit_a21oi, every_source):
    _, _, kit = kit_a21oi
    assert (1, 1, 1) not in misses(every_source, kit)


# The extracted cell reads 15.1 % and 16.3 % below the kit's Liberty in
# states 0 0 0 and 1 0 0, where no input draws current
# (plan:miss:leakage_kit_a21oi_extracted).
@pytest.mark.built
@pytest.mark.xfail(strict=True, reason='states 0 0 0 and 1 0 0 of the extracted a21oi miss 15 %')
def test_every_source_meets_the_kit_liberty(kit_a21oi, every_source):
    _, _, kit = kit_a21oi
    for state in kit:
        print(f'{state}: {every_source[state]:.1f} pW against {kit[state]:.1f} pW')
    assert misses(every_source, kit) == {}


@pytest.mark.built
def test_supply_alone_misses_the_kit_liberty(kit_a21oi, monkeypatch):
    folder, netlist, kit = kit_a21oi
    deck_text = leakage.deck_text

    def supply_only(*arguments):
        return re.sub(r'^let leak = (-i\(vvdd\)\*\S+) .*$', r'let leak = \1',
                      deck_text(*arguments), flags=re.M)

    monkeypatch.setattr(leakage, 'deck_text', supply_only)
    simulated = leakage.simulate(KIT_CELL, KIT_INPUTS, TYP, netlist, folder / 'supply', KIT)
    missed = misses(simulated, kit)
    for state in kit:
        print(f'{state}: {simulated[state]:.1f} pW against {kit[state]:.1f} pW')
    assert (1, 1, 1) in missed and missed[(1, 1, 1)] < -0.5, missed
