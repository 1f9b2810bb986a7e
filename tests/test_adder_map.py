# ======================================================================
# test_adder_map.py  Tests of the Yosys adder map
# ======================================================================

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
MODEL = ROOT / 'verilog' / 'bo_fa_1.v'


def map_adder(top, adder_map, folder):
    """Run ORFS's adder steps on one adder; return the cell counts and netlist."""
    netlist = folder / f'{top}.v'
    stat = folder / f'{top}.stat'
    environment = {'PATH': os.environ['PATH'], 'TMPDIR': '/tmp',
                   'SOURCE': str(CASES / 'add4.v'), 'TOP': top,
                   'ADDER_MAP': str(adder_map), 'STAT': str(stat),
                   'NETLIST': str(netlist)}
    run = subprocess.run(['yosys', '-q', '-c', str(CASES / 'synth.tcl')],
                         env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    counts = {}
    for line in stat.read_text().splitlines():
        match = re.fullmatch(r'\s*(\d+)\s+(\S+)', line)
        if match:
            counts[match.group(2)] = int(match.group(1))
    assert counts, f'no cell counts in {stat}'
    return counts, netlist


def simulate(netlist, with_carry_in, folder):
    """Return the mismatch count of the exhaustive testbench."""
    binary = folder / 'sim'
    defines = ['-DWITH_CI'] if with_carry_in else []
    compile_run = subprocess.run(
        ['iverilog', *defines, '-o', str(binary), str(netlist), str(MODEL),
         str(CASES / 'tb_add4.v')], capture_output=True, text=True, timeout=300)
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run(['vvp', '-n', str(binary)], capture_output=True, text=True, timeout=300)
    match = re.search(r'^vectors 512 errors (\d+)$', run.stdout, re.M)
    assert run.returncode == 0 and match, run.stdout + run.stderr
    return int(match.group(1))


# ----------------------------------------------------------------------
# Full and half adders
# ----------------------------------------------------------------------

def test_every_bit_with_carry_in_is_a_bo_fa_1(tmp_path):
    counts, netlist = map_adder('add4_ci', MAP, tmp_path)
    assert counts.get('bo_fa_1') == 4
    assert counts.get('cells') == 4
    assert simulate(netlist, True, tmp_path) == 0


def test_half_adder_bit_is_left_to_the_kit(tmp_path):
    counts, netlist = map_adder('add4', MAP, tmp_path)
    assert counts.get('bo_fa_1') == 3
    assert simulate(netlist, False, tmp_path) == 0


# ----------------------------------------------------------------------
# Planted bug and bad input
# ----------------------------------------------------------------------

def test_swapped_outputs_are_found(tmp_path):
    copy = tmp_path / 'copy'
    (copy / 'yosys').mkdir(parents=True)
    shutil.copy(MAP, copy / 'yosys')
    patch = subprocess.run(['patch', '-p1', '-s', '-i', str(FAULTS / 'swap_adder_map_outputs.patch')],
                           cwd=copy, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    counts, netlist = map_adder('add4_ci', copy / 'yosys' / 'bo_adders_map.v', tmp_path)
    assert counts.get('bo_fa_1') == 4
    assert simulate(netlist, True, tmp_path) > 0


def test_missing_map_fails(tmp_path):
    with pytest.raises(AssertionError):
        map_adder('add4_ci', tmp_path / 'missing.v', tmp_path)


def test_garbled_map_fails(tmp_path):
    garbled = tmp_path / 'garbled.v'
    garbled.write_text(MAP.read_text().replace('endmodule', ''))
    with pytest.raises(AssertionError):
        map_adder('add4_ci', garbled, tmp_path)
