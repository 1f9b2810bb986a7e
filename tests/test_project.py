# ======================================================================
# test_project.py  Tests of the corner and cell lists
# ======================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / 'signoff' / 'bo_stdcell.limits.toml'
CONFIG = ROOT / 'signoff' / 'bo_stdcell.toml'
SCRIPT = ROOT / 'checks' / 'project.py'

sys.path.insert(0, str(ROOT / 'checks'))
import project  # noqa: E402
from project import ProjectError  # noqa: E402

SLOW = '''[[corner]]
name    = "slow_1p08V_125C"
process = "ss"
vdd     = 1.08
temp    = 125
'''


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def test_corners_in_file_order():
    kit, corners = project.read_limits(LIMITS)
    assert kit == 'ihp-sg13g2'
    assert list(corners) == ['typ_1p20V_25C', 'slow_1p08V_125C']
    slow = corners['slow_1p08V_125C']
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap, slow.hbt) == \
        ('ss', 1.08, 125.0, 'wcs', 'wcs', 'typ')
    assert project.corner_names(LIMITS) == list(corners)


def test_missing_limits_fails(tmp_path):
    with pytest.raises(ProjectError, match=f'{tmp_path / "absent.toml"} is missing'):
        project.read_limits(tmp_path / 'absent.toml')


def test_garbled_limits_fail(tmp_path):
    path = edited(tmp_path, LIMITS, 'vdd     = 1.08', 'vdd     = 1.08 V')
    with pytest.raises(ProjectError, match='bo_stdcell.limits.toml: .*line 17'):
        project.read_limits(path)


def test_corner_given_twice_fails(tmp_path):
    path = edited(tmp_path, LIMITS, 'name    = "slow_1p08V_125C"', 'name    = "typ_1p20V_25C"')
    with pytest.raises(ProjectError, match='corner typ_1p20V_25C is given twice'):
        project.read_limits(path)


def test_no_corner_fails(tmp_path):
    path = tmp_path / 'limits.toml'
    path.write_text('kit = "ihp-sg13g2"\n')
    with pytest.raises(ProjectError, match='holds no kit or no \\[\\[corner\\]\\]'):
        project.read_limits(path)


def test_no_kit_fails(tmp_path):
    path = edited(tmp_path, LIMITS, 'kit  = "ihp-sg13g2"\n', '')
    with pytest.raises(ProjectError, match='holds no kit'):
        project.read_limits(path)


@pytest.mark.parametrize('old, new', [
    ('vdd     = 1.08\n', ''),
    ('vdd     = 1.08', 'vdd     = "low"'),
    ('process = "ss"\n', ''),
])
def test_incomplete_corner_fails(tmp_path, old, new):
    path = edited(tmp_path, LIMITS, SLOW, SLOW.replace(old, new))
    with pytest.raises(ProjectError, match='is incomplete'):
        project.read_limits(path)


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

CELLS = ['bo_fa_1', 'bo_maj3_1', 'bo_fa_ama1_1', 'bo_ha_1']
CELLS_LIST = '[' + ', '.join(f'"{name}"' for name in CELLS) + ']'


def test_cells_of_the_configuration():
    assert project.cell_names(CONFIG) == CELLS


@pytest.mark.parametrize('new', [
    '',
    'cells     = []\n',
    'cells     = "bo_fa_1"\n',
    'cells     = ["bo_fa_1", 3]\n',
])
def test_cells_missing_or_garbled_fail(tmp_path, new):
    path = edited(tmp_path, CONFIG, f'cells     = {CELLS_LIST}\n', new)
    with pytest.raises(ProjectError, match='\\[library\\] cells is missing or not a list of names'):
        project.cell_names(path)


def test_cell_given_twice_fails(tmp_path):
    path = edited(tmp_path, CONFIG, CELLS_LIST, CELLS_LIST[:-1] + ', "bo_fa_1"]')
    with pytest.raises(ProjectError, match='names a cell twice'):
        project.cell_names(path)


def test_missing_config_fails(tmp_path):
    with pytest.raises(ProjectError, match='absent.toml is missing'):
        project.cell_names(tmp_path / 'absent.toml')


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_prints_corners_and_cells():
    assert run('corners').stdout == 'typ_1p20V_25C slow_1p08V_125C\n'
    assert run('cells').stdout == ' '.join(CELLS) + '\n'


def test_command_fails_on_missing_file(tmp_path):
    done = run('corners', '--limits', tmp_path / 'absent.toml')
    assert (done.returncode, done.stdout) == (1, '')
    assert 'absent.toml is missing' in done.stderr
