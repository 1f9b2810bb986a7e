#!/usr/bin/env python3
# ======================================================================
# standby.py  bo_fa_1 leakage against kit-cell full adders
# ======================================================================

import argparse
import os
import re
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / 'checks'))
sys.path.insert(0, str(HERE))

import candidates  # noqa: E402
import leakage_states as leakage  # noqa: E402
import liberty as reader  # noqa: E402
import project  # noqa: E402
from candidates import CandidateError  # noqa: E402
from liberty import LibertyError  # noqa: E402
from project import ProjectError  # noqa: E402

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

CELL         = 'bo_fa_1'
INPUTS       = ['A', 'B', 'CI']
OUTPUTS      = ['CO', 'S']
FIGURE       = 'fa_states_below_kit'
LEVEL_SHARE  = 0.10
MAX_JOBS     = 3

SECOND_CELL      = 'sg13g2_nand2_1'
SECOND_INPUTS    = ['A', 'B']
SECOND_OUTPUTS   = ['Y']
SECOND_CORNER    = 'typ_1p20V_25C'
SECOND_TOLERANCE = 0.15

EXIT_PASS    = 0
EXIT_FAIL    = 1
EXIT_NOT_RUN = 2


class StandbyError(Exception):
    """The bench could not run."""


NOT_RUN = (StandbyError, CandidateError, leakage.CheckError, LibertyError, ProjectError, OSError)


@dataclass
class Circuit:
    name: str
    cell: str
    netlist: Path
    inputs: list
    outputs: list


# ----------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------

def full_adder(state):
    a, b, ci = state
    return {'CO': int(a + b + ci >= 2), 'S': (a + b + ci) % 2}


def nand2(state):
    return {'Y': int(not (state[0] and state[1]))}


def function_misses(circuit, corner, levels, function):
    """Outputs that are not at the expected rail, state by state."""
    misses = []
    for state in leakage.all_states(circuit.inputs):
        if state not in levels:
            misses.append(f'{circuit.name} at {corner.name}: no output levels in state '
                          f'{bits(state)}')
            continue
        for output, expected in function(state).items():
            volts = levels[state][output]
            target = expected * corner.vdd
            if abs(volts - target) > LEVEL_SHARE * corner.vdd:
                misses.append(f'{circuit.name} at {corner.name}: {output} is {volts:.3f} V in '
                              f'state {" ".join(circuit.inputs)} {bits(state)}, '
                              f'expected {expected}')
    return misses


def bits(state):
    return ' '.join(str(bit) for bit in state)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

LEVEL_LINE = re.compile(r'^level\s+([01]+)((?:\s+\S+)+)\s*$')


def deck_text(circuit, corner, models, header=None):
    """The leakage check's deck, which also prints the output levels.

    Under signoff the model lines come from its header, so the corner
    that signoff simulates is the one that the deck loads.
    """
    ports = leakage.subckt_ports(circuit.netlist, circuit.cell)
    text = leakage.deck_text(circuit.cell, circuit.inputs, ports, corner, circuit.netlist, models)
    lines = text.splitlines()

    if header is not None:
        block = leakage.model_lines(models, corner)
        start = next((index for index in range(len(lines))
                      if lines[index:index + len(block)] == block), None)
        if start is None:
            raise StandbyError(f'{circuit.name}: no model lines in the leakage deck')
        lines[start:start + len(block)] = [f'.include {Path(header).resolve()}']

    # Output levels after each leakage line
    result = []
    for line in lines:
        result.append(line)
        found = re.fullmatch(r'echo leak ([01]+) \$&leak', line)
        if found:
            for output in circuit.outputs:
                result.append(f'let level_{output.lower()} = v(open_{output.lower()})')
            levels = ' '.join(f'$&level_{output.lower()}' for output in circuit.outputs)
            result.append(f'echo level {found.group(1)} {levels}')
    return '\n'.join(result) + '\n'


def parse_levels(text, circuit, deck):
    """Output voltages per state from the "level" lines of a run."""
    results = {}
    for line in text.splitlines():
        if not line.startswith('level'):
            continue
        match = LEVEL_LINE.match(line)
        values = match.group(2).split() if match else []
        if match is None or len(match.group(1)) != len(circuit.inputs) \
                or len(values) != len(circuit.outputs):
            raise StandbyError(f'{deck}: unparsed line {line!r}')
        try:
            volts = [float(value) for value in values]
        except ValueError:
            raise StandbyError(f'{deck}: unparsed line {line!r}') from None
        state = tuple(int(bit) for bit in match.group(1))
        if state in results:
            raise StandbyError(f'{deck}: state {bits(state)} is printed twice')
        results[state] = dict(zip(circuit.outputs, volts))
    missing = [bits(state) for state in leakage.all_states(circuit.inputs) if state not in results]
    if missing:
        raise StandbyError(f'{deck}: no output levels for {"; ".join(missing)}')
    return results


def solve(circuit, corner, folder, kit, header=None):
    """Leakage (pW) and output levels (V) of each input state."""
    if not Path(circuit.netlist).is_file():
        raise StandbyError(f'netlist {circuit.netlist} of {circuit.name} is missing')
    output, deck = leakage.run_deck(
        circuit.name, lambda models: deck_text(circuit, corner, models, header), folder, kit,
        printed=('leak', 'level'))
    return (leakage.parse_output(output, circuit.inputs, deck),
            parse_levels(output, circuit, deck))


def solve_all(circuits, corner, folder, kit, header=None, jobs=1):
    missing = [f'netlist {circuit.netlist} of {circuit.name} is missing'
               for circuit in circuits if not Path(circuit.netlist).is_file()]
    if missing:
        raise StandbyError('; '.join(missing))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(solve, circuit, corner, Path(folder) / circuit.name, kit, header)
                   for circuit in circuits]
    return [future.result() for future in futures]


# ----------------------------------------------------------------------
# Least count
# ----------------------------------------------------------------------

STATES = leakage.all_states(INPUTS)


def check_states(name, values):
    missing = [bits(state) for state in STATES if state not in values]
    if missing:
        raise StandbyError(f'{name}: no leakage in state {"; ".join(missing)}')


def least_count(own, others):
    """States below each candidate, the least count and every missed state.

    A state counts only where bo_fa_1 is strictly below, so an equal value
    is a miss.
    """
    check_states(CELL, own)
    if not others:
        raise StandbyError('no candidate to compare with')
    counts, misses = {}, []
    for name, values in others.items():
        check_states(name, values)
        counts[name] = sum(own[state] < values[state] for state in STATES)
        misses += [(name, state) for state in STATES if not own[state] < values[state]]
    return counts, min(counts.values()), misses


# ----------------------------------------------------------------------
# Second method
# ----------------------------------------------------------------------

def kit_liberty(corner):
    if not os.environ.get('PDK_ROOT'):
        raise StandbyError('PDK_ROOT is not set')
    path = (Path(os.environ['PDK_ROOT']) / candidates.KIT / 'libs.ref' / 'sg13g2_stdcell' / 'lib'
            / f'sg13g2_stdcell_{corner.name}.lib')
    if not path.is_file():
        raise StandbyError(f'the kit Liberty {path} is missing')
    return path


def liberty_leakage(path, cell, inputs, function):
    """Leakage (pW) of each input state from a Liberty file."""
    library = reader.read_liberty(path)
    unit = reader.text(library, 'leakage_power_unit').replace(' ', '')
    if unit != '1pW':
        raise StandbyError(f'{path}: leakage_power_unit {unit}, where 1pW is read')
    group = reader.only(library, 'cell', cell)
    result = {}
    for state in leakage.all_states(inputs):
        levels = dict(zip(inputs, state), **function(state))
        found = [reader.number(power, 'value') for power in reader.children(group, 'leakage_power')
                 if 'when' in power.attributes
                 and reader.evaluate(reader.text(power, 'when'), levels, power.where())]
        if len(found) != 1:
            raise StandbyError(f'{path}: {len(found)} leakage groups of {cell} hold in state '
                               f'{bits(state)}')
        result[state] = found[0]
    return result


def second_rows(simulated, reference, tolerance=SECOND_TOLERANCE):
    """State, bench, Liberty, error and whether it lies within the bound."""
    rows = []
    for state, expected in reference.items():
        if state not in simulated:
            raise StandbyError(f'no simulated leakage in state {bits(state)}')
        error = simulated[state] / expected - 1
        rows.append((state, simulated[state], expected, error, abs(error) <= tolerance))
    return rows


# ----------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------

def print_table(corner, own, others, counts, misses):
    names = list(others)
    print(f'Leakage in pW at {corner.name}, power from every source (supply and inputs held high)')
    print(f'{"A B CI":8s} {CELL:>10s}' + ''.join(f' {name:>16s}' for name in names))
    for state in STATES:
        cells = []
        for name in names:
            verdict = 'below' if own[state] < others[name][state] else 'MISS'
            cells.append(f' {others[name][state]:10.2f} {verdict:>5s}')
        print(f'{bits(state):8s} {own[state]:10.2f}' + ''.join(cells))
    total = f'of {len(STATES)}'
    print(f'{"below":8s} {"":10s}' + ''.join(f' {counts[name]:>10d} {total:>5s}' for name in names))
    print()
    for name, state in misses:
        print(f'missed at {corner.name}: candidate {name}, state A B CI {bits(state)}, '
              f'{CELL} {own[state]:.2f} pW against {others[name][state]:.2f} pW')
    if not misses:
        print(f'no missed state at {corner.name}')


def compare(corner, own, others):
    """Print the table and the missed states, and return the least count."""
    counts, least, misses = least_count(own, others)
    print_table(corner, own, others, counts, misses)
    return least


def print_second(corner, rows):
    print(f'Second method at {corner.name}: {SECOND_CELL} by this deck against the kit Liberty, '
          f'bound {SECOND_TOLERANCE:.0%}')
    print(f'{"A B":8s} {"bench":>10s} {"Liberty":>10s} {"error":>8s}')
    for state, simulated, expected, error, good in rows:
        print(f'{bits(state):8s} {simulated:10.2f} {expected:10.2f} {error:+8.1%} '
              f'{"pass" if good else "MISS"}')


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def read_corner(name, limits):
    kit, corners = project.read_limits(limits)
    if kit != candidates.KIT:
        raise StandbyError(f'{limits} names the kit {kit}, where the bench knows '
                           f'{candidates.KIT} only')
    if name not in corners:
        raise StandbyError(f'corner {name} is not a [[corner]] of {limits} '
                           f'(known: {", ".join(corners)})')
    corner = corners[name]

    # signoff's own values of the corner, when it runs the bench
    for key, value in (('SIGNOFF_VDD', corner.vdd), ('SIGNOFF_TEMP', corner.temp)):
        given = os.environ.get(key)
        if given is None:
            continue
        try:
            same = abs(float(given) - value) < 1e-9
        except ValueError:
            raise StandbyError(f'{key} {given!r} is not a number') from None
        if not same:
            raise StandbyError(f'{key} is {given}, and corner {name} has {value:g}')
    return kit, corner


def build_candidates(folder):
    """Yosys netlist of (c), extracted kit cells and one netlist per candidate."""
    folder = Path(folder)
    candidates.synthesize(folder)
    cells = {name: candidates.kit_cells(name, folder) for name in candidates.CANDIDATES}
    needed = sorted({cell for names in cells.values() for cell in names} | {SECOND_CELL})

    netlists = folder / 'extracted'
    for path in (netlists, folder / 'extract'):
        if path.exists():
            shutil.rmtree(path)
    candidates.extract(needed, netlists, folder / 'extract')

    circuits = []
    for name in candidates.CANDIDATES:
        text = candidates.subckt(name, folder, netlists)
        includes = [f'.include {(netlists / f"{cell}.spice").resolve()}' for cell in cells[name]]
        path = folder / 'candidates' / f'{candidates.subckt_name(name)}.spice'
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f'* candidate {name}: {candidates.CANDIDATES[name]}\n'
                        + '\n'.join(includes) + '\n' + text)
        circuits.append(Circuit(candidates.subckt_name(name), candidates.subckt_name(name), path,
                                INPUTS, OUTPUTS))
    second = Circuit(SECOND_CELL, SECOND_CELL, netlists / f'{SECOND_CELL}.spice',
                     SECOND_INPUTS, SECOND_OUTPUTS)
    return circuits, second


def mapped_cells(folder):
    return [cell for _, cell, _ in candidates.read_mapped(candidates.mapped_path(folder))]


def arguments(argv):
    parser = argparse.ArgumentParser(description='bo_fa_1 standby against kit-cell full adders')
    parser.add_argument('--corner', default=os.environ.get('SIGNOFF_CORNER'))
    parser.add_argument('--netlist', type=Path, default=os.environ.get('SIGNOFF_NETLIST'))
    parser.add_argument('--out', type=Path, default=os.environ.get('SIGNOFF_DIR'))
    parser.add_argument('--limits', type=Path, default=project.LIMITS)
    parser.add_argument('--jobs', type=int, default=1)
    options = parser.parse_args(argv)
    if options.corner is None or options.netlist is None:
        parser.error('--corner and --netlist are needed outside signoff')
    if not 1 <= options.jobs <= MAX_JOBS:
        parser.error(f'--jobs must be 1 to {MAX_JOBS}')
    if options.out is None:
        options.out = ROOT / 'build' / 'standby' / options.corner
    return options


def run(options):
    header = os.environ.get('SIGNOFF_HEADER')
    if header is not None and not Path(header).is_file():
        raise StandbyError(f'SIGNOFF_HEADER {header} is missing')
    kit, corner = read_corner(options.corner, options.limits)
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    if not options.netlist.is_file():
        raise StandbyError(f'extracted netlist {options.netlist} is missing')

    # Candidates, then every circuit at one operating point per state
    others, second = build_candidates(folder)
    print(f'candidate c, mapped by Yosys and ABC: {" ".join(mapped_cells(folder))}')
    own = Circuit(CELL, CELL, options.netlist.resolve(), INPUTS, OUTPUTS)
    circuits = [own, *others] + ([second] if corner.name == SECOND_CORNER else [])
    results = solve_all(circuits, corner, folder / 'op', kit, header, options.jobs)
    found = {circuit.name: result for circuit, result in zip(circuits, results)}

    # Function before leakage
    wrong = []
    for circuit in circuits:
        function = nand2 if circuit is second else full_adder
        wrong += function_misses(circuit, corner, found[circuit.name][1], function)
    if wrong:
        return wrong, None

    # Least count and the table
    leak = {name: values for name, (values, _) in found.items()}
    print(f'function check pass: {", ".join(found)}, every state, {corner.name}')
    print()
    least = compare(corner, leak[CELL], {circuit.name: leak[circuit.name] for circuit in others})
    print()

    # The second method is held to its bound by the tests, where a listed
    # miss stands, so here it is printed and gates nothing.
    if corner.name == SECOND_CORNER:
        reference = liberty_leakage(kit_liberty(corner), SECOND_CELL, SECOND_INPUTS, nand2)
        print_second(corner, second_rows(leak[SECOND_CELL], reference))
        print()
    return [], least


def main(argv=None):
    options = arguments(argv)
    try:
        wrong, least = run(options)
    except NOT_RUN as error:
        print(f'standby: FAIL could not run: {error}')
        return EXIT_NOT_RUN
    if wrong:
        for line in wrong:
            print(line)
        print(f'standby: FAIL function check, {len(wrong)} wrong outputs')
        return EXIT_FAIL
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f'cpu {children.ru_utime + children.ru_stime:.1f} s in ngspice, yosys and signoff '
          f'extract, {own.ru_utime + own.ru_stime:.1f} s in the bench')
    print(f'{FIGURE} = {least}')
    return EXIT_PASS


if __name__ == '__main__':
    sys.exit(main())
