#!/usr/bin/env python3
# ======================================================================
# project.py  Corners and cells of the sign-off configuration
# ======================================================================

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / 'signoff' / 'bo_stdcell.limits.toml'
CONFIG = ROOT / 'signoff' / 'bo_stdcell.toml'


class ProjectError(Exception):
    """A configuration file is missing or cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ProjectError(f'{path} is missing')
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProjectError(f'{path}: {error}') from None


def read_limits(path=LIMITS):
    """Kit name and corners, in file order, of the limits file."""
    limits = read_toml(path)
    corners = {}
    for entry in limits.get('corner', []):
        try:
            corner = Corner(entry['name'], entry['process'], float(entry['vdd']),
                            float(entry['temp']), entry.get('res', 'typ'),
                            entry.get('cap', 'typ'), entry.get('hbt', 'typ'))
        except (KeyError, TypeError, ValueError) as error:
            raise ProjectError(f'{path}: corner {entry} is incomplete ({error})') from None
        if corner.name in corners:
            raise ProjectError(f'{path}: corner {corner.name} is given twice')
        corners[corner.name] = corner
    if not isinstance(limits.get('kit'), str) or not corners:
        raise ProjectError(f'{path} holds no kit or no [[corner]]')
    return limits['kit'], corners


def corner_names(path=LIMITS):
    return list(read_limits(path)[1])


def cell_names(path=CONFIG):
    """Cells of the [library] section of the sign-off configuration."""
    config = read_toml(path)
    cells = config.get('library', {}).get('cells')
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise ProjectError(f'{path}: [library] cells is missing or not a list of names')
    if len(set(cells)) != len(cells):
        raise ProjectError(f'{path}: [library] cells names a cell twice')
    return cells


# ----------------------------------------------------------------------
# Command line, for the Makefile
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description='Print the corners or cells of the sign-off configuration.')
    parser.add_argument('what', choices=['corners', 'cells'])
    parser.add_argument('--limits', type=Path, default=LIMITS)
    parser.add_argument('--config', type=Path, default=CONFIG)
    options = parser.parse_args(argv)
    try:
        names = corner_names(options.limits) if options.what == 'corners' else cell_names(options.config)
    except ProjectError as error:
        print(f'project: {error}', file=sys.stderr)
        return 1
    print(' '.join(names))
    return 0


if __name__ == '__main__':
    sys.exit(main())
