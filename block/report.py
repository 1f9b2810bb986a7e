#!/usr/bin/env python3
# ======================================================================
# report.py  Area, delay and leakage of the routed blocks
# ======================================================================

import argparse
import datetime
import os
import subprocess
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sta_report import (ReportError, read_flow_leakage, read_metric,  # noqa: E402
                        read_netlist, read_sta)

CORNERS = ['typ_1p20V_25C', 'slow_1p08V_125C']
BLOCKS = [
    ('sub4', 'bo_sub4, exact chain', 'the four bo_fa_1, four sg13g2_inv_1 and the tie cell'),
    ('kitref', 'kitref', 'sg13g2_stdcell alone'),
    ('mapped', 'mapped', 'with yosys/bo_adders_map.v'),
]

# The flow prints its power to three significant digits
FLOW_ROUNDING = 0.01


class Block:
    pass


def read_block(root, name):
    """Figures of one block's run in ROOT/NAME."""
    folder = Path(root) / name
    results = folder / 'results' / 'ihp-sg13g2' / name / 'base'
    logs = folder / 'logs' / 'ihp-sg13g2' / name / 'base'
    reports = folder / 'reports' / 'ihp-sg13g2' / name / 'base'

    block = Block()
    block.name = name
    netlist = read_netlist(results / '6_final.v')
    sta = {corner: read_sta(folder / f'sta_{corner}.rpt') for corner in CORNERS}

    # The chain must be the same at both corners and in the netlist
    chain = sta[CORNERS[0]].chain
    for corner in CORNERS[1:]:
        if sta[corner].chain != chain:
            raise ReportError(f'{folder}: the chain differs between corners')
    for instance, master in chain.items():
        if netlist.get(instance) != master:
            raise ReportError(f'{results / "6_final.v"}: no {master} {instance} of the chain')

    block.instances = len(chain)
    block.cells = {}
    for master in chain.values():
        block.cells[master] = block.cells.get(master, 0) + 1
    block.cell_area = sta[CORNERS[0]].cell_area
    block.core_area = read_metric(logs / '6_report.json', 'finish__design__core__area')
    block.delay = {corner: sta[corner].worst().arrival * 1000.0 for corner in CORNERS}
    block.worst = {corner: sta[corner].worst() for corner in CORNERS}
    block.leakage = {corner: sum(sta[corner].leakage[instance] for instance in chain) * 1e12
                     for corner in CORNERS}
    block.flow_leakage = read_flow_leakage(reports / '6_finish.rpt') * 1e12

    # Second reading of the typical leakage
    whole = len(chain) == len(netlist)
    typical = block.leakage[CORNERS[0]]
    if whole and abs(block.flow_leakage - typical) > FLOW_ROUNDING * typical:
        raise ReportError(f'{folder}: chain leakage {typical:.1f} pW and the flow\'s '
                          f'{block.flow_leakage:.1f} pW differ')
    if not whole and block.flow_leakage < typical * (1.0 - FLOW_ROUNDING):
        raise ReportError(f'{folder}: the flow\'s leakage {block.flow_leakage:.1f} pW is '
                          f'below the chain\'s {typical:.1f} pW')
    return block


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def wrap(text):
    return textwrap.wrap(text, 78, break_on_hyphens=False)


def tool_version(command):
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f'{command[0]}: {error}') from None
    words = (run.stdout + run.stderr).split()
    if run.returncode != 0 or not words:
        raise ReportError(f'{command[0]}: no version')
    return ' '.join(words[:2]) if words[0] == 'Yosys' else words[0]


def run_name(root):
    commit = subprocess.run(['git', 'describe', '--always', '--dirty'], cwd=Path(root).resolve(),
                            capture_output=True, text=True)
    revision = commit.stdout.strip() if commit.returncode == 0 else 'outside git'
    date = datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d')
    return (f'``make block`` at commit {revision} on {date}, {os.cpu_count()} cores, '
            f'OpenROAD {tool_version(["openroad", "-version"])}, '
            f'{tool_version(["yosys", "-V"])}')


def table(blocks):
    header = ['Figure'] + [label for _, label, _ in BLOCKS]
    rows = [
        ['Instances'] + [str(block.instances) for block in blocks],
        ['bo_fa_1 instances'] + [str(block.cells.get('bo_fa_1', 0)) for block in blocks],
        ['Cell area (um2)'] + [f'{block.cell_area:.2f}' for block in blocks],
        ['Core area (um2)'] + [f'{block.core_area:.2f}' for block in blocks],
    ]
    for corner in CORNERS:
        rows.append([f'Worst delay, {corner} (ps)'] + [f'{block.delay[corner]:.1f}' for block in blocks])
    for corner in CORNERS:
        rows.append([f'Leakage, {corner} (pW)'] + [f'{block.leakage[corner]:.1f}' for block in blocks])
    rows.append(['Block leakage in the flow\'s report, typ (pW)']
                + [f'{block.flow_leakage:.0f}' for block in blocks])

    lines = ['.. list-table::', '   :header-rows: 1', '']
    for row in [header] + rows:
        lines.append(f'   * - {row[0]}')
        lines.extend(f'     - {cell}' for cell in row[1:])
    return lines


def write_report(blocks, run):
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
            'The three blocks compute the same 4-bit a - b, each placed and routed by '
            'ORFS on ihp-sg13g2 with block/constraint.sdc. bo_sub4 is counted without its '
            f'spare bo_maj3_1, so its column is the exact chain alone: {BLOCKS[0][2]}. '
            f'kitref is synthesised onto {BLOCKS[1][2]} and mapped {BLOCKS[2][2]}. '
            "Delays are OpenSTA's worst input-to-output arrival on the flow's SPEF, and "
            "leakage is OpenSTA's report_power summed over the counted instances, both "
            "from block/sta.tcl with one corner's Liberty per run. The last row is the "
            "whole block's leakage in the flow's own final report, typical corner only. "
            'The figures are listed below.'),
        '',
    ]
    lines += table(blocks)
    lines += [
        '',
        '2 Worst paths',
        '-------------',
        '',
        'The worst path of each block at the typical corner is listed below.',
        '',
        '.. list-table::',
        '   :header-rows: 1',
        '',
        '   * - Block',
        '     - Startpoint',
        '     - Endpoint',
        '     - Cells on the path',
    ]
    for block, (_, label, _) in zip(blocks, BLOCKS):
        worst = block.worst[CORNERS[0]]
        cells = [row.cell for row in worst.rows if row.cap is not None and row.cell not in ('in', 'out')]
        lines += [f'   * - {label}', f'     - {worst.startpoint}', f'     - {worst.endpoint}',
                  f'     - {", ".join(cells)}']
    lines += [
        '',
        '3 Run',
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
    options = parser.parse_args(arguments)
    try:
        blocks = [read_block(options.root, name) for name, _, _ in BLOCKS]
        text = write_report(blocks, run_name(options.root))
    except ReportError as error:
        print(f'block report: FAIL: {error}', file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f'block report: wrote {options.out}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
