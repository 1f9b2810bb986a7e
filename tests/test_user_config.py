# ======================================================================
# test_user_config.py  Tests of the README's ORFS config.mk fragment
# ======================================================================

import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / 'README.md'
CASES = ROOT / 'tests' / 'cases' / 'user_config'
DESIGN = 'user_datapath'

DONT_USE_LINE = re.compile(r'^\s*export\s+DONT_USE_CELLS\s*\+?=.*\bbo_maj3_1\b.*$', re.M)
KEYWORDS = {'module', 'input', 'output', 'inout', 'wire', 'reg', 'assign', 'endmodule'}


def fragment_of(text):
    """Return the one make block of the README's section 2."""
    section = re.search(r'^## 2 [^\n]*\n(.*?)(?=^## |\Z)', text, re.M | re.S)
    assert section, 'README has no section 2'
    blocks = re.findall(r'^```make\n(.*?)^```', section.group(1), re.M | re.S)
    assert len(blocks) == 1, f'section 2 holds {len(blocks)} make blocks, not one'
    return blocks[0]


def cell_counts(netlist):
    """Count the instances of each cell in a flat Yosys netlist."""
    text = netlist.read_text()
    assert re.search(r'^module\s', text, re.M), f'no module in {netlist}'
    counts = Counter()
    for cell in re.findall(r'^\s*([A-Za-z_]\w*)\s+(?:\\\S+|[A-Za-z_]\w*)\s*\(', text, re.M):
        if cell not in KEYWORDS:
            counts[cell] += 1
    assert counts, f'no cell instances in {netlist}'
    return counts


def synthesise(fragment, folder, borrow_root=ROOT, flow_home=None):
    """Run ORFS synthesis of the user datapath with the fragment; return its cell counts."""
    flow_home = os.environ.get('FLOW_HOME') if flow_home is None else flow_home
    assert flow_home, 'FLOW_HOME is not set'
    makefile = Path(flow_home) / 'Makefile'
    assert makefile.is_file(), f'{makefile} is missing'

    config = folder / 'config.mk'
    config.write_text(
        f'export DESIGN_NAME   = {DESIGN}\n'
        f'export PLATFORM      = ihp-sg13g2\n'
        f'export VERILOG_FILES = {CASES / (DESIGN + ".v")}\n'
        f'export SDC_FILE      = {CASES / (DESIGN + ".sdc")}\n\n'
        + fragment)

    # Yosys's abc hangs with a long TMPDIR, and the project's make flags
    # must not reach the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ('MAKEFLAGS', 'MFLAGS', 'MAKELEVEL')}
    environment.update(TMPDIR='/tmp', FLOW_HOME=str(flow_home))
    work = folder / 'work'
    run = subprocess.run(
        ['make', '-f', str(makefile), f'DESIGN_CONFIG={config}', f'WORK_HOME={work}',
         f'BORROW_ROOT={borrow_root}', 'NUM_CORES=1', 'synth'],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-4000:] + run.stderr[-4000:]
    netlist = work / 'results' / 'ihp-sg13g2' / DESIGN / 'base' / '1_2_yosys.v'
    assert netlist.is_file(), f'{netlist} was not written'
    return cell_counts(netlist)


# ----------------------------------------------------------------------
# Fragment as the README gives it
# ----------------------------------------------------------------------

def test_readme_gives_one_fragment_with_the_majority_kept_out():
    fragment = fragment_of(README.read_text())
    assert 'BORROW_ROOT' in fragment
    assert DONT_USE_LINE.search(fragment)


def test_fragment_maps_every_adder_and_no_majority(tmp_path):
    counts = synthesise(fragment_of(README.read_text()), tmp_path)
    assert counts['bo_fa_1'] == 15
    assert counts['bo_ha_1'] == 1
    assert counts['bo_maj3_1'] == 0


def test_without_dont_use_abc_picks_the_majority_gate(tmp_path):
    fragment, removed = DONT_USE_LINE.subn('', fragment_of(README.read_text()))
    assert removed == 1
    counts = synthesise(fragment, tmp_path)
    assert counts['bo_fa_1'] == 15
    assert counts['bo_ha_1'] == 1
    assert counts['bo_maj3_1'] == 8


def test_without_the_map_abc_takes_no_adder(tmp_path):
    fragment, removed = re.subn(r'^\s*export\s+ADDER_MAP_FILE\b.*$', '',
                                fragment_of(README.read_text()), flags=re.M)
    assert removed == 1
    counts = synthesise(fragment, tmp_path)
    assert counts['bo_fa_1'] == 0
    assert counts['bo_ha_1'] == 0
    assert counts['bo_maj3_1'] == 0


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def test_missing_flow_home_fails(tmp_path):
    with pytest.raises(AssertionError, match='FLOW_HOME is not set'):
        synthesise('', tmp_path, flow_home='')


def test_wrong_borrow_root_fails(tmp_path):
    empty = tmp_path / 'empty'
    empty.mkdir()
    fragment = fragment_of(README.read_text())
    with pytest.raises(AssertionError, match=f'No rule to make target .{empty}/'):
        synthesise(fragment, tmp_path, borrow_root=empty)


@pytest.mark.parametrize('text', [
    '# title\n\n## 2 Using\n\nno block here\n\n## 3 Next\n',
    '# title\n\n## 2 Using\n\n```make\nA = 1\n```\n\n```make\nB = 2\n```\n',
    '# title\n\n## 2 Using\n\ntext\n\n## 3 Next\n\n```make\nA = 1\n```\n',
    '# title\n\n## 3 Next\n\n```make\nA = 1\n```\n',
], ids=['none', 'two', 'outside', 'no_section'])
def test_fragment_other_than_one_block_fails(text):
    with pytest.raises(AssertionError):
        fragment_of(text)


def test_netlist_without_cells_fails(tmp_path):
    netlist = tmp_path / 'garbled.v'
    netlist.write_text('module user_datapath(a, y);\n  input a;\n  output y;\n')
    with pytest.raises(AssertionError, match='no cell instances'):
        cell_counts(netlist)
    netlist.write_text('garbled\n')
    with pytest.raises(AssertionError, match='no module'):
        cell_counts(netlist)
