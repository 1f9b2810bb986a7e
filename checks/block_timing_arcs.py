#!/usr/bin/env python3
# ======================================================================
# block_timing_arcs.py  bo_fa_1 arcs on the routed block's worst path
# ======================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'block'))
sys.path.insert(0, str(ROOT / 'checks'))
from project import LIMITS, ProjectError, corner_names  # noqa: E402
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
                                                 f'is timed through {CELL} arcs at every corner.')
    parser.add_argument('reports', nargs='+', help='reports of block/sta.tcl, one per corner')
    parser.add_argument('--limits', type=Path, default=LIMITS,
                        help='limits file whose corners must each have one report')
    options = parser.parse_args(argv)

    findings = []
    try:
        corners = corner_names(options.limits)
    except ProjectError as error:
        print(f'block_timing_arcs: {error}')
        print('block_timing_arcs: FAIL')
        return EXIT_FAIL

    # One report for each corner
    seen = {}
    for path in options.reports:
        try:
            report = read_sta(path)
        except ReportError as error:
            findings.append(str(error))
            continue
        if report.corner not in corners:
            findings.append(f'{path}: corner {report.corner} is not a corner of {options.limits}')
            continue
        if report.corner in seen:
            findings.append(f'{path} and {seen[report.corner].path} are both for {report.corner}')
            continue
        seen[report.corner] = report
    for corner in corners:
        if corner not in seen:
            findings.append(f'no report for corner {corner}')

    # Arcs of the worst path
    for corner in [name for name in corners if name in seen]:
        report = seen[corner]
        try:
            found = findings_of(report)
        except ReportError as error:
            findings.append(str(error))
            continue
        findings += found
        if not found:
            for instance, pin, row in arcs_of(report.worst()):
                print(f'{report.corner}: {instance} {pin} to {row.pin.rpartition("/")[2]} '
                      f'{row.edge} {row.delay * 1000:.1f} ps at {row.cap * 1000:.2f} fF')

    for finding in findings:
        print(f'block_timing_arcs: {finding}')
    if findings:
        print('block_timing_arcs: FAIL')
        return EXIT_FAIL
    print(f'block_timing_arcs: PASS, {len(seen)} corners')
    return EXIT_PASS


if __name__ == '__main__':
    sys.exit(main())
