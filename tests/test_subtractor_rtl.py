# ======================================================================
# test_subtractor_rtl.py  Function of the subtractor RTL of the blocks
# ======================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'block'


def mismatches(source, top, folder):
    binary = folder / 'sim'
    compile_run = subprocess.run(['iverilog', f'-DBLOCK={top}', '-o', str(binary), str(source),
                                  str(CASES / 'tb_sub4.v')], capture_output=True, text=True, timeout=300)
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run(['vvp', '-n', str(binary)], capture_output=True, text=True, timeout=300)
    match = re.search(r'^vectors 256 errors (\d+)$', run.stdout, re.M)
    assert match, run.stdout + run.stderr
    return int(match.group(1))


def test_kitref_rtl_subtracts(tmp_path):
    assert mismatches(ROOT / 'block' / 'kitref' / 'sub4_behav.v', 'sub4_behav', tmp_path) == 0


def test_inline_complement_inverts_the_carry(tmp_path):
    # ~b widens to the 5-bit result before it is inverted, so co comes
    # out as the borrow in every vector.
    assert mismatches(CASES / 'sub4_inline.v', 'sub4_inline', tmp_path) == 256
