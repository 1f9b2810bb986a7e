#!/usr/bin/env python3
# ======================================================================
# block_timing_arcs.py  bo_fa_1 arcs on the routed block's worst path
# ======================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'block'))
from sta_report import ReportError, read_sta  # noqa: E402

CELL = 'bo_fa_1'

EXIT_PASS = 0
EXIT_FAIL = 1


def arcs_of(path, cell=CELL):
    """(instance, input pin, output row) for each arc of CELL on a path."""
    arcs = []
    previous = None
    for row in path.rows:
        if row.cell == cell and row.cap is not None:
            instance, _, output = row.pin.rpartition('/')
            if previous is None or previous.cell != cell or not previous.pin.startswith(instance + '/'):
                raise ReportError(f'{path.endpoint}: {row.pin} has no input pin of {instance} before it')
            arcs.append((instance, previous.pin.rpartition('/')[2], row))
        previous = row
    return arcs


def findings_of(report):
    """Reasons why the worst path fails, empty when it passes."""
    worst = report.worst()
    arcs = arcs_of(worst)
    if not arcs:
        return [f'{report.path}: the worst path, {worst.startpoint} to {worst.endpoint}, '
                f'passes no {CELL}']
    findings = []
    for instance, pin, row in arcs:
        if row.delay <= 0.0 or row.slew <= 0.0:
            findings.append(f'{report.path}: {instance} {pin} to {row.pin} has delay '
                            f'{row.delay} ns and slew {row.slew} ns')
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description=f'Check that the worst path of a routed block '
                                                 f'is timed through {CELL} arcs.')
    parser.add_argument('reports', nargs='+', help='reports of block/sta.tcl, one per corner')
    options = parser.parse_args(argv)

    findings = []
    for path in options.reports:
        try:
            report = read_sta(path)
            found = findings_of(report)
        except ReportError as error:
            findings.append(str(error))
            continue
        findings += found
        if not found:
            worst = report.worst()
            for instance, pin, row in arcs_of(worst):
                print(f'{report.corner}: {instance} {pin} to {row.pin.rpartition("/")[2]} '
                      f'{row.edge} {row.delay * 1000:.1f} ps at {row.cap * 1000:.2f} fF')

    for finding in findings:
        print(f'block_timing_arcs: {finding}')
    if findings:
        print('block_timing_arcs: FAIL')
        return EXIT_FAIL
    print(f'block_timing_arcs: PASS, {len(options.reports)} reports')
    return EXIT_PASS


if __name__ == '__main__':
    sys.exit(main())
