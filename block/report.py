#!/usr/bin/env python3
# ======================================================================
# report.py  Area, delay and leakage of the routed blocks
# ======================================================================

import argparse
import datetime
import os
import re
import subprocess
import sys
import tempfile
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'block'))
sys.path.insert(0, str(ROOT / 'checks'))
from project import ProjectError, cell_names, corner_names  # noqa: E402
from sta_report import (ReportError, read_flow_leakage, read_metric,  # noqa: E402
                        read_netlist, read_sta, read_text)

# Run folder, STA report name and column label
BLOCKS = [
    ('sub4',   'sta',        'bo_sub4, exact chain'),
    ('sub4',   'sta_approx', 'bo_sub4, approximate chain'),
    ('kitref', 'sta',        'kitref'),
    ('mapped', 'sta',        'mapped'),
]
KIT_ONLY = 'kitref'
WHOLE_LIBRARY = 'sub4'
MAPPED = 'mapped'
ADDER_MAP = 'bo_adders_map.v'
MAPPED_CELL = 'bo_fa_1'

# The flow prints its power to three significant digits
FLOW_ROUNDING = 0.01

# Exhaustive bench of bo_sub4 and its output lines
BENCH = ROOT / 'block' / 'tb_sub4.v'
VECTOR = re.compile(r'^vector (\d+) (\d+) (\d+) (\d+) (\d+) (\d+)$')
FINISH = re.compile(r'^.+:\d+: \$finish called at \d+ \(\w+\)$')
VECTORS = 256
LARGEST = 15


class Block:
    pass


def configuration():
    """Corners and library cells of the sign-off configuration."""
    try:
        return corner_names(), cell_names()
    except ProjectError as error:
        raise ReportError(str(error)) from None


# ----------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------

def library_counts(path, instances, cells):
    """Instances of each library cell; a bo_ master outside the library fails."""
    counts = {cell: 0 for cell in cells}
    for name, master in instances.items():
        if not master.startswith('bo_'):
            continue
        if master not in counts:
            raise ReportError(f'{path}: {name} is a {master}, which is not a cell of the library')
        counts[master] += 1
    return counts


# ----------------------------------------------------------------------
# Flow logs
# ----------------------------------------------------------------------

OPENROAD = re.compile(r'^OpenROAD (\S+)')
THREADS = re.compile(r'^\[INFO ORD-0030\] Using (\d+) thread')
LIBERTY = re.compile(r'^read_liberty (\S+)\s*$')
YOSYS = re.compile(r'^Yosys (\S+)')
ABC_LIBERTY = re.compile(r'-liberty (\S+)')
MAP_READ = re.compile(r'Executing Verilog-2005 frontend: (\S+)\s*$')


def first_match(lines, pattern, path, what):
    for line in lines:
        match = pattern.match(line)
        if match:
            return match.group(1)
    raise ReportError(f'{path}: no {what}')


def read_flow_logs(block, logs, first_corner):
    """Tool versions, threads and views of one block's run."""
    report_log = logs / '6_report.log'
    lines = read_text(report_log).splitlines()
    block.openroad = first_match(lines, OPENROAD, report_log, 'OpenROAD version line')
    block.threads = int(first_match(lines, THREADS, report_log, 'thread count'))
    block.report_libs = [match.group(1) for match in map(LIBERTY.match, lines) if match]
    if not block.report_libs:
        raise ReportError(f'{report_log}: the final report reads no Liberty')
    for lib in block.report_libs:
        if first_corner not in Path(lib).name:
            raise ReportError(f'{report_log}: the final report reads {lib}, '
                              f'which is not at {first_corner}')

    yosys_log = logs / '1_2_yosys.log'
    lines = read_text(yosys_log).splitlines()
    block.yosys = first_match(lines, YOSYS, yosys_log, 'Yosys version line')
    block.synthesis_libs = [lib for line in lines if line.startswith('abc ')
                            for lib in ABC_LIBERTY.findall(line)]
    block.adder_map = any(Path(match.group(1)).name == ADDER_MAP
                          for match in map(MAP_READ.search, lines) if match)
    block.finished = datetime.datetime.fromtimestamp((logs / '6_report.json').stat().st_mtime,
                                                     datetime.timezone.utc)


# ----------------------------------------------------------------------
# One block
# ----------------------------------------------------------------------

def read_block(root, name, corners, cells, report='sta'):
    """Figures of one chain of a block's run in ROOT/NAME, timed in REPORT_CORNER.rpt."""
    folder = Path(root) / name
    results = folder / 'results' / 'ihp-sg13g2' / name / 'base'
    logs = folder / 'logs' / 'ihp-sg13g2' / name / 'base'
    reports = folder / 'reports' / 'ihp-sg13g2' / name / 'base'

    block = Block()
    block.name = name
    block.report = report
    netlist_path = results / '6_final.v'
    netlist = read_netlist(netlist_path)
    block.library = library_counts(netlist_path, netlist, cells)
    sta = {corner: read_sta(folder / f'{report}_{corner}.rpt') for corner in corners}

    # The chain must be the same at every corner and in the netlist
    chain = sta[corners[0]].chain
    for corner in corners[1:]:
        if sta[corner].chain != chain:
            raise ReportError(f'{folder}: the chain differs between corners')
    for instance, master in chain.items():
        if netlist.get(instance) != master:
            raise ReportError(f'{netlist_path}: no {master} {instance} of the chain')

    block.instances = len(chain)
    block.cells = {}
    for master in chain.values():
        block.cells[master] = block.cells.get(master, 0) + 1
    block.spares = {instance: master for instance, master in netlist.items() if instance not in chain}
    block.cell_area = sta[corners[0]].cell_area
    block.core_area = read_metric(logs / '6_report.json', 'finish__design__core__area')
    block.delay = {corner: sta[corner].worst().arrival * 1000.0 for corner in corners}
    block.worst = {corner: sta[corner].worst() for corner in corners}
    block.leakage = {corner: sum(sta[corner].leakage[instance] for instance in chain) * 1e12
                     for corner in corners}
    block.flow_leakage = read_flow_leakage(reports / '6_finish.rpt') * 1e12
    read_flow_logs(block, logs, corners[0])

    # Second reading of the typical leakage
    typical = block.leakage[corners[0]]
    if not block.spares and abs(block.flow_leakage - typical) > FLOW_ROUNDING * typical:
        raise ReportError(f'{folder}: chain leakage {typical:.1f} pW and the flow\'s '
                          f'{block.flow_leakage:.1f} pW differ')
    if block.spares and block.flow_leakage < typical * (1.0 - FLOW_ROUNDING):
        raise ReportError(f'{folder}: the flow\'s leakage {block.flow_leakage:.1f} pW is '
                          f'below the chain\'s {typical:.1f} pW')
    return block


def check_blocks(blocks, cells):
    """Library cells and adder map where each block is meant to have them."""
    for block in blocks:
        where = f'block {block.name}'
        if block.name == KIT_ONLY:
            held = [f'{count} {cell}' for cell, count in block.library.items() if count]
            if held:
                raise ReportError(f'{where}: the kit-only reference holds {", ".join(held)}')
            own = [lib for lib in block.synthesis_libs + block.report_libs
                   if Path(lib).name.startswith('bo_')]
            if not block.synthesis_libs:
                raise ReportError(f'{where}: synthesis read no Liberty')
            if own:
                raise ReportError(f'{where}: the kit-only reference reads {", ".join(own)}')
            if block.adder_map:
                raise ReportError(f'{where}: the kit-only reference reads {ADDER_MAP}')
        if block.name == WHOLE_LIBRARY:
            missing = [cell for cell, count in block.library.items() if not count]
            if missing:
                raise ReportError(f'{where}: no instance of {", ".join(missing)}')
        if block.name == MAPPED:
            if not block.library.get(MAPPED_CELL):
                raise ReportError(f'{where}: the adder map placed no {MAPPED_CELL}')
            if not any(Path(lib).name.startswith('bo_') for lib in block.synthesis_libs):
                raise ReportError(f'{where}: synthesis read no Liberty of the library')
            if not block.adder_map:
                raise ReportError(f'{where}: synthesis did not read {ADDER_MAP}')


def read_blocks(root):
    corners, cells = configuration()
    blocks = [read_block(root, name, corners, cells, report) for name, report, _ in BLOCKS]
    check_blocks(blocks, cells)
    return blocks, corners, cells


# ----------------------------------------------------------------------
# Error figures of bo_sub4's chains
# ----------------------------------------------------------------------

def read_vectors(text, where):
    """(a, b, d_exact, co_exact, d_approx, co_approx) of every vector of the bench."""
    vectors = []
    ended = False
    for line in text.splitlines():
        match = VECTOR.match(line)
        if match:
            vectors.append(tuple(int(value) for value in match.groups()))
        elif line == 'end':
            ended = True
        elif not FINISH.match(line):
            raise ReportError(f'{where}: unread line {line!r}')
    if not ended:
        raise ReportError(f'{where}: the bench did not finish')
    if sorted((a, b) for a, b, *_ in vectors) != [(a, b) for a in range(16) for b in range(16)]:
        raise ReportError(f'{where}: {len(vectors)} vectors, expected each of the {VECTORS} once')
    return vectors


def simulate_sub4(netlist, models, kit):
    """Runs the bench on a routed bo_sub4 netlist with the cells' Verilog models."""
    if not Path(models).is_dir():
        raise ReportError(f'{models}: no folder of Verilog models')
    sources = [str(netlist), *map(str, sorted(Path(models).glob('*.v'))),
               str(kit / 'sg13g2_stdcell.v'), str(kit / 'sg13g2_udp.v'), str(BENCH)]
    with tempfile.TemporaryDirectory(prefix='sub4_bench_') as folder:
        binary = Path(folder) / 'bench'
        built = run_tool(['iverilog', '-o', str(binary), *sources], netlist)
        run = run_tool(['vvp', '-n', str(binary)], netlist)
    return read_vectors(run.stdout, f'{netlist} bench')


def run_tool(command, netlist):
    """One simulator step; a missing tool, a time-out or an error fails the report."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f'{netlist}: {command[0]} did not run: {error}') from None
    if done.returncode != 0:
        # The kit's models print many "sorry" lines, which would hide the error
        lines = [line for line in (done.stdout + done.stderr).splitlines()
                 if line.strip() and 'sorry:' not in line]
        raise ReportError(f'{netlist}: {command[0]} failed: {" / ".join(lines[-5:])}')
    return done


def chain_errors(vectors, approximate):
    """ER, NMED and MRED of one chain: R = a - b against R' = 16 co + d - 16."""
    distances = []
    relative = []
    for a, b, d_exact, co_exact, d_approx, co_approx in vectors:
        d, co = (d_approx, co_approx) if approximate else (d_exact, co_exact)
        exact = a - b
        distance = abs(exact - (16 * co + d - 16))
        distances.append(distance)
        if a != b:
            relative.append(distance / abs(exact))
    wrong = sum(1 for distance in distances if distance)
    return {'wrong': wrong, 'vectors': len(vectors), 'er': wrong / len(vectors),
            'nmed': sum(distances) / len(distances) / LARGEST,
            'mred': sum(relative) / len(relative)}


def kit_verilog():
    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root:
        raise ReportError('PDK_ROOT is not set')
    return Path(pdk_root) / 'ihp-sg13g2' / 'libs.ref' / 'sg13g2_stdcell' / 'verilog'


def read_errors(root, models):
    netlist = Path(root) / 'sub4' / 'results' / 'ihp-sg13g2' / 'sub4' / 'base' / '6_final.v'
    if not netlist.is_file():
        raise ReportError(f'{netlist}: missing')
    vectors = simulate_sub4(netlist, models, kit_verilog())
    return {'exact': chain_errors(vectors, False), 'approximate': chain_errors(vectors, True)}


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def wrap(text):
    return textwrap.wrap(text, 78, break_on_hyphens=False)


def listed(words):
    return words[0] if len(words) == 1 else ', '.join(words[:-1]) + ' and ' + words[-1]


def composition(cells):
    return listed([f'{count} {master}' for master, count in sorted(cells.items())])


def single(values, what):
    values = sorted(set(values))
    return values[0] if len(values) == 1 else listed(values) + f' ({what} differ between blocks)'


def run_name(root, blocks):
    commit = subprocess.run(['git', 'describe', '--always', '--dirty'], cwd=Path(root).resolve(),
                            capture_output=True, text=True)
    revision = commit.stdout.strip() if commit.returncode == 0 else 'outside git'
    date = max(block.finished for block in blocks).strftime('%Y-%m-%d')
    threads = single([str(block.threads) for block in blocks], 'thread counts')
    return (f'``make block`` at commit {revision}, finished on {date}, '
            f'{threads} OpenROAD threads per block, '
            f'OpenROAD {single([block.openroad for block in blocks], "versions")}, '
            f'Yosys {single([block.yosys for block in blocks], "versions")}')


def table(blocks, corners, cells):
    header = ['Figure'] + [label for _, _, label in BLOCKS]
    rows = [['Instances'] + [str(block.instances) for block in blocks]]
    for cell in cells:
        rows.append([f'{cell} in the netlist'] + [str(block.library[cell]) for block in blocks])
    rows += [
        ['Cell area (um2)'] + [f'{block.cell_area:.2f}' for block in blocks],
        ['Core area (um2)'] + [f'{block.core_area:.2f}' for block in blocks],
    ]
    for corner in corners:
        rows.append([f'Worst delay, {corner} (ps)'] + [f'{block.delay[corner]:.1f}' for block in blocks])
    for corner in corners:
        rows.append([f'Leakage, {corner} (pW)'] + [f'{block.leakage[corner]:.1f}' for block in blocks])
    rows.append([f'Block leakage in the flow\'s report, {corners[0]} (pW)']
                + [f'{block.flow_leakage:.0f}' for block in blocks])

    lines = ['.. list-table::', '   :header-rows: 1', '']
    for row in [header] + rows:
        lines.append(f'   * - {row[0]}')
        lines.extend(f'     - {cell}' for cell in row[1:])
    return lines


def spare_text(blocks):
    sentences = []
    for block, (_, _, label) in zip(blocks, BLOCKS):
        if not block.spares:
            continue
        sentences.append(f'The column {label} counts {composition(block.cells)}.')
    sub4 = [block for block in blocks if block.name == WHOLE_LIBRARY]
    if sub4:
        shared = set.intersection(*(set(block.spares.items()) for block in sub4))
        spares = listed([f'{instance} ({master})' for instance, master in sorted(shared)])
        sentences.append(f'The spares {spares} are in neither chain.')
    return ' '.join(sentences)


def error_lines(errors):
    lines = [
        '.. list-table::',
        '   :header-rows: 1',
        '',
        '   * - Chain',
        '     - Vectors in error',
        '     - ER',
        '     - NMED',
        '     - MRED',
    ]
    for chain, figures in errors.items():
        lines += [f'   * - {chain}', f'     - {figures["wrong"]} of {figures["vectors"]}',
                  f'     - {figures["er"]:.3f}', f'     - {figures["nmed"]:.3f}',
                  f'     - {figures["mred"]:.3f}']
    return lines


def write_report(blocks, corners, cells, run, errors):
    lines = [
        '.. ======================================================================',
        '.. blocks.rst  Routed subtractor blocks against the kit',
        '.. Generated by block/report.py from the runs of make block. Do not edit.',
        '.. ======================================================================',
        '',
        'Routed blocks',
        '=============',
        '',
        '1 Figures',
        '---------',
        '',
        *wrap(
            'The three blocks compute the same 4-bit a - b, which tests/test_blocks_built.py '
            'simulates over all 256 vectors of each routed netlist. bo_sub4 computes it twice, '
            'in an exact chain and in an approximate chain of bo_fa_ama1_1, whose error '
            'figures are given in Section 3. Each block is placed and routed '
            'by ORFS on ihp-sg13g2 with block/constraint.sdc. '
            f'{spare_text(blocks)} '
            "kitref reads the platform's views alone and is synthesised with the kit's "
            'Liberty only. mapped reads the library\'s views as well and is synthesised '
            f'with yosys/{ADDER_MAP}. '
            f"The rows of {listed(cells)} count every instance in each block's routed "
            'netlist, spares included. The other rows count the timed chain. '
            "Delays are OpenSTA's worst input-to-output arrival on the flow's SPEF, and "
            "leakage is OpenSTA's report_power summed over the chain, both "
            "from block/sta.tcl with one corner's Liberty per run. The last row is the "
            "whole block's leakage in the flow's own final report, which reads the "
            f'Liberty of {corners[0]} only. The figures are listed below.'),
        '',
    ]
    lines += table(blocks, corners, cells)
    lines += [
        '',
        '2 Worst paths',
        '-------------',
        '',
        f'The worst path of each block at {corners[0]} is listed below.',
        '',
        '.. list-table::',
        '   :header-rows: 1',
        '',
        '   * - Block',
        '     - Startpoint',
        '     - Endpoint',
        '     - Cells on the path',
    ]
    for block, (_, _, label) in zip(blocks, BLOCKS):
        worst = block.worst[corners[0]]
        path_cells = [row.cell for row in worst.rows if row.cap is not None and row.cell not in ('in', 'out')]
        lines += [f'   * - {label}', f'     - {worst.startpoint}', f'     - {worst.endpoint}',
                  f'     - {", ".join(path_cells)}']
    lines += [
        '',
        '3 Error figures',
        '---------------',
        '',
        *wrap(
            "bo_sub4's routed netlist is simulated with block/tb_sub4.v over all 256 "
            'pairs of a and b, with the Verilog models of the cells. Each chain computes '
            "R' = 16 co + d - 16 against R = a - b, and the error distance is "
            "ED = \\|R - R'\\|. ER is the share of vectors with ED > 0, NMED the mean ED "
            'over 15, and MRED the mean of ED / \\|R\\| over the 240 vectors with a != b. '
            'The figures of each chain are listed below.'),
        '',
        *error_lines(errors),
        '',
        '4 Run',
        '-----',
        '',
        *wrap(f'The figures come from {run}.'),
        '',
    ]
    return '\n'.join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description='Report the routed blocks.')
    parser.add_argument('root', help='folder that holds one run folder per block')
    parser.add_argument('--out', required=True, help='reStructuredText file to write')
    parser.add_argument('--models', required=True, help='folder of the cells\' Verilog models')
    options = parser.parse_args(arguments)
    try:
        blocks, corners, cells = read_blocks(options.root)
        errors = read_errors(options.root, options.models)
        text = write_report(blocks, corners, cells, run_name(options.root, blocks), errors)
    except ReportError as error:
        print(f'block report: FAIL: {error}', file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f'block report: wrote {options.out}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
