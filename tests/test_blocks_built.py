# ======================================================================
# test_blocks_built.py  Tests of the routed blocks of make block
# ======================================================================

import bisect
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases' / 'block'
BLOCKS = ROOT / 'build' / 'block'
CHECK = ROOT / 'checks' / 'block_timing_arcs.py'

sys.path.insert(0, str(ROOT / 'block'))
import report  # noqa: E402
import sta_report  # noqa: E402

sys.path.insert(0, str(ROOT / 'checks'))
import liberty as reader  # noqa: E402
from project import corner_names  # noqa: E402

CORNERS = corner_names()

pytestmark = pytest.mark.built

# Largest share by which an arc's delay in the block may differ from the
# Liberty table looked up here
ARC_TOLERANCE = 0.02


def results(name):
    return BLOCKS / name / 'results' / 'ihp-sg13g2' / name / 'base'


def kit_folder():
    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root:
        pytest.fail('PDK_ROOT is not set')
    return Path(pdk_root) / 'ihp-sg13g2' / 'libs.ref' / 'sg13g2_stdcell'


# ----------------------------------------------------------------------
# Netlist and function
# ----------------------------------------------------------------------

def test_routed_netlist_holds_every_bo_instance():
    source = (ROOT / 'block' / 'sub4' / 'bo_sub4.v').read_text()
    wanted = dict((name, master) for master, name in
                  re.findall(r'^\s*(bo_\w+)\s+(\w+)\s*\(', source, re.M))
    assert len(wanted) == 10
    routed = sta_report.read_netlist(results('sub4') / '6_final.v')
    for name, master in wanted.items():
        assert routed.get(name) == master, f'{master} {name} is not in the routed netlist'


@pytest.mark.parametrize('name, top, exact', [('sub4', 'bo_sub4', True),
                                              ('kitref', 'sub4_behav', False),
                                              ('mapped', 'sub4_behav', False)])
def test_routed_netlist_subtracts(tmp_path, name, top, exact):
    kit = kit_folder() / 'verilog'
    binary = tmp_path / 'sim'
    defines = [f'-DBLOCK={top}'] + (['-DEXACT_CHAIN'] if exact else [])
    compile_run = subprocess.run(
        ['iverilog', *defines, '-o', str(binary), str(results(name) / '6_final.v'),
         *map(str, sorted((ROOT / 'build' / 'verilog').glob('*.v'))),
         str(kit / 'sg13g2_stdcell.v'), str(kit / 'sg13g2_udp.v'), str(CASES / 'tb_sub4.v')],
        capture_output=True, text=True, timeout=300)
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run(['vvp', '-n', str(binary)], capture_output=True, text=True, timeout=300)
    match = re.search(r'^vectors 256 errors (\d+)$', run.stdout, re.M)
    assert match, run.stdout + run.stderr
    assert int(match.group(1)) == 0, run.stdout


# ----------------------------------------------------------------------
# Approximate chain
# ----------------------------------------------------------------------

def derived_cell(name):
    """Truth table of a cell as models/functions.tcl serves it: (inputs) -> {output: bit}."""
    script = (f'source models/functions.tcl\n'
              f'set cell [functions::cell {name}]\n'
              f'set inputs [dict get $cell inputs]\n'
              f'puts "inputs $inputs"\n'
              f'for {{set row 0}} {{$row < (1 << [llength $inputs])}} {{incr row}} {{\n'
              f'    set values {{}}\n'
              f'    set i [llength $inputs]\n'
              f'    foreach pin $inputs {{\n'
              f'        incr i -1\n'
              f'        dict set values $pin [expr {{($row >> $i) & 1}}]\n'
              f'    }}\n'
              f'    dict for {{output expression}} [dict get $cell outputs] {{\n'
              f'        puts "row $row $output [functions::evaluate $expression $values]"\n'
              f'    }}\n'
              f'}}\n')
    run = subprocess.run(['tclsh'], input=script, capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    inputs = lines[0].split()[1:]
    table = {}
    for line in lines[1:]:
        _, row, output, value = line.split()
        bits = tuple((int(row) >> (len(inputs) - 1 - i)) & 1 for i in range(len(inputs)))
        table.setdefault(bits, {})[output] = int(value)
    assert inputs == ['A', 'B', 'CI'] and len(table) == 8
    return table


def model_chain(table, a, b):
    """d and co of four cells of TABLE computing a + !b + 1."""
    carry = 1
    d = 0
    for bit in range(4):
        outputs = table[((a >> bit) & 1, 1 - ((b >> bit) & 1), carry)]
        d |= outputs['S'] << bit
        carry = outputs['CO']
    return d, carry


def enumerated_errors():
    """ER, NMED and MRED of the AMA1 chain, from S = !(B + A CI) and CO = B + A CI."""
    wrong = 0
    total = 0
    relative = []
    for a in range(16):
        for b in range(16):
            carry, d = 1, 0
            for bit in range(4):
                big_a, big_b = (a >> bit) & 1, 1 - ((b >> bit) & 1)
                carry_out = big_b | (big_a & carry)
                d |= (1 - carry_out) << bit
                carry = carry_out
            distance = abs((a - b) - (16 * carry + d - 16))
            wrong += distance > 0
            total += distance
            if a != b:
                relative.append(distance / abs(a - b))
    return wrong, total / 256 / 15, sum(relative) / len(relative)


@pytest.fixture(scope='module')
def sub4_vectors():
    return report.simulate_sub4(results('sub4') / '6_final.v', ROOT / 'build' / 'verilog', kit_folder() / 'verilog')


def test_exact_chain_subtracts_in_every_vector(sub4_vectors):
    assert len(sub4_vectors) == 256
    for a, b, d_exact, co_exact, _, _ in sub4_vectors:
        assert (d_exact, co_exact) == ((a - b) % 16, int(a >= b)), (a, b)


def test_approximate_chain_equals_the_derived_model(sub4_vectors):
    table = derived_cell('bo_fa_ama1_1')
    for a, b, _, _, d_approx, co_approx in sub4_vectors:
        assert (d_approx, co_approx) == model_chain(table, a, b), (a, b)


def test_chain_error_figures(sub4_vectors):
    figures = report.chain_errors(sub4_vectors, True)
    wrong, nmed, mred = enumerated_errors()
    assert figures['wrong'] == wrong == 201
    assert figures['nmed'] == pytest.approx(nmed, abs=1e-12)
    assert figures['mred'] == pytest.approx(mred, abs=1e-12)
    assert round(figures['nmed'], 3) == 0.290 and round(figures['mred'], 3) == 1.060
    exact = report.chain_errors(sub4_vectors, False)
    assert (exact['wrong'], exact['nmed'], exact['mred']) == (0, 0.0, 0.0)


def test_report_prints_the_chain_error_figures():
    text = (BLOCKS / 'report.rst').read_text()
    assert '   * - approximate\n     - 201 of 256\n     - 0.785\n     - 0.290\n     - 1.060' in text
    assert '   * - exact\n     - 0 of 256\n     - 0.000\n     - 0.000\n     - 0.000' in text


# ----------------------------------------------------------------------
# Timing arcs
# ----------------------------------------------------------------------

def time_sub4(folder, libraries):
    """block/sta.tcl on the routed bo_sub4 at every corner; the report paths."""
    reports = []
    for corner in CORNERS:
        report = folder / f'sta_{corner}.rpt'
        environment = dict(os.environ, STA_RESULTS=str(results('sub4')), STA_CORNER=corner,
                           STA_LIBS=' '.join(str(path) for path in libraries(corner)),
                           STA_OUTPUTS='d_exact* co_exact', STA_CHAIN='*_exact*')
        with report.open('w') as out:
            subprocess.run(['openroad', '-no_init', '-no_splash', '-exit',
                            str(ROOT / 'block' / 'sta.tcl')],
                           env=environment, stdout=out, stderr=subprocess.STDOUT, timeout=300,
                           check=True)
        reports.append(report)
    return reports


def test_block_timed_without_bo_liberty_fails_the_arc_check(tmp_path):
    kit = kit_folder() / 'lib'
    reports = time_sub4(tmp_path, lambda corner: [kit / f'sg13g2_stdcell_{corner}.lib'])
    run = subprocess.run([sys.executable, str(CHECK), *map(str, reports)], capture_output=True, text=True)
    assert run.returncode == 1, run.stdout
    assert 'block_timing_arcs: FAIL' in run.stdout


def test_zero_delay_arcs_fail_in_the_arc_check(tmp_path):
    """Case: bo_fa_1 with its leakage but zero-delay arcs (tests/cases/block/unannotated_fa.lib).

    The reports read whole, power rows included, so the fault can only be
    found by the arc check itself, not by the report reader.
    """
    kit = kit_folder() / 'lib'
    reports = time_sub4(tmp_path, lambda corner: [kit / f'sg13g2_stdcell_{corner}.lib',
                                                  CASES / 'unannotated_fa.lib'])
    for report in reports:
        read = sta_report.read_sta(report)
        assert read.leakage['fa_exact1'] > 0.0
    run = subprocess.run([sys.executable, str(CHECK), *map(str, reports)], capture_output=True, text=True)
    assert run.returncode == 1, run.stdout
    # Every bo_fa_1 arc on each corner's worst path is named
    for corner, report in zip(CORNERS, reports):
        rows = sta_report.read_sta(report).worst().rows
        arcs = [f'sta_{corner}.rpt: {row.pin.partition("/")[0]} {previous.pin.rpartition("/")[2]} '
                f'to {row.pin} has delay 0.0 ns'
                for previous, row in zip(rows, rows[1:]) if row.cell == 'bo_fa_1' and row.cap is not None]
        assert arcs
        for arc in arcs:
            assert arc in run.stdout
    assert 'no leakage' not in run.stdout
    assert 'no report for corner' not in run.stdout


def interpolate(table, slew, load):
    """Bilinear lookup, straight past the grid's edges, as OpenSTA does."""
    def segment(axis, value):
        low = max(0, min(len(axis) - 2, bisect.bisect_right(axis, value) - 1))
        return low, (value - axis[low]) / (axis[low + 1] - axis[low])

    i, u = segment(table.index_1, slew)
    j, w = segment(table.index_2, load)
    values = table.values
    return ((1 - u) * (1 - w) * values[i][j] + u * (1 - w) * values[i + 1][j]
            + (1 - u) * w * values[i][j + 1] + u * w * values[i + 1][j + 1])


def liberty_delay(cell, input_row, output_row, swap_edge=False):
    """Slowest table delay of the arc's groups at the block's slew and load."""
    related = input_row.pin.rpartition('/')[2]
    output = reader.only(cell, 'pin', output_row.pin.rpartition('/')[2])
    rising = (output_row.edge == '^') != swap_edge
    same_edge = input_row.edge == output_row.edge
    delays = []
    for group in reader.children(output, 'timing'):
        if reader.text(group, 'related_pin') != related:
            continue
        if (reader.text(group, 'timing_sense') == 'positive_unate') != same_edge:
            continue
        table = reader.table(group, 'cell_rise' if rising else 'cell_fall')
        delays.append(interpolate(table, input_row.slew, output_row.cap))
    assert delays, f'no timing group of {related} to {output_row.pin} in the Liberty'
    return max(delays)


@pytest.mark.parametrize('corner', CORNERS)
def test_chain_delay_against_liberty_lookup(corner):
    library = reader.read_liberty(ROOT / 'build' / 'lib' / f'bo_stdcell_{corner}.lib')
    cell = reader.only(library, 'cell', 'bo_fa_1')
    worst = sta_report.read_sta(BLOCKS / 'sub4' / f'sta_{corner}.rpt').worst()

    block_sum = lookup_sum = 0.0
    swapped_apart = False
    for previous, row in zip(worst.rows, worst.rows[1:]):
        if row.cell != 'bo_fa_1' or row.cap is None:
            continue
        lookup = liberty_delay(cell, previous, row)
        assert row.delay == pytest.approx(lookup, rel=ARC_TOLERANCE), row.pin
        block_sum += row.delay
        lookup_sum += lookup
        swapped = liberty_delay(cell, previous, row, swap_edge=True)
        swapped_apart |= abs(swapped - row.delay) > ARC_TOLERANCE * row.delay

    assert block_sum > 0.0
    assert block_sum == pytest.approx(lookup_sum, rel=ARC_TOLERANCE)
    # The tolerance must tell the arcs' edges apart
    assert swapped_apart
