# ======================================================================
# test_adder_map.py  Tests of the Yosys adder map
# ======================================================================

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'adder_map'
FAULTS = ROOT / 'tests' / 'faults'
MAP = ROOT / 'yosys' / 'bo_adders_map.v'
CELLS = CASES / 'cells.v'
FA_CELLS = CASES / 'fa_cells.il'
MODELS = [ROOT / 'verilog' / 'bo_fa_1.v', ROOT / 'verilog' / 'bo_ha_1.v']
MAPPED_CELLS = ['bo_fa_1', 'bo_ha_1']

STAT_TOTALS = {'wires', 'ports', 'cells'}


def cell_counts(text, top):
    """Return the cell count of each type in the stat report of one module."""
    section = re.search(rf'^=== {re.escape(top)} ===$(.*?)(?=^=== |\Z)', text, re.M | re.S)
    assert section, f'no statistics of {top}'
    totals, counts = {}, {}
    for line in section.group(1).splitlines():
        match = re.fullmatch(r'\s*(\d+)\s+(\S+)', line)
        if match:
            number, name = int(match.group(1)), match.group(2)
            (totals if name in STAT_TOTALS else counts)[name] = number
    assert 'ports' in totals, f'no port count in the statistics of {top}'

    # Yosys prints no cell lines for a module without cells.
    assert sum(counts.values()) == totals.get('cells', 0), \
        f'cell types of {top} do not add up to its cell count'
    return counts


def run_yosys(script, source, top, adder_map, folder, cells=CELLS):
    """Run one adder-map script on one module; return the cell counts and netlist."""
    netlist = folder / f'{top}.v'
    stat = folder / f'{top}.stat'
    environment = {'PATH': os.environ['PATH'], 'TMPDIR': '/tmp',
                   'CELLS': str(cells), 'SOURCE': str(source), 'TOP': top,
                   'ADDER_MAP': str(adder_map), 'STAT': str(stat),
                   'NETLIST': str(netlist)}
    run = subprocess.run(['yosys', '-q', '-c', str(CASES / script)],
                         env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return cell_counts(stat.read_text(), top), netlist


def map_adder(top, adder_map, folder, cells=CELLS):
    """Run ORFS's synthesis and adder steps on one 4-bit adder."""
    return run_yosys('synth.tcl', CASES / 'add4.v', top, adder_map, folder, cells)


def map_fa(top, adder_map, folder, source=FA_CELLS):
    """Run the adder map alone on one $fa case."""
    return run_yosys('map.tcl', source, top, adder_map, folder)


def run_testbench(netlist, testbench, defines, folder):
    """Return the vector and mismatch counts of an exhaustive testbench."""
    binary = folder / 'sim'
    compile_run = subprocess.run(
        ['iverilog', *[f'-D{define}' for define in defines], '-o', str(binary),
         str(netlist), *map(str, MODELS), str(testbench)],
        capture_output=True, text=True, timeout=300)
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run(['vvp', '-n', str(binary)], capture_output=True, text=True, timeout=300)
    match = re.search(r'^vectors (\d+) errors (\d+)$', run.stdout, re.M)
    assert run.returncode == 0 and match, run.stdout + run.stderr
    return int(match.group(1)), int(match.group(2))


def simulate(netlist, with_carry_in, folder):
    """Return the mismatch count of the 4-bit adder testbench."""
    defines = ['WITH_CI'] if with_carry_in else []
    vectors, errors = run_testbench(netlist, CASES / 'tb_add4.v', defines, folder)
    assert vectors == 512
    return errors


def simulate_fa(netlist, case, folder):
    """Return the mismatch count of the $fa testbench on one case."""
    defines = [f'TOP={case.top}', f'WIDTH={case.width}']
    defines += [f'{name}={case.width}\'b{mask}' for name, mask in case.constants.items()]
    vectors, errors = run_testbench(netlist, CASES / 'tb_fa.v', defines, folder)
    assert vectors == 1 << (3 * case.width)
    return errors


# ----------------------------------------------------------------------
# Adders from synthesis
# ----------------------------------------------------------------------

def test_every_bit_with_carry_in_is_a_bo_fa_1(tmp_path):
    counts, netlist = map_adder('add4_ci', MAP, tmp_path)
    assert counts == {'bo_fa_1': 4}
    assert simulate(netlist, True, tmp_path) == 0


def test_bit_without_carry_in_is_a_bo_ha_1(tmp_path):
    counts, netlist = map_adder('add4', MAP, tmp_path)
    assert counts == {'bo_fa_1': 3, 'bo_ha_1': 1}
    assert simulate(netlist, False, tmp_path) == 0


def test_without_the_cells_unused_half_adders_stay(tmp_path):
    empty = tmp_path / 'empty.v'
    empty.write_text('')
    counts, _ = map_adder('add4', MAP, tmp_path, cells=empty)
    assert counts == {'bo_fa_1': 3, 'bo_ha_1': 7}


# ----------------------------------------------------------------------
# $fa cells with constants
# ----------------------------------------------------------------------

class Case:
    def __init__(self, top, width, counts, **constants):
        self.top = top
        self.width = width
        self.counts = counts
        self.constants = {name.upper(): mask for name, mask in constants.items()}

    def __repr__(self):
        return self.top


# A bit with two or three constants gets no cell and folds to a wire,
# an inverter or a constant.
FA_CASES = [
    Case('fa_zero_a',          1, {'bo_ha_1': 1},               zero_a='1'),
    Case('fa_zero_b',          1, {'bo_ha_1': 1},               zero_b='1'),
    Case('fa_zero_c',          1, {'bo_ha_1': 1},               zero_c='1'),
    Case('fa_wide_zero_b',     3, {'bo_fa_1': 2, 'bo_ha_1': 1}, zero_b='010'),
    Case('fa_wide_zero_mixed', 3, {'bo_fa_1': 1, 'bo_ha_1': 2}, zero_a='100', zero_c='001'),
    Case('fa_one_c',           1, {'bo_fa_1': 1},               one_c='1'),
    Case('fa_zero_a_b',        1, {},                           zero_a='1', zero_b='1'),
    Case('fa_one_a_zero_c',    1, {'$_NOT_': 1},                one_a='1', zero_c='1'),
    Case('fa_constant',        1, {},                           one_a='1', one_b='1', zero_c='1'),
]


@pytest.mark.parametrize('case', FA_CASES, ids=repr)
def test_fa_case(case, tmp_path):
    counts, netlist = map_fa(case.top, MAP, tmp_path)
    assert counts == case.counts
    assert simulate_fa(netlist, case, tmp_path) == 0


def test_testbench_finds_a_wrong_constant(tmp_path):
    case = Case('fa_wide_zero_mixed', 3, {}, zero_a='001', zero_c='001')
    _, netlist = map_fa(case.top, MAP, tmp_path)
    assert simulate_fa(netlist, case, tmp_path) > 0


# ----------------------------------------------------------------------
# Cell stubs
# ----------------------------------------------------------------------

def stub_ports(cells, folder):
    """Return the ports and directions of each black-box stub, in port order."""
    json_file = folder / 'cells.json'
    run = subprocess.run(['yosys', '-q', '-p', f'read_verilog {cells}; write_json {json_file}'],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    stubs = {}
    for name, module in json.loads(json_file.read_text())['modules'].items():
        blackbox = module['attributes'].get('blackbox', '0')
        assert int(blackbox, 2) == 1, f'{name} is not a black box'
        stubs[name] = [(port, fields['direction']) for port, fields in module['ports'].items()]
    return stubs


def model_ports(names):
    """Return the ports and directions of each cell in models/functions.tcl."""
    script = ('source models/functions.tcl\n'
              f'foreach name {{{" ".join(names)}}} {{\n'
              '    set cell [functions::cell $name]\n'
              '    puts "$name\\t[dict get $cell ports]\\t[dict get $cell inputs]\\t'
              '[dict keys [dict get $cell outputs]]"\n'
              '}\n')
    run = subprocess.run(['tclsh'], input=script, capture_output=True, text=True,
                         cwd=ROOT, timeout=60)
    assert run.returncode == 0, run.stderr
    models = {}
    for line in run.stdout.splitlines():
        name, ports, inputs, outputs = line.split('\t')
        inputs, outputs = inputs.split(), outputs.split()
        assert sorted(ports.split()) == sorted(inputs + outputs), f'{name}: ports are not its pins'
        models[name] = [(port, 'input' if port in inputs else 'output') for port in ports.split()]
    assert sorted(models) == sorted(names), run.stdout
    return models


def test_stubs_match_the_cell_functions(tmp_path):
    assert stub_ports(CELLS, tmp_path) == model_ports(MAPPED_CELLS)


@pytest.mark.parametrize('old, new', [
    ('module bo_ha_1 (CO, S, A, B)', 'module bo_ha_1 (S, CO, A, B)'),
    ('    output S;\n    input  A;\n    input  B;\nendmodule',
     '    inout  S;\n    input  A;\n    input  B;\nendmodule'),
], ids=['order', 'direction'])
def test_stub_drift_is_found(old, new, tmp_path):
    drifted = tmp_path / 'drifted.v'
    text = CELLS.read_text()
    assert text.count(old) == 1
    drifted.write_text(text.replace(old, new))
    assert stub_ports(drifted, tmp_path) != model_ports(MAPPED_CELLS)


def test_stub_with_logic_fails(tmp_path):
    # Yosys makes an empty module a black box by itself, so the stub is
    # given a body as well.
    old = '(* blackbox *)\nmodule bo_ha_1 (CO, S, A, B);'
    text = CELLS.read_text()
    assert text.count(old) == 1
    plain = tmp_path / 'plain.v'
    plain.write_text(text.replace(old, 'module bo_ha_1 (CO, S, A, B);\n    assign S = A ^ B;'))
    with pytest.raises(AssertionError, match='not a black box'):
        stub_ports(plain, tmp_path)


def test_unknown_cell_fails():
    with pytest.raises(AssertionError):
        model_ports(['nokit_cell'])


# ----------------------------------------------------------------------
# Planted bugs and bad input
# ----------------------------------------------------------------------

def test_swapped_outputs_are_found(tmp_path):
    copy = tmp_path / 'copy'
    (copy / 'yosys').mkdir(parents=True)
    shutil.copy(MAP, copy / 'yosys')
    patch = subprocess.run(['patch', '-p1', '-s', '-i', str(FAULTS / 'swap_adder_map_outputs.patch')],
                           cwd=copy, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    counts, netlist = map_adder('add4_ci', copy / 'yosys' / 'bo_adders_map.v', tmp_path)
    assert counts == {'bo_fa_1': 4}
    assert simulate(netlist, True, tmp_path) > 0


def test_half_adder_on_the_constant_is_found(tmp_path):
    faulty = tmp_path / 'faulty.v'
    old = 'bo_ha_1 ha (.A(B[i]), .B(C[i])'
    text = MAP.read_text()
    assert text.count(old) == 1
    faulty.write_text(text.replace(old, 'bo_ha_1 ha (.A(A[i]), .B(C[i])'))
    counts, netlist = map_fa('fa_zero_a', faulty, tmp_path)
    assert counts == {'bo_ha_1': 1}
    assert simulate_fa(netlist, FA_CASES[0], tmp_path) > 0


def test_missing_map_fails(tmp_path):
    with pytest.raises(AssertionError):
        map_adder('add4_ci', tmp_path / 'missing.v', tmp_path)


def test_garbled_map_fails(tmp_path):
    garbled = tmp_path / 'garbled.v'
    garbled.write_text(MAP.read_text().replace('endmodule', ''))
    with pytest.raises(AssertionError):
        map_adder('add4_ci', garbled, tmp_path)


def test_missing_cells_fail(tmp_path):
    with pytest.raises(AssertionError):
        map_adder('add4', MAP, tmp_path, cells=tmp_path / 'missing.v')


def test_garbled_case_fails(tmp_path):
    garbled = tmp_path / 'garbled.il'
    garbled.write_text(FA_CELLS.read_text().replace('  end\nend', '  end\n', 1))
    with pytest.raises(AssertionError):
        map_fa('fa_zero_a', MAP, tmp_path, source=garbled)


@pytest.mark.parametrize('text', [
    '',
    '=== add4 ===\n  4 cells\n  3   bo_fa_1\n  1   bo_ha_1\n',
    '=== add4 ===\n  4 ports\n  4 cells\n  3   bo_fa_1\n',
    '=== add4 ===\n  4 ports\n  3   bo_fa_1\n  1   bo_ha_1\n',
], ids=['empty', 'no_ports', 'short', 'no_total'])
def test_garbled_statistics_fail(text):
    with pytest.raises(AssertionError):
        cell_counts(text, 'add4')
