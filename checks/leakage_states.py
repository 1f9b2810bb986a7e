#!/usr/bin/env python3
# ======================================================================
# leakage_states.py  Liberty leakage per input state against ngspice
# ======================================================================

import argparse
import concurrent.futures
import itertools
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty as reader  # noqa: E402
import project  # noqa: E402
from liberty import LibertyError  # noqa: E402
from project import ProjectError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

RELATIVE_TOLERANCE = 0.02
FLOOR_PW           = 1.0
MEAN_TOLERANCE     = 0.001
LIBRARY_PREFIX     = 'bo_stdcell_'

# RUN_LIMIT (seconds) only guards against a hung ngspice. A run that
# reaches it fails the check like any other run that gives no number.
RUN_LIMIT = 600

# Exit status, 2 when the check could not run
EXIT_PASS    = 0
EXIT_FAIL    = 1
EXIT_NOT_RUN = 2

UNIT_FORM  = re.compile(r'^(1|10|100)([munpf]?)W$')
UNIT_SCALE = {'': 1e12, 'm': 1e9, 'u': 1e6, 'n': 1e3, 'p': 1.0, 'f': 1e-3}


class CheckError(Exception):
    """The check could not run."""


NOT_RUN = (CheckError, LibertyError, ProjectError)


# ----------------------------------------------------------------------
# Liberty contents
# ----------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    line: int
    inputs: list
    leakage: dict
    cell_leakage: float | None


@dataclass
class Library:
    path: Path
    name: str
    nom_voltage: float
    nom_temperature: float
    cells: list


def state_label(inputs, state):
    return ' '.join(f'{pin}={bit}' for pin, bit in zip(inputs, state))


def all_states(inputs):
    return list(itertools.product((0, 1), repeat=len(inputs)))


def when_states(when, inputs, where):
    """States of the inputs that a conjunction of literals covers."""
    fixed = {}
    for literal in when.split('&'):
        literal = literal.strip()
        match = re.fullmatch(r'(!?)\s*([A-Za-z_][A-Za-z0-9_]*)', literal)
        if match is None:
            raise LibertyError(f'{where}: when "{when}" is not a conjunction of pin literals')
        pin = match.group(2)
        if pin not in inputs:
            raise LibertyError(f'{where}: when "{when}" names {pin}, which is no input of the cell')
        if pin in fixed:
            raise LibertyError(f'{where}: when "{when}" names {pin} twice')
        fixed[pin] = 0 if match.group(1) else 1
    return [state for state in all_states(inputs)
            if all(state[inputs.index(pin)] == bit for pin, bit in fixed.items())]


def read_cell(group):
    if len(group.arguments) != 1:
        raise LibertyError(f'{group.where()}: cell needs exactly one name')

    # Input pins
    if reader.children(group, 'bus') or reader.children(group, 'bundle'):
        raise LibertyError(f'{group.where()}: bus and bundle pins are not read')
    inputs = []
    for pin in reader.children(group, 'pin'):
        if 'direction' in pin.attributes and reader.text(pin, 'direction') == 'input':
            inputs.extend(pin.arguments)
    if not inputs:
        raise LibertyError(f'{group.where()}: no input pins')
    if len(set(inputs)) != len(inputs):
        raise LibertyError(f'{group.where()}: an input pin is given twice')

    # Leakage per state
    leakage = {}
    for power in reader.children(group, 'leakage_power'):
        value = reader.number(power, 'value')
        when = reader.text(power, 'when')
        where = f'{power.path}, line {power.attributes["when"][1]}: {power.label()}'
        for state in when_states(when, inputs, where):
            if state in leakage:
                raise LibertyError(f'{power.where()}: state {state_label(inputs, state)} '
                                   f'is covered again, first at line {leakage[state][1]}')
            leakage[state] = (value, power.line)

    total = None
    if 'cell_leakage_power' in group.attributes:
        total = reader.number(group, 'cell_leakage_power')
    return Cell(group.name, group.line, inputs, leakage, total)


def read_liberty(path):
    """Library name, conditions and leakage per cell, in picowatts."""
    library = reader.read_liberty(path)
    if len(library.arguments) != 1:
        raise LibertyError(f'{library.where()}: the library needs exactly one name')

    unit = reader.text(library, 'leakage_power_unit')
    form = UNIT_FORM.match(unit.replace(' ', ''))
    if form is None:
        raise LibertyError(f'{library.path}, line {library.attributes["leakage_power_unit"][1]}: '
                           f'leakage_power_unit "{unit}" is not '
                           f'1, 10 or 100 of W, mW, uW, nW, pW or fW')
    scale = int(form.group(1)) * UNIT_SCALE[form.group(2)]

    voltage = reader.number(library, 'nom_voltage')
    temperature = reader.number(library, 'nom_temperature')
    cells = [read_cell(group) for group in reader.children(library, 'cell')]
    if not cells:
        raise LibertyError(f'{library.where()}: no cells')
    names = [cell.name for cell in cells]
    for name in names:
        if names.count(name) > 1:
            raise LibertyError(f'{library.where()}: cell {name} is given twice')
    for cell in cells:
        cell.leakage = {state: (value * scale, line) for state, (value, line) in cell.leakage.items()}
        if cell.cell_leakage is not None:
            cell.cell_leakage *= scale
    return Library(Path(path), library.name, voltage, temperature, cells)


# ----------------------------------------------------------------------
# Corners and cells
# ----------------------------------------------------------------------

def corner_of(library, corners):
    if not library.name.startswith(LIBRARY_PREFIX):
        raise CheckError(f'{library.path}: library {library.name} does not begin with {LIBRARY_PREFIX}')
    name = library.name[len(LIBRARY_PREFIX):]
    if name not in corners:
        raise CheckError(f'{library.path}: corner {name} is not a [[corner]] of the limits file '
                         f'(known: {", ".join(corners)})')
    return corners[name]


def cell_findings(library, listed, config):
    """A listed cell missing from a library, or a cell that is not listed."""
    names = [cell.name for cell in library.cells]
    findings = [f'{library.path}: cell {name} of {config} is missing'
                for name in listed if name not in names]
    findings += [f'{library.path}: cell {name} is not among the cells of {config}'
                 for name in names if name not in listed]
    return findings


def condition_findings(library, corner):
    findings = []
    if abs(library.nom_voltage - corner.vdd) > 1e-9:
        findings.append(f'{library.path}: nom_voltage {library.nom_voltage:g} is not '
                        f'the vdd {corner.vdd:g} of {corner.name}')
    if abs(library.nom_temperature - corner.temp) > 1e-9:
        findings.append(f'{library.path}: nom_temperature {library.nom_temperature:g} is not '
                        f'the temp {corner.temp:g} of {corner.name}')
    return findings


def coverage_findings(cell, corner):
    return [f'{cell.name} at {corner.name}: no leakage_power for {state_label(cell.inputs, state)}'
            for state in all_states(cell.inputs) if state not in cell.leakage]


def mean_finding(cell, corner):
    where = f'{cell.name} at {corner.name}'
    if cell.cell_leakage is None:
        return [f'{where}: no cell_leakage_power']
    states = all_states(cell.inputs)
    if any(state not in cell.leakage for state in states):
        return []
    mean = sum(cell.leakage[state][0] for state in states) / len(states)
    if abs(cell.cell_leakage - mean) > MEAN_TOLERANCE * abs(mean):
        return [f'{where}: cell_leakage_power {cell.cell_leakage:.4g} pW is not '
                f'the mean {mean:.4g} pW of its states']
    return []


# ----------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------

def allowed_pw(simulated):
    return max(RELATIVE_TOLERANCE * abs(simulated), FLOOR_PW)


def out_of_tolerance(liberty, simulated):
    """True when a Liberty state value (pW) misses the simulated one."""
    return abs(liberty - simulated) > allowed_pw(simulated)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def subckt_ports(netlist, cell):
    lines = []
    for line in Path(netlist).read_text(errors='replace').splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == '.subckt' and words[1].lower() == cell.lower():
            return [word for word in words[2:] if '=' not in word]
    raise CheckError(f'{netlist} holds no .subckt {cell}')


def model_lines(models, corner):
    return [
        f'.lib {models}/cornerMOSlv.lib mos_{corner.process}',
        f'.lib {models}/cornerMOShv.lib mos_{corner.process}',
        f'.lib {models}/cornerRES.lib res_{corner.res}',
        f'.lib {models}/cornerCAP.lib cap_{corner.cap}',
        f'.lib {models}/cornerHBT.lib hbt_{corner.hbt}',
        f'.lib {models}/cornerDIO.lib dio_{corner.process}',
        f'.include {models}/sg13g2_bondpad.lib',
    ]


def deck_text(cell, inputs, ports, corner, netlist, models):
    """ngspice deck that prints "leak BITS WATTS" for every input state.

    The power is that of every source: the supply's current times VDD, and
    each input source's current times its own voltage, as the kit's Liberty
    counts the gate current of an input held high.
    """
    nodes = []
    names = {pin.upper(): pin for pin in inputs}
    for port in ports:
        key = port.upper()
        if key == 'VDD':
            nodes.append('vdd')
        elif key == 'VSS':
            nodes.append('0')
        elif key in names:
            nodes.append(f'in_{names[key].lower()}')
        else:
            nodes.append(f'open_{port.lower()}')
    missing = [pin for pin in ['VDD', 'VSS', *names] if pin not in {port.upper() for port in ports}]
    if missing:
        raise CheckError(f'{netlist}: .subckt {cell} has no port {", ".join(missing)}')

    lines = [f'* {cell} leakage per input state, {corner.name}',
             *model_lines(models, corner),
             f'.include {Path(netlist).resolve()}',
             f'.temp {corner.temp:g}',
             '',
             f'Vvdd vdd 0 {corner.vdd:g}']
    lines += [f'Vin_{pin.lower()} in_{pin.lower()} 0 0' for pin in inputs]
    lines += [f'Xcell {" ".join(nodes)} {cell}', '']

    lines += ['.control', 'set num_threads=1']
    for state in all_states(inputs):
        bits = ''.join(str(bit) for bit in state)
        for pin, bit in zip(inputs, state):
            lines.append(f'alter vin_{pin.lower()} dc = {bit * corner.vdd:g}')
        sources = [f'-i(vvdd)*{corner.vdd:g}']
        sources += [f'-i(vin_{pin.lower()})*{bit * corner.vdd:g}' for pin, bit in zip(inputs, state)]
        lines += ['op',
                  f'let leak = {" + ".join(sources)}',
                  f'echo leak {bits} $&leak']
    lines += ['quit', '.endc', '.end']
    return '\n'.join(lines) + '\n'


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

LEAK_LINE = re.compile(r'^leak\s+([01]+)\s+(\S+)\s*$')
TROUBLE   = re.compile(r'\b(error|fatal|abort|aborted|failed|singular|warning)\b'
                       r'|no such|not found|could not|cannot|can\'t', re.I)


def kit_paths(kit):
    if not os.environ.get('PDK_ROOT'):
        raise CheckError('PDK_ROOT is not set')
    base = Path(os.environ['PDK_ROOT']) / kit / 'libs.tech' / 'ngspice'
    if not (base / '.spiceinit').is_file() or not (base / 'models' / 'cornerMOSlv.lib').is_file():
        raise CheckError(f'the ngspice models of {kit} are missing under {base}')
    return base / 'models', base / '.spiceinit'


def parse_output(text, inputs, deck):
    """Leakage in pW for each state from the "leak" lines of a run."""
    results = {}
    for line in text.splitlines():
        if not line.startswith('leak'):
            continue
        match = LEAK_LINE.match(line)
        if match is None or len(match.group(1)) != len(inputs):
            raise CheckError(f'{deck}: unparsed line {line!r}')
        try:
            watts = float(match.group(2))
        except ValueError:
            raise CheckError(f'{deck}: unparsed line {line!r}') from None
        state = tuple(int(bit) for bit in match.group(1))
        if state in results:
            raise CheckError(f'{deck}: state {state_label(inputs, state)} is printed twice')
        results[state] = watts * 1e12
    missing = [state_label(inputs, state) for state in all_states(inputs) if state not in results]
    if missing:
        raise CheckError(f'{deck}: no simulated leakage for {"; ".join(missing)}')
    return results


def run_deck(name, text, folder, kit, printed=('leak',)):
    """ngspice on one deck in a fresh run folder; its standard output.

    Lines that start with one of the printed words are the deck's own
    results and are not searched for ngspice's complaints.
    """
    if shutil.which('ngspice') is None:
        raise CheckError('ngspice was not found on PATH')
    models, spiceinit = kit_paths(kit)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / '.spiceinit')
    deck = folder / f'{name}.sp'
    deck.write_text(text(models))

    env = dict(os.environ, PDK=kit, OMP_NUM_THREADS='1')
    try:
        done = subprocess.run(['ngspice', '-b', deck.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise CheckError(f'{deck}: ngspice did not finish within {RUN_LIMIT} s') from None
    (folder / f'{name}.log').write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f'{deck}: ngspice exited with {done.returncode}, see {name}.log')
    for line in (done.stdout + '\n' + done.stderr).splitlines():
        if TROUBLE.search(line) and not line.startswith(printed):
            raise CheckError(f'{deck}: ngspice printed {line.strip()!r}')
    return done.stdout, deck


def simulate(cell, inputs, corner, netlist, folder, kit):
    """Simulated leakage (pW) of each input state of a cell, from every source."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f'extracted netlist {netlist} is missing')
    ports = subckt_ports(netlist, cell)
    output, deck = run_deck(cell, lambda models: deck_text(cell, inputs, ports, corner, netlist, models),
                            folder, kit)
    return parse_output(output, inputs, deck)


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def compare_cell(cell, corner, simulated):
    """Table rows and failures of one cell against its simulation."""
    rows = []
    failures = []
    for state in all_states(cell.inputs):
        label = state_label(cell.inputs, state)
        actual = simulated[state]
        if state not in cell.leakage:
            rows.append((corner.name, cell.name, label, None, actual, None, 'missing'))
            continue
        liberty = cell.leakage[state][0]
        difference = 100 * (liberty - actual) / abs(actual) if actual else None
        if out_of_tolerance(liberty, actual):
            rows.append((corner.name, cell.name, label, liberty, actual, difference, 'FAIL'))
            shown = f'{difference:+.2f} %' if difference is not None else f'{liberty - actual:+.3g} pW'
            failures.append(f'{cell.name} at {corner.name} {label} off by {shown}')
        else:
            rows.append((corner.name, cell.name, label, liberty, actual, difference, 'pass'))
    return rows, failures


def print_table(rows):
    header = ('corner', 'cell', 'state', 'Liberty pW', 'simulated pW', 'difference %', 'result')
    text = [[corner, cell, state,
             '-' if liberty is None else f'{liberty:.3f}',
             f'{simulated:.3f}',
             '-' if difference is None else f'{difference:+.2f}'.replace('-0.00', '+0.00'),
             result]
            for corner, cell, state, liberty, simulated, difference, result in rows]
    widths = [max(len(row[index]) for row in [header, *text]) for index in range(len(header))]
    for row in [header, *text]:
        left = [row[index].ljust(widths[index]) for index in range(3)]
        right = [row[index].rjust(widths[index]) for index in range(3, 6)]
        print('  '.join(left + right + [row[6]]).rstrip())


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description='Liberty leakage per input state against ngspice')
    parser.add_argument('liberty', nargs='+', type=Path)
    parser.add_argument('--netlists', type=Path, default=ROOT / 'build' / 'extracted')
    parser.add_argument('--limits', type=Path, default=project.LIMITS)
    parser.add_argument('--config', type=Path, default=project.CONFIG)
    parser.add_argument('--run', type=Path, default=ROOT / 'build' / 'checks' / 'leakage')
    parser.add_argument('--jobs', type=int, default=1)
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error('--jobs must be 1 or more')
    return options


def not_run(problems):
    for problem in problems:
        print(problem)
    print('leakage_states: FAIL could not run: ' + '; '.join(problems))
    return EXIT_NOT_RUN


def main(argv=None):
    options = arguments(argv)

    # Tools, kit and inputs
    problems = []
    if shutil.which('ngspice') is None:
        problems.append('ngspice was not found on PATH')
    kit = corners = None
    try:
        kit, corners = project.read_limits(options.limits)
        kit_paths(kit)
    except NOT_RUN as error:
        problems.append(str(error))
    listed = []
    try:
        listed = project.cell_names(options.config)
    except ProjectError as error:
        problems.append(str(error))
    libraries = []
    for path in options.liberty:
        try:
            libraries.append(read_liberty(path))
        except NOT_RUN as error:
            problems.append(str(error))

    # Corners and netlists
    jobs = []
    findings = []
    seen = {}
    for library in libraries if corners else []:
        try:
            corner = corner_of(library, corners)
        except NOT_RUN as error:
            problems.append(str(error))
            continue
        if corner.name in seen:
            problems.append(f'{library.path} and {seen[corner.name]} are both for {corner.name}')
            continue
        seen[corner.name] = library.path
        findings += condition_findings(library, corner)
        findings += cell_findings(library, listed, options.config)

        # A cell the configuration does not list fails above and is not
        # simulated, because it may have no extracted netlist.
        for cell in library.cells:
            if cell.name not in listed:
                continue
            netlist = options.netlists / f'{cell.name}.spice'
            if not netlist.is_file():
                problems.append(f'extracted netlist {netlist} is missing')
            findings += coverage_findings(cell, corner) + mean_finding(cell, corner)
            jobs.append((cell, corner, netlist))
    for name in corners or []:
        if name not in seen:
            problems.append(f'no Liberty file given for corner {name} of {options.limits}')
    if problems:
        return not_run(problems)

    # Simulation
    def run(job):
        cell, corner, netlist = job
        folder = options.run / corner.name / cell.name
        return simulate(cell.name, cell.inputs, corner, netlist, folder, kit)

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run, job) for job in jobs]
    results = []
    for future in futures:
        try:
            results.append(future.result())
        except (CheckError, OSError) as error:
            problems.append(str(error))
    if problems:
        return not_run(problems)

    # Comparison
    rows = []
    failures = []
    for (cell, corner, _), simulated in zip(jobs, results):
        cell_rows, cell_failures = compare_cell(cell, corner, simulated)
        rows += cell_rows
        failures += cell_failures
    print_table(rows)
    failures = findings + failures
    for failure in failures:
        print(failure)
    if failures:
        print('leakage_states: FAIL ' + '; '.join(failures))
        return EXIT_FAIL
    print(f'leakage_states: PASS {len(rows)} states')
    return EXIT_PASS


if __name__ == '__main__':
    sys.exit(main())
