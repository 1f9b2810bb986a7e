# ======================================================================
# test_block_timing_arcs.py  Tests of the bo_fa_1 arc check
# ======================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'block'
CHECK = ROOT / 'checks' / 'block_timing_arcs.py'

# The cases were copied from a run of make block
TYP = CASES / 'sub4_sta_typ_1p20V_25C.rpt'
SLOW = CASES / 'sub4_sta_slow_1p08V_125C.rpt'
KITREF = CASES / 'kitref_sta_typ_1p20V_25C.rpt'


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count, f'{old!r} not in {source}'
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def run_check(*arguments):
    return subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------
# Arcs of the worst path
# ----------------------------------------------------------------------

def test_chain_reports_pass():
    run = run_check(TYP, SLOW)
    assert run.returncode == 0, run.stdout
    assert 'typ_1p20V_25C: fa_exact1 CI to CO v 153.5 ps' in run.stdout
    assert run.stdout.splitlines()[-1] == 'block_timing_arcs: PASS, 2 corners'


def test_report_order_does_not_matter():
    forward = run_check(TYP, SLOW)
    backward = run_check(SLOW, TYP)
    assert forward.returncode == backward.returncode == 0
    assert forward.stdout == backward.stdout


def test_worst_path_without_bo_fa_1_fails(tmp_path):
    slow = edited(tmp_path, KITREF, 'corner typ_1p20V_25C', 'corner slow_1p08V_125C')
    slow = slow.rename(tmp_path / 'kitref_sta_slow_1p08V_125C.rpt')
    run = run_check(KITREF, slow)
    assert run.returncode == 1
    assert 'passes no bo_fa_1' in run.stdout
    assert 'no report for corner' not in run.stdout


def test_zero_delay_arc_fails(tmp_path):
    path = edited(tmp_path, TYP, '0.0074    0.0526    0.1535    0.3712 v fa_exact1/CO',
                  '0.0074    0.0526    0.0000    0.3712 v fa_exact1/CO', count=3)
    run = run_check(path, SLOW)
    assert run.returncode == 1
    assert 'fa_exact1 CI to fa_exact1/CO has delay 0.0' in run.stdout


def test_arc_without_its_input_pin_fails(tmp_path):
    path = edited(tmp_path, TYP, '             0.0499    0.0003    0.2176 v fa_exact1/CI (bo_fa_1)\n', '', count=4)
    run = run_check(path, SLOW)
    assert run.returncode == 1
    assert 'has no input pin of fa_exact1' in run.stdout


# ----------------------------------------------------------------------
# One report for each corner of the limits file
# ----------------------------------------------------------------------

def test_one_corner_missing_fails():
    for present, missing in ((TYP, 'slow_1p08V_125C'), (SLOW, 'typ_1p20V_25C')):
        run = run_check(present)
        assert run.returncode == 1, run.stdout
        assert f'no report for corner {missing}' in run.stdout
        assert run.stdout.splitlines()[-1] == 'block_timing_arcs: FAIL'


def test_missing_report_file_fails(tmp_path):
    run = run_check(TYP, tmp_path / 'sta_slow_1p08V_125C.rpt')
    assert run.returncode == 1
    assert 'missing' in run.stdout
    assert 'no report for corner slow_1p08V_125C' in run.stdout


def test_corner_given_twice_fails(tmp_path):
    again = tmp_path / 'again.rpt'
    again.write_text(TYP.read_text())
    run = run_check(TYP, again, SLOW)
    assert run.returncode == 1
    assert 'are both for typ_1p20V_25C' in run.stdout


def test_corner_outside_the_limits_file_fails(tmp_path):
    other = edited(tmp_path, SLOW, 'corner slow_1p08V_125C', 'corner nokit_corner')
    run = run_check(TYP, SLOW, other)
    assert run.returncode == 1
    assert 'corner nokit_corner is not a corner of' in run.stdout


def test_limits_file_with_a_third_corner_needs_its_report(tmp_path):
    limits = tmp_path / 'limits.toml'
    limits.write_text((ROOT / 'signoff' / 'bo_stdcell.limits.toml').read_text()
                      + '\n[[corner]]\nname    = "fast_1p32V_m40C"\nprocess = "ff"\n'
                        'vdd     = 1.32\ntemp    = -40\n')
    run = run_check(TYP, SLOW, '--limits', limits)
    assert run.returncode == 1
    assert 'no report for corner fast_1p32V_m40C' in run.stdout


def test_missing_or_garbled_limits_file_fails(tmp_path):
    run = run_check(TYP, SLOW, '--limits', tmp_path / 'absent.toml')
    assert run.returncode == 1
    assert 'absent.toml is missing' in run.stdout
    garbled = tmp_path / 'garbled.toml'
    garbled.write_text('kind = "cells"\n[[corner]\n')
    run = run_check(TYP, SLOW, '--limits', garbled)
    assert run.returncode == 1
    assert 'garbled.toml' in run.stdout
