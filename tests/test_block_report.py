# ======================================================================
# test_block_report.py  Tests of the block report and timing arc check
# ======================================================================

import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'block'
CHECK = ROOT / 'checks' / 'block_timing_arcs.py'

sys.path.insert(0, str(ROOT / 'block'))
import sta_report  # noqa: E402
from sta_report import ReportError  # noqa: E402

SPEC = importlib.util.spec_from_file_location('block_report', ROOT / 'block' / 'report.py')
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)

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


def run_check(*reports):
    return subprocess.run([sys.executable, str(CHECK), *map(str, reports)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------
# STA report reader
# ----------------------------------------------------------------------

def test_sta_report_is_read():
    read = sta_report.read_sta(TYP)
    assert read.corner == 'typ_1p20V_25C'
    assert len(read.chain) == 9
    assert read.cell_area == pytest.approx(159.6672)
    assert [path.endpoint for path in read.paths] == \
        ['d_exact[3]', 'co_exact', 'd_exact[2]', 'd_exact[1]', 'd_exact[0]']
    assert read.worst().arrival == pytest.approx(0.7926)
    assert read.leakage['fa_exact0'] == pytest.approx(2.2539e-10)


def test_worst_path_in_both_orders():
    early = sta_report.Path_('a', 'x', 0.5, [])
    late = sta_report.Path_('b', 'y', 0.6, [])
    assert sta_report.worst_path([early, late]).endpoint == 'y'
    assert sta_report.worst_path([late, early]).endpoint == 'y'


def test_worst_path_is_read_where_it_is_not_first(tmp_path):
    path = edited(tmp_path, TYP, '0.6419   data arrival time', '0.9000   data arrival time')
    assert sta_report.read_sta(path).worst().endpoint == 'd_exact[2]'


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match='missing'):
        sta_report.read_sta(tmp_path / 'sta_typ_1p20V_25C.rpt')


def test_report_without_end_fails(tmp_path):
    path = edited(tmp_path, TYP, '\nend\n', '\n')
    with pytest.raises(ReportError, match='no end line'):
        sta_report.read_sta(path)


def test_garbled_delay_fails(tmp_path):
    path = edited(tmp_path, TYP, '0.1556    0.2260 v fa_exact0/CO', '0.15x6    0.2260 v fa_exact0/CO')
    with pytest.raises(ReportError, match='unread line'):
        sta_report.read_sta(path)


def test_nan_leakage_fails(tmp_path):
    path = edited(tmp_path, TYP, '2.2539e-10 1.7603e-06 fa_exact3', 'nan 1.7603e-06 fa_exact3')
    with pytest.raises(ReportError):
        sta_report.read_sta(path)


def test_no_path_fails(tmp_path):
    text = TYP.read_text()
    head, rest = text.split('Startpoint:', 1)
    tail = rest[rest.index('   Internal  Switching'):]
    path = tmp_path / TYP.name
    path.write_text(head + 'No paths found.\n' + tail)
    with pytest.raises(ReportError, match='no timed path'):
        sta_report.read_sta(path)


def test_missing_power_row_fails(tmp_path):
    path = edited(tmp_path, TYP, ' 5.8992e-07 6.2420e-07 2.2539e-10 1.2143e-06 fa_exact0\n', '')
    with pytest.raises(ReportError, match='no power row for fa_exact0'):
        sta_report.read_sta(path)


def test_cell_without_leakage_fails(tmp_path):
    path = edited(tmp_path, TYP, '5.8992e-07 6.2420e-07 2.2539e-10 1.2143e-06 fa_exact0',
                  '0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00 fa_exact0')
    with pytest.raises(ReportError, match='no leakage for fa_exact0'):
        sta_report.read_sta(path)


# ----------------------------------------------------------------------
# Flow results
# ----------------------------------------------------------------------

def test_netlist_instances_are_read():
    instances = sta_report.read_netlist(CASES / 'sub4_6_final.v')
    assert instances['fa_exact3'] == 'bo_fa_1'
    assert instances['maj'] == 'bo_maj3_1'
    assert len(instances) == 10


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / '6_final.v'
    path.write_text('module bo_sub4 (a);\n input a;\nendmodule\n')
    with pytest.raises(ReportError, match='no instance'):
        sta_report.read_netlist(path)
    path.write_text('')
    with pytest.raises(ReportError, match='empty'):
        sta_report.read_netlist(path)


def test_core_area_is_read():
    area = sta_report.read_metric(CASES / 'sub4_6_report.json', 'finish__design__core__area')
    assert area == pytest.approx(4768.24)


@pytest.mark.parametrize('value, message', [(None, 'no finish'), ('"4768.x"', 'not a number'),
                                            ('true', 'not a number')])
def test_bad_core_area_fails(tmp_path, value, message):
    metrics = json.loads((CASES / 'sub4_6_report.json').read_text())
    del metrics['finish__design__core__area']
    text = json.dumps(metrics)
    if value is not None:
        text = text[:-1] + f', "finish__design__core__area": {value}}}'
    path = tmp_path / '6_report.json'
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        sta_report.read_metric(path, 'finish__design__core__area')


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / '6_report.json'
    path.write_text('{"finish__design__core__area": 4768.24,')
    with pytest.raises(ReportError, match='not JSON'):
        sta_report.read_metric(path, 'finish__design__core__area')


def test_flow_leakage_is_read():
    assert sta_report.read_flow_leakage(CASES / 'sub4_6_finish.rpt') == pytest.approx(1.31e-09)


@pytest.mark.parametrize('old, new, message', [
    ('finish report_power', 'finish report_energy', 'no finish report_power'),
    ('Total                  3.07e-06', 'Sum                    3.07e-06', 'no Total row'),
    ('1.31e-09   7.25e-06 100.0%\n                          42.3%', '1.3l-09   7.25e-06 100.0%\n                          42.3%',
     'not a number'),
])
def test_bad_flow_power_fails(tmp_path, old, new, message):
    path = edited(tmp_path, CASES / 'sub4_6_finish.rpt', old, new)
    with pytest.raises(ReportError, match=message):
        sta_report.read_flow_leakage(path)


# ----------------------------------------------------------------------
# Report of a block folder
# ----------------------------------------------------------------------

def block_folder(root, name='sub4'):
    folder = root / name
    results = folder / 'results' / 'ihp-sg13g2' / name / 'base'
    logs = folder / 'logs' / 'ihp-sg13g2' / name / 'base'
    reports = folder / 'reports' / 'ihp-sg13g2' / name / 'base'
    for path in (results, logs, reports):
        path.mkdir(parents=True)
    shutil.copy(CASES / 'sub4_6_final.v', results / '6_final.v')
    shutil.copy(CASES / 'sub4_6_report.json', logs / '6_report.json')
    shutil.copy(CASES / 'sub4_6_finish.rpt', reports / '6_finish.rpt')
    shutil.copy(TYP, folder / 'sta_typ_1p20V_25C.rpt')
    shutil.copy(SLOW, folder / 'sta_slow_1p08V_125C.rpt')
    return folder


def test_block_figures(tmp_path):
    block_folder(tmp_path)
    block = report.read_block(tmp_path, 'sub4')
    assert block.instances == 9
    assert block.cells == {'bo_fa_1': 4, 'sg13g2_inv_1': 4, 'sg13g2_tiehi': 1}
    assert block.delay['typ_1p20V_25C'] == pytest.approx(792.6)
    assert block.delay['slow_1p08V_125C'] == pytest.approx(1248.2)
    assert block.leakage['typ_1p20V_25C'] == pytest.approx(1211.638)
    assert block.core_area == pytest.approx(4768.24)


@pytest.mark.parametrize('missing', ['sta_slow_1p08V_125C.rpt',
                                     'results/ihp-sg13g2/sub4/base/6_final.v',
                                     'logs/ihp-sg13g2/sub4/base/6_report.json',
                                     'reports/ihp-sg13g2/sub4/base/6_finish.rpt'])
def test_block_with_a_missing_report_fails(tmp_path, missing):
    folder = block_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(ReportError, match='missing'):
        report.read_block(tmp_path, 'sub4')


def test_chain_instance_missing_from_netlist_fails(tmp_path):
    folder = block_folder(tmp_path)
    netlist = folder / 'results/ihp-sg13g2/sub4/base/6_final.v'
    netlist.write_text(netlist.read_text().replace('bo_fa_1 fa_exact2', 'bo_maj3_1 fa_exact2'))
    with pytest.raises(ReportError, match='no bo_fa_1 fa_exact2'):
        report.read_block(tmp_path, 'sub4')


@pytest.mark.parametrize('flow, fails', [('1.19e-09', True), ('1.21e-09', False)])
def test_flow_leakage_just_past_and_inside_the_chain(tmp_path, flow, fails):
    # sub4 has a spare, so the flow's whole-block figure may only be larger
    folder = block_folder(tmp_path)
    finish = folder / 'reports/ihp-sg13g2/sub4/base/6_finish.rpt'
    finish.write_text(finish.read_text().replace('1.31e-09   7.25e-06 100.0%\n                          42.3%',
                                                 f'{flow}   7.25e-06 100.0%\n                          42.3%'))
    if fails:
        with pytest.raises(ReportError, match='below the chain'):
            report.read_block(tmp_path, 'sub4')
    else:
        report.read_block(tmp_path, 'sub4')


# ----------------------------------------------------------------------
# Timing arc check
# ----------------------------------------------------------------------

def test_chain_reports_pass():
    run = run_check(TYP, SLOW)
    assert run.returncode == 0, run.stdout
    assert 'fa_exact1 CI to CO v 149.0 ps' in run.stdout


def test_worst_path_without_bo_fa_1_fails():
    run = run_check(KITREF)
    assert run.returncode == 1
    assert 'passes no bo_fa_1' in run.stdout


def test_zero_delay_arc_fails(tmp_path):
    path = edited(tmp_path, TYP, '0.0074    0.0540    0.1490    0.3753 v fa_exact1/CO',
                  '0.0074    0.0540    0.0000    0.3753 v fa_exact1/CO')
    run = run_check(path)
    assert run.returncode == 1
    assert 'fa_exact1 CI to fa_exact1/CO has delay 0.0' in run.stdout


def test_arc_without_its_input_pin_fails(tmp_path):
    path = edited(tmp_path, TYP, '             0.0458    0.0002    0.2262 v fa_exact1/CI (bo_fa_1)\n', '')
    run = run_check(path)
    assert run.returncode == 1
    assert 'has no input pin of fa_exact1' in run.stdout


def test_one_failing_corner_fails_the_check(tmp_path):
    run = run_check(TYP, tmp_path / 'sta_slow_1p08V_125C.rpt')
    assert run.returncode == 1
    assert 'missing' in run.stdout
