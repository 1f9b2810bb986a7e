# ======================================================================
# test_block_report.py  Tests of the block report and its readers
# ======================================================================

import datetime
import importlib.util
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'block'
MODELS = ROOT / 'verilog'

sys.path.insert(0, str(ROOT / 'block'))
import sta_report  # noqa: E402
from sta_report import ReportError  # noqa: E402

SPEC = importlib.util.spec_from_file_location('block_report', ROOT / 'block' / 'report.py')
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)
import project  # noqa: E402

# The cases were copied from a run of make block
TYP = CASES / 'sub4_sta_typ_1p20V_25C.rpt'


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count, f'{old!r} not in {source}'
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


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
    assert read.worst().arrival == pytest.approx(0.7644)
    assert read.leakage['fa_exact0'] == pytest.approx(2.2539e-10)


def test_worst_path_in_both_orders():
    early = sta_report.Path_('a', 'x', 0.5, [])
    late = sta_report.Path_('b', 'y', 0.6, [])
    assert sta_report.worst_path([early, late]).endpoint == 'y'
    assert sta_report.worst_path([late, early]).endpoint == 'y'


def test_worst_path_is_read_where_it_is_not_first(tmp_path):
    path = edited(tmp_path, TYP, '0.6109   data arrival time', '0.9000   data arrival time')
    assert sta_report.read_sta(path).worst().endpoint == 'd_exact[2]'


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match='missing'):
        sta_report.read_sta(tmp_path / 'sta_typ_1p20V_25C.rpt')


def test_report_without_end_fails(tmp_path):
    path = edited(tmp_path, TYP, '\nend\n', '\n')
    with pytest.raises(ReportError, match='no end line'):
        sta_report.read_sta(path)


def test_garbled_delay_fails(tmp_path):
    path = edited(tmp_path, TYP, '0.1534    0.2174 v fa_exact0/CO', '0.15x4    0.2174 v fa_exact0/CO')
    with pytest.raises(ReportError, match='unread line'):
        sta_report.read_sta(path)


def test_nan_leakage_fails(tmp_path):
    path = edited(tmp_path, TYP, '2.2539e-10 1.5013e-06 fa_exact3', 'nan 1.5013e-06 fa_exact3')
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
    path = edited(tmp_path, TYP, ' 5.7430e-07 6.2263e-07 2.2539e-10 1.1972e-06 fa_exact0\n', '')
    with pytest.raises(ReportError, match='no power row for fa_exact0'):
        sta_report.read_sta(path)


def test_cell_without_leakage_fails(tmp_path):
    path = edited(tmp_path, TYP, '5.7430e-07 6.2263e-07 2.2539e-10 1.1972e-06 fa_exact0',
                  '0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00 fa_exact0')
    with pytest.raises(ReportError, match='no leakage for fa_exact0'):
        sta_report.read_sta(path)


# ----------------------------------------------------------------------
# Flow results
# ----------------------------------------------------------------------

def test_netlist_instances_are_read():
    instances = sta_report.read_netlist(CASES / 'sub4_6_final.v')
    assert instances['fa_exact3'] == 'bo_fa_1'
    assert instances['fa_approx3'] == 'bo_fa_ama1_1'
    assert instances['maj'] == 'bo_maj3_1'
    assert instances['ha'] == 'bo_ha_1'
    assert len(instances) == 20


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
    assert sta_report.read_flow_leakage(CASES / 'sub4_6_finish.rpt') == pytest.approx(2.22e-09)


@pytest.mark.parametrize('old, new, message', [
    ('finish report_power', 'finish report_energy', 'no finish report_power'),
    ('Total                  4.06e-06', 'Sum                    4.06e-06', 'no Total row'),
    ('2.22e-09   9.11e-06 100.0%\n                          44.6%', '2.2l-09   9.11e-06 100.0%\n                          44.6%',
     'not a number'),
])
def test_bad_flow_power_fails(tmp_path, old, new, message):
    path = edited(tmp_path, CASES / 'sub4_6_finish.rpt', old, new)
    with pytest.raises(ReportError, match=message):
        sta_report.read_flow_leakage(path)


# ----------------------------------------------------------------------
# Report of a block folder
# ----------------------------------------------------------------------

# The report is given the cell list of the run the cases come from,
# whatever the library holds now.
CASE_CONFIG = CASES / 'cells.toml'


@pytest.fixture(autouse=True)
def case_cells(monkeypatch):
    monkeypatch.setattr(report, 'cell_names', lambda: project.cell_names(CASE_CONFIG))


CORNERS, CELLS = project.corner_names(), project.cell_names(CASE_CONFIG)


def block_folder(root, name='sub4'):
    folder = root / name
    results = folder / 'results' / 'ihp-sg13g2' / name / 'base'
    logs = folder / 'logs' / 'ihp-sg13g2' / name / 'base'
    reports = folder / 'reports' / 'ihp-sg13g2' / name / 'base'
    for path in (results, logs, reports):
        path.mkdir(parents=True)
    shutil.copy(CASES / f'{name}_6_final.v', results / '6_final.v')
    shutil.copy(CASES / f'{name}_6_report.json', logs / '6_report.json')
    # The flow logs are kept as _log.txt because git ignores *.log
    shutil.copy(CASES / f'{name}_6_report_log.txt', logs / '6_report.log')
    shutil.copy(CASES / f'{name}_1_2_yosys_log.txt', logs / '1_2_yosys.log')
    shutil.copy(CASES / f'{name}_6_finish.rpt', reports / '6_finish.rpt')
    timed = [sta for block, sta, _ in report.BLOCKS if block == name]
    for sta in timed:
        for corner in CORNERS:
            shutil.copy(CASES / f'{name}_{sta}_{corner}.rpt', folder / f'{sta}_{corner}.rpt')
    return folder


def all_blocks(root):
    return {name: block_folder(root, name) for name in ('sub4', 'kitref', 'mapped')}


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text, f'{old!r} not in {path}'
    path.write_text(text.replace(old, new, count))


def netlist_of(folder):
    return folder / 'results' / 'ihp-sg13g2' / folder.name / 'base' / '6_final.v'


def log_of(folder, name):
    return folder / 'logs' / 'ihp-sg13g2' / folder.name / 'base' / name


def add_spares(folder, master, count):
    pins = {'bo_fa_1':      ['CO', 'S', 'A', 'B', 'CI'],
            'bo_fa_ama1_1': ['CO', 'S', 'A', 'B', 'CI'],
            'bo_ha_1':      ['CO', 'S', 'A', 'B'],
            'bo_maj3_1':    ['X', 'A', 'B', 'C']}[master]
    lines = []
    for number in range(count):
        connections = [f'.{pin}(spare_{master}_{number}_{pin})' for pin in pins]
        joined = ',\n    '.join(connections)
        lines.append(f' {master} spare_{master}_{number} ({joined});')
    edit(netlist_of(folder), 'endmodule', '\n'.join(lines) + '\nendmodule')


def report_rows(text):
    rows = {}
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith('   * - '):
            cells = []
            for following in lines[number + 1:]:
                if not following.startswith('     - '):
                    break
                cells.append(following[len('     - '):])
            rows[line[len('   * - '):]] = cells
    return rows


def errorless_figures():
    vectors = report.read_vectors(bench_output(), 'bench')
    return {'exact': report.chain_errors(vectors, False), 'approximate': report.chain_errors(vectors, True)}


EXACT_CHAIN = {
    'fa_exact0': 'bo_fa_1', 'fa_exact1': 'bo_fa_1', 'fa_exact2': 'bo_fa_1', 'fa_exact3': 'bo_fa_1',
    'inv_exact0': 'sg13g2_inv_1', 'inv_exact1': 'sg13g2_inv_1', 'inv_exact2': 'sg13g2_inv_1',
    'inv_exact3': 'sg13g2_inv_1', 'fa_exact0_2': 'sg13g2_tiehi',
}
APPROXIMATE_CHAIN = {
    'fa_approx0': 'bo_fa_ama1_1', 'fa_approx1': 'bo_fa_ama1_1', 'fa_approx2': 'bo_fa_ama1_1',
    'fa_approx3': 'bo_fa_ama1_1', 'inv_approx0': 'sg13g2_inv_1', 'inv_approx1': 'sg13g2_inv_1',
    'inv_approx2': 'sg13g2_inv_1', 'inv_approx3': 'sg13g2_inv_1', 'fa_approx0_1': 'sg13g2_tiehi',
}
SPARES = {'maj': 'bo_maj3_1', 'ha': 'bo_ha_1'}


@pytest.mark.parametrize('sta, cells, spares, typical, slow, leakage', [
    ('sta',        {'bo_fa_1': 4, 'sg13g2_inv_1': 4, 'sg13g2_tiehi': 1},
     {**APPROXIMATE_CHAIN, **SPARES}, 764.4, 1204.0, 1211.638),
    ('sta_approx', {'bo_fa_ama1_1': 4, 'sg13g2_inv_1': 4, 'sg13g2_tiehi': 1},
     {**EXACT_CHAIN, **SPARES}, 689.3, 1101.2, 731.008),
])
def test_block_figures(tmp_path, sta, cells, spares, typical, slow, leakage):
    block_folder(tmp_path)
    block = report.read_block(tmp_path, 'sub4', CORNERS, CELLS, report=sta)
    assert block.instances == 9
    assert block.cells == cells
    assert block.library == {'bo_fa_1': 4, 'bo_maj3_1': 1, 'bo_fa_ama1_1': 4, 'bo_ha_1': 1}
    assert block.spares == spares
    assert block.delay['typ_1p20V_25C'] == pytest.approx(typical)
    assert block.delay['slow_1p08V_125C'] == pytest.approx(slow)
    assert block.leakage['typ_1p20V_25C'] == pytest.approx(leakage)
    assert block.core_area == pytest.approx(4768.24)
    assert (block.openroad, block.threads, block.yosys) == ('26Q2', 2, '0.69+post')


@pytest.mark.parametrize('missing', ['sta_slow_1p08V_125C.rpt',
                                     'results/ihp-sg13g2/sub4/base/6_final.v',
                                     'logs/ihp-sg13g2/sub4/base/6_report.json',
                                     'logs/ihp-sg13g2/sub4/base/6_report.log',
                                     'logs/ihp-sg13g2/sub4/base/1_2_yosys.log',
                                     'reports/ihp-sg13g2/sub4/base/6_finish.rpt'])
def test_block_with_a_missing_report_fails(tmp_path, missing):
    folder = block_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(ReportError, match='missing'):
        report.read_block(tmp_path, 'sub4', CORNERS, CELLS)


@pytest.mark.parametrize('corner', CORNERS)
def test_missing_approximate_chain_report_fails(tmp_path, corner):
    folders = all_blocks(tmp_path)
    (folders['sub4'] / f'sta_approx_{corner}.rpt').unlink()
    with pytest.raises(ReportError, match=f'sta_approx_{corner}.rpt: missing'):
        report.read_blocks(tmp_path)
    out = tmp_path / 'report.rst'
    assert report.main([str(tmp_path), '--out', str(out), '--models', str(MODELS)]) == 1
    assert not out.exists()


def test_chain_instance_missing_from_netlist_fails(tmp_path):
    folder = block_folder(tmp_path)
    edit(netlist_of(folder), 'bo_fa_1 fa_exact2', 'bo_maj3_1 fa_exact2')
    with pytest.raises(ReportError, match='no bo_fa_1 fa_exact2'):
        report.read_block(tmp_path, 'sub4', CORNERS, CELLS)


@pytest.mark.parametrize('sta, flow, fails', [('sta', '1.19e-09', True), ('sta', '1.21e-09', False),
                                              ('sta_approx', '7.20e-10', True),
                                              ('sta_approx', '7.30e-10', False)])
def test_flow_leakage_just_past_and_inside_the_chain(tmp_path, sta, flow, fails):
    # sub4 has spares, so the flow's whole-block figure may only be larger
    folder = block_folder(tmp_path)
    finish = folder / 'reports/ihp-sg13g2/sub4/base/6_finish.rpt'
    edit(finish, '2.22e-09   9.11e-06 100.0%\n                          44.6%',
         f'{flow}   9.11e-06 100.0%\n                          44.6%')
    if fails:
        with pytest.raises(ReportError, match='below the chain'):
            report.read_block(tmp_path, 'sub4', CORNERS, CELLS, report=sta)
    else:
        report.read_block(tmp_path, 'sub4', CORNERS, CELLS, report=sta)


# ----------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------

def test_routed_netlist_is_read_whole():
    instances = sta_report.read_netlist(CASES / 'kitref_6_final.v')
    assert len(instances) == 23
    assert instances['_40_'] == 'sg13g2_xor2_1'
    assert sta_report.read_netlist(CASES / 'sub4_6_final.v')['maj'] == 'bo_maj3_1'


@pytest.mark.parametrize('old, new, message', [
    ('endmodule', '', 'no endmodule'),
    (' bo_maj3_1 maj (.X(maj_x),', ' bo_maj3_1maj (.X(maj_x),', 'unread line'),
    ('    .B(maj_b),', '    .B(maj_b)', 'unread line'),
    (' wire net;', ' wire net', 'unread line'),
    ('    maj_b,\n', '    maj_b\n', 'unread line'),
    ('endmodule', 'endmodule\nmodule second ();\nendmodule', 'unread line'),
    (' sg13g2_inv_1 inv_exact3 (', ' sg13g2_inv_1 inv_exact2 (', 'inv_exact2 is written twice'),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    path = edited(tmp_path, CASES / 'sub4_6_final.v', old, new)
    with pytest.raises(ReportError, match=message):
        sta_report.read_netlist(path)


def test_netlist_without_instances_fails(tmp_path):
    path = tmp_path / '6_final.v'
    path.write_text('module sub4_behav (a);\n input a;\nendmodule\n')
    with pytest.raises(ReportError, match='no instance'):
        sta_report.read_netlist(path)


def test_bo_cell_outside_the_library_fails(tmp_path):
    folder = block_folder(tmp_path)
    edit(netlist_of(folder), 'bo_maj3_1 maj', 'bo_fa_2 maj')
    with pytest.raises(ReportError, match='maj is a bo_fa_2, which is not a cell of the library'):
        report.read_block(tmp_path, 'sub4', CORNERS, CELLS)


# ----------------------------------------------------------------------
# Library cells in each block
# ----------------------------------------------------------------------

def test_library_cells_are_counted_in_every_block(tmp_path):
    all_blocks(tmp_path)
    blocks, corners, cells = report.read_blocks(tmp_path)
    sub4 = {'bo_fa_1': 4, 'bo_maj3_1': 1, 'bo_fa_ama1_1': 4, 'bo_ha_1': 1}
    kitref = {'bo_fa_1': 0, 'bo_maj3_1': 0, 'bo_fa_ama1_1': 0, 'bo_ha_1': 0}
    mapped = {'bo_fa_1': 3, 'bo_maj3_1': 0, 'bo_fa_ama1_1': 0, 'bo_ha_1': 1}
    assert [block.library for block in blocks] == [sub4, sub4, kitref, mapped]
    rows = report_rows(report.write_report(blocks, corners, cells, 'a test', errorless_figures()))
    assert rows['bo_fa_1 in the netlist'] == ['4', '4', '0', '3']
    assert rows['bo_maj3_1 in the netlist'] == ['1', '1', '0', '0']
    assert rows['bo_fa_ama1_1 in the netlist'] == ['4', '4', '0', '0']
    assert rows['bo_ha_1 in the netlist'] == ['1', '1', '0', '1']
    assert rows['Instances'] == ['9', '9', '23', '13']


def test_counts_stay_with_their_block_in_both_orders(tmp_path):
    # mapped goes from fewer library cells than bo_sub4 to more
    folders = all_blocks(tmp_path)
    add_spares(folders['mapped'], 'bo_fa_1', 2)
    add_spares(folders['mapped'], 'bo_maj3_1', 2)
    add_spares(folders['mapped'], 'bo_fa_ama1_1', 5)
    add_spares(folders['mapped'], 'bo_ha_1', 2)
    blocks, corners, cells = report.read_blocks(tmp_path)
    rows = report_rows(report.write_report(blocks, corners, cells, 'a test', errorless_figures()))
    assert rows['bo_fa_1 in the netlist'] == ['4', '4', '0', '5']
    assert rows['bo_maj3_1 in the netlist'] == ['1', '1', '0', '2']
    assert rows['bo_fa_ama1_1 in the netlist'] == ['4', '4', '0', '5']
    assert rows['bo_ha_1 in the netlist'] == ['1', '1', '0', '3']
    assert rows['Instances'] == ['9', '9', '23', '13']


def test_kitref_with_one_bo_maj3_1_fails(tmp_path):
    # As in the run that put ABC's bo_maj3_1 into kitref
    folders = all_blocks(tmp_path)
    edit(netlist_of(folders['kitref']), 'endmodule',
         ' bo_maj3_1 _41_ (.X(_42_),\n    .A(a[1]),\n    .B(b[1]),\n    .C(a[0]));\nendmodule')
    with pytest.raises(ReportError, match='block kitref: the kit-only reference holds 1 bo_maj3_1'):
        report.read_blocks(tmp_path)
    out = tmp_path / 'report.rst'
    assert report.main([str(tmp_path), '--out', str(out), '--models', str(MODELS)]) == 1
    assert not out.exists()


def test_sub4_without_bo_maj3_1_fails(tmp_path):
    folders = all_blocks(tmp_path)
    edit(netlist_of(folders['sub4']), ' bo_maj3_1 maj (.X(maj_x),\n    .A(maj_a),\n'
         '    .B(maj_b),\n    .C(maj_c));\n', '')
    with pytest.raises(ReportError, match='block sub4: no instance of bo_maj3_1'):
        report.read_blocks(tmp_path)


def test_sub4_without_bo_ha_1_fails(tmp_path):
    folders = all_blocks(tmp_path)
    edit(netlist_of(folders['sub4']), ' bo_ha_1 ha (.CO(ha_co),\n    .S(ha_s),\n'
         '    .A(ha_a),\n    .B(ha_b));\n', '')
    with pytest.raises(ReportError, match='block sub4: no instance of bo_ha_1'):
        report.read_blocks(tmp_path)


@pytest.mark.parametrize('name, old, new, message', [
    ('kitref', '-liberty /opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib',
     '-liberty /opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib '
     '-liberty /work/main/build/lib/bo_stdcell_typ_1p20V_25C.lib', 'reads /work/main/build/lib/bo_stdcell'),
    ('kitref', 'abc -script', 'abc_skipped -script', 'synthesis read no Liberty'),
    ('kitref', 'Executing Verilog-2005 frontend: /usr/local/bin/../share/yosys/techmap.v',
     'Executing Verilog-2005 frontend: /work/main/yosys/bo_adders_map.v', 'reads bo_adders_map.v'),
    ('mapped', 'Executing Verilog-2005 frontend: /work/main/yosys/bo_adders_map.v',
     'Executing Verilog-2005 frontend: /work/main/yosys/other_map.v', 'did not read bo_adders_map.v'),
    ('mapped', ' -liberty /work/main/build/lib/bo_stdcell_typ_1p20V_25C.lib', '',
     'read no Liberty of the library'),
])
def test_synthesis_of_the_wrong_views_fails(tmp_path, name, old, new, message):
    folders = all_blocks(tmp_path)
    edit(log_of(folders[name], '1_2_yosys.log'), old, new)
    with pytest.raises(ReportError, match=message):
        report.read_blocks(tmp_path)


def test_mapped_without_bo_fa_1_fails(tmp_path):
    all_blocks(tmp_path)
    blocks, _, cells = report.read_blocks(tmp_path)
    mapped = next(block for block in blocks if block.name == 'mapped')
    mapped.library['bo_fa_1'] = 0
    with pytest.raises(ReportError, match='block mapped: the adder map placed no bo_fa_1'):
        report.check_blocks(blocks, cells)


def test_kitref_final_report_with_the_library_fails(tmp_path):
    folders = all_blocks(tmp_path)
    edit(log_of(folders['kitref'], '6_report.log'),
         'read_liberty /opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib',
         'read_liberty /opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib\n'
         'read_liberty /work/main/build/lib/bo_stdcell_typ_1p20V_25C.lib')
    with pytest.raises(ReportError, match='the kit-only reference reads /work/main/build/lib/bo_stdcell'):
        report.read_blocks(tmp_path)


# ----------------------------------------------------------------------
# Flow logs and run
# ----------------------------------------------------------------------

@pytest.mark.parametrize('log, old, new, message', [
    ('6_report.log', 'OpenROAD 26Q2', 'OpenRoad 26Q2', 'no OpenROAD version line'),
    ('6_report.log', 'Using 2 thread(s)', 'Using two thread(s)', 'no thread count'),
    ('6_report.log', 'lib/sg13g2_stdcell_typ_1p20V_25C.lib', 'lib/sg13g2_stdcell_slow_1p08V_125C.lib',
     'which is not at typ_1p20V_25C'),
    ('6_report.log', 'read_liberty', 'read_lib', 'reads no Liberty'),
    ('1_2_yosys.log', 'Yosys 0.69', 'yosys 0.69', 'no Yosys version line'),
])
def test_garbled_flow_log_fails(tmp_path, log, old, new, message):
    folder = block_folder(tmp_path)
    edit(log_of(folder, log), old, new, -1)
    with pytest.raises(ReportError, match=message):
        report.read_block(tmp_path, 'sub4', CORNERS, CELLS)


@pytest.mark.parametrize('order', [(0, 1), (1, 0)])
def test_run_is_dated_by_the_last_block_in_both_orders(tmp_path, order):
    blocks = []
    for day in (20, 21):
        block = report.Block()
        block.finished = datetime.datetime(2026, 12, day, tzinfo=datetime.timezone.utc)
        block.threads, block.openroad, block.yosys = 2, '26Q2', '0.69+post'
        blocks.append(block)
    run = report.run_name(tmp_path, [blocks[index] for index in order])
    assert 'finished on 2026-12-21, 2 OpenROAD threads per block' in run


def test_report_is_written(tmp_path):
    all_blocks(tmp_path / 'runs')
    out = tmp_path / 'report.rst'
    assert report.main([str(tmp_path / 'runs'), '--out', str(out), '--models', str(MODELS)]) == 0
    text = out.read_text()
    prose = ' '.join(text.split())
    assert 'kitref reads the platform\'s views alone' in prose
    assert ('The column bo_sub4, exact chain counts 4 bo_fa_1, 4 sg13g2_inv_1 and 1 sg13g2_tiehi.'
            in prose)
    assert ('The column bo_sub4, approximate chain counts 4 bo_fa_ama1_1, 4 sg13g2_inv_1 and '
            '1 sg13g2_tiehi.' in prose)
    assert 'The spares ha (bo_ha_1) and maj (bo_maj3_1) are in neither chain.' in prose
    rows = report_rows(text)
    assert rows['Figure'] == ['bo_sub4, exact chain', 'bo_sub4, approximate chain', 'kitref', 'mapped']
    assert rows['bo_sub4, exact chain'] == ['b[0]', 'd_exact[3]',
                                            'sg13g2_inv_1, bo_fa_1, bo_fa_1, bo_fa_1, bo_fa_1']
    assert rows['bo_sub4, approximate chain'] == [
        'b[0]', 'co_approx', 'sg13g2_inv_1, bo_fa_ama1_1, bo_fa_ama1_1, bo_fa_ama1_1, bo_fa_ama1_1']
    assert rows['Chain'] == ['Vectors in error', 'ER', 'NMED', 'MRED']
    assert rows['exact'] == ['0 of 256', '0.000', '0.000', '0.000']
    assert rows['approximate'] == ['201 of 256', '0.785', '0.290', '1.060']


def test_missing_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(report, 'corner_names', lambda: project.corner_names(tmp_path / 'nokit.toml'))
    with pytest.raises(ReportError, match='nokit.toml is missing'):
        report.configuration()


# ----------------------------------------------------------------------
# Error figures of bo_sub4's chains
# ----------------------------------------------------------------------

def bench_output(edit=None):
    lines = [f'vector {a} {b} {(a - b) % 16} {int(a >= b)} {(a - b) % 16} {int(a >= b)}'
             for b in range(16) for a in range(16)]
    if edit:
        lines = edit(lines)
    return '\n'.join(lines + ['end', '/work/block/tb_sub4.v:27: $finish called at 2560000 (1ps)']) + '\n'


def test_bench_output_is_read_whole():
    vectors = report.read_vectors(bench_output(), 'bench')
    assert len(vectors) == 256
    assert vectors[17] == (1, 1, 0, 1, 0, 1)


@pytest.mark.parametrize('edit, message', [
    (lambda lines: lines[:5] + ['vector 5 0 x 1 5 1'] + lines[6:], 'unread line'),
    (lambda lines: lines[:-1], 'expected each of the 256 once'),
    (lambda lines: lines[:-1] + [lines[0]], 'expected each of the 256 once'),
    (lambda lines: lines + ['vector 3 4 15 0 15 0'], 'expected each of the 256 once'),
    (lambda lines: lines + ['WARNING: tb_sub4.v:12: port ha_co is not connected'], 'unread line'),
    (lambda lines: lines + [''], 'unread line'),
])
def test_garbled_bench_output_fails(edit, message):
    with pytest.raises(ReportError, match=message):
        report.read_vectors(bench_output(edit), 'bench')


def test_unfinished_bench_fails():
    with pytest.raises(ReportError, match='did not finish'):
        report.read_vectors(bench_output().replace('end\n', ''), 'bench')


def test_errors_without_pdk_root_fail(tmp_path, monkeypatch):
    block_folder(tmp_path)
    monkeypatch.delenv('PDK_ROOT', raising=False)
    with pytest.raises(ReportError, match='PDK_ROOT is not set'):
        report.read_errors(tmp_path, MODELS)


def test_errors_without_a_cell_model_fail(tmp_path):
    block_folder(tmp_path / 'runs')
    models = tmp_path / 'verilog'
    models.mkdir()
    for model in MODELS.glob('*.v'):
        if model.name != 'bo_ha_1.v':
            shutil.copy(model, models / model.name)
    with pytest.raises(ReportError, match='iverilog failed'):
        report.read_errors(tmp_path / 'runs', models)


def test_chain_errors_by_hand():
    # a, b, exact d and co, approximate d and co. The approximate results
    # R' = 16 co + d - 16 are 1, 0, -1 and -16 against R = 2, 0, -1 and 1,
    # so ED is 1, 0, 0 and 17: two vectors in error, NMED = 18 / 4 / 15 = 0.3
    # and MRED = (1/2 + 0/1 + 17/1) / 3 over the three vectors with a != b.
    vectors = [(5, 3, 2, 1, 1, 1), (2, 2, 0, 1, 0, 1), (0, 1, 15, 0, 15, 0), (1, 0, 1, 1, 0, 0)]
    figures = report.chain_errors(vectors, True)
    assert (figures['wrong'], figures['vectors']) == (2, 4)
    assert figures['nmed'] == pytest.approx(0.3)
    assert figures['mred'] == pytest.approx((0.5 + 0.0 + 17.0) / 3)
    exact = report.chain_errors(vectors, False)
    assert (exact['wrong'], exact['nmed'], exact['mred']) == (0, 0.0, 0.0)


def test_bench_path_with_a_space_is_read():
    text = bench_output().replace('/work/block/tb_sub4.v', '/work/my repo/block/tb_sub4.v')
    assert len(report.read_vectors(text, 'bench')) == 256


def test_missing_cell_model_is_named(tmp_path):
    models = tmp_path / 'models'
    shutil.copytree(MODELS, models)
    (models / 'bo_ha_1.v').unlink()
    netlist = CASES / 'sub4_6_final.v'
    with pytest.raises(ReportError, match='Unknown module type: bo_ha_1'):
        report.simulate_sub4(netlist, models, report.kit_verilog())


def test_missing_model_folder_fails(tmp_path):
    with pytest.raises(ReportError, match='no folder of Verilog models'):
        report.simulate_sub4(CASES / 'sub4_6_final.v', tmp_path / 'none', report.kit_verilog())


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(ReportError, match='iverilog did not run'):
        report.simulate_sub4(CASES / 'sub4_6_final.v', MODELS, report.kit_verilog())
