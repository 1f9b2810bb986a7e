#!/usr/bin/env python3
# ======================================================================
# cross_load.py  Output delays against the load on other outputs
# ======================================================================

import argparse
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / 'checks'))
sys.path.insert(0, str(HERE))

import leakage_states as leakage  # noqa: E402
import liberty as reader  # noqa: E402
import project  # noqa: E402
import size  # noqa: E402
from liberty import LibertyError  # noqa: E402
from project import ProjectError  # noqa: E402
from size import SizingError  # noqa: E402

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

KIT        = 'ihp-sg13g2'
TABLE_LOAD = size.LOAD
LIGHT_LOAD = 0.001e-12
HEAVY_LOAD = 0.18e-12
LIMIT      = 0.05
MAX_JOBS   = 3

# Loads on every output other than the timed one
VARIANTS = {'light': LIGHT_LOAD, 'heavy': HEAVY_LOAD}

# Window after the edge, as the characteriser sets it from the total
# load on the outputs, and the share of the supply within which every
# output must have settled at its end
SETTLE       = 0.3e-9
SETTLE_PER_F = 24e-9 / 1e-12
SLOW_SCALE   = 1.5
LEVEL_SHARE  = 0.02

# Second method
SECOND_CELL      = 'bo_fa_1'
SECOND_INPUT     = 'CI'
SECOND_OUTPUT    = 'CO'
SECOND_TOLERANCE = 0.02

EXIT_PASS    = 0
EXIT_FAIL    = 1
EXIT_NOT_RUN = 2


class CrossLoadError(Exception):
    """The bench could not run."""


NOT_RUN = (CrossLoadError, SizingError, leakage.CheckError, LibertyError, ProjectError, OSError)


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    logic: object

    def levels(self, state):
        """Output levels by pin name for a tuple of input levels."""
        values = self.logic(*state)
        return {output: values[output.lower()] for output in self.outputs}


@dataclass(frozen=True)
class Arc:
    input: str
    edge: str
    side: tuple
    output: str
    output_edge: str

    def label(self):
        side = ' '.join(f'{pin}={level}' for pin, level in self.side)
        return f'{self.input} {self.edge} to {self.output} {self.output_edge} at {side}'


@dataclass
class Row:
    arc: Arc
    light: float
    heavy: float
    difference: float

    @property
    def passed(self):
        return self.difference < LIMIT


@dataclass
class Deck:
    name: str
    cell: Cell
    corner: project.Corner
    netlist: Path
    arcs: list
    other_load: float


# ----------------------------------------------------------------------
# Cells and arcs
# ----------------------------------------------------------------------

def read_cell(name, cdl_folder=ROOT / 'cdl'):
    """Ports and directions from the CDL, logic from the sizing bench."""
    parsed = size.parse_cdl(Path(cdl_folder) / f'{name}.cdl')
    if parsed['name'] != name:
        raise CrossLoadError(f'{cdl_folder}/{name}.cdl holds {parsed["name"]}')
    if name not in size.CELLS:
        raise CrossLoadError(f'{name}: the sizing bench holds no logic for it')
    ports = parsed['ports']
    inputs = [port for port in ports if parsed['pininfo'][port] == 'I']
    outputs = [port for port in ports if parsed['pininfo'][port] == 'O']
    cell = Cell(name, ports, inputs, outputs, size.CELLS[name]['logic'])
    try:
        named = set(cell.logic(*[0] * len(inputs)))
    except TypeError:
        raise CrossLoadError(f'{name}: the logic does not take the inputs '
                             f'{" ".join(inputs)}') from None
    if named != {output.lower() for output in outputs}:
        raise CrossLoadError(f'{name}: the logic gives {" ".join(sorted(named))}, '
                             f'the CDL outputs are {" ".join(outputs)}')
    return cell


def not_applicable(cell):
    """Why a cell has no cross-load row, or None."""
    if len(cell.outputs) < 2:
        return f'one output ({" ".join(cell.outputs)}), so no other output to load'
    return None


def cell_arcs(cell):
    """Every output, input, edge and side state in which the edge toggles the output."""
    arcs = []
    for output in cell.outputs:
        for position, pin in enumerate(cell.inputs):
            others = [other for other in cell.inputs if other != pin]
            for edge in ('rise', 'fall'):
                for side in size.input_states(len(others)):
                    before = list(side)
                    before.insert(position, 0 if edge == 'rise' else 1)
                    after = list(before)
                    after[position] = 1 - after[position]
                    old = cell.levels(tuple(before))[output]
                    new = cell.levels(tuple(after))[output]
                    if old != new:
                        arcs.append(Arc(pin, edge, tuple(zip(others, side)), output,
                                        'rise' if new else 'fall'))
    return arcs


def arc_state(cell, arc):
    """Input levels before and after the edge."""
    levels = dict(arc.side)
    levels[arc.input] = 0 if arc.edge == 'rise' else 1
    before = tuple(levels[pin] for pin in cell.inputs)
    levels[arc.input] = 1 - levels[arc.input]
    return before, tuple(levels[pin] for pin in cell.inputs)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def model_corner(corner):
    """The sizing bench's name for a corner of the limits file."""
    wanted = (f'mos_{corner.process}', corner.vdd, corner.temp)
    for name, (library, vdd, temp) in size.CORNERS.items():
        if (library, vdd, temp) == wanted:
            return name
    raise CrossLoadError(f'corner {corner.name} ({corner.process}, {corner.vdd:g} V, '
                         f'{corner.temp:g} C) is none of the sizing bench corners')


def window(corner, loads):
    scale = 1.0 if corner.process == 'tt' else SLOW_SCALE
    return size.RAMP + scale * (SETTLE + SETTLE_PER_F * sum(loads))


def deck_lines(deck):
    """Deck text and its measures as (key, arc) and (key, arc, output, level)."""
    cell, corner = deck.cell, deck.corner
    ports = leakage.subckt_ports(deck.netlist, cell.name)
    if sorted(ports) != sorted(cell.ports):
        raise CrossLoadError(f'{deck.netlist}: ports {" ".join(ports)} are not those of '
                             f'the CDL, {" ".join(cell.ports)}')
    loads = [TABLE_LOAD] + [deck.other_load] * (len(cell.outputs) - 1)
    stop = size.EDGE_AT + window(corner, loads)
    lines, vdd = size.header(f'{deck.name} cross-load delays, {corner.name}', model_corner(corner))
    lines.append(f'.include {Path(deck.netlist).resolve()}')

    delays, ends = [], []
    for number, arc in enumerate(deck.arcs):
        tag = f'a{number}'
        before, after = arc_state(cell, arc)
        pins = {'VDD': 'vdd', 'VSS': '0'}
        for pin, level in zip(cell.inputs, before):
            pins[pin] = 'vdd' if level else '0'
        start, end = (0, vdd) if arc.edge == 'rise' else (vdd, 0)
        pins[arc.input] = f'in_{tag}'
        lines.append(f'V{tag} in_{tag} 0 PWL(0 {start:g} {size.EDGE_AT:g} {start:g} '
                     f'{size.EDGE_AT + size.RAMP:g} {end:g})')
        for output in cell.outputs:
            pins[output] = f'{output.lower()}_{tag}'
            load = TABLE_LOAD if output == arc.output else deck.other_load
            lines.append(f'C{output.lower()}_{tag} {pins[output]} 0 {load:g}')
        lines.append(f'X{tag} {" ".join(pins[port] for port in ports)} {cell.name}')
        delays.append((f'd_{tag}', arc, f'trig v(in_{tag}) val={vdd / 2:g} {arc.edge}=1 '
                                        f'targ v({pins[arc.output]}) val={vdd / 2:g} '
                                        f'{arc.output_edge}=1'))
        for output, level in cell.levels(after).items():
            ends.append((f'e_{tag}_{output.lower()}', arc, output, level * vdd,
                         f'find v({pins[output]}) at={stop - size.TRAN_STEP:g}'))

    body = [f'tran {size.TRAN_STEP:g} {stop:g} 0 {size.TRAN_STEP:g}']
    body += [f'meas tran {key} {text}' for key, _, text in delays]
    body += [f'meas tran {key} {text}' for key, _, _, _, text in ends]
    lines.extend(size.control(body))
    return lines, vdd, [item[:2] for item in delays], [item[:4] for item in ends]


def check_ready(decks):
    missing = sorted({str(deck.netlist) for deck in decks if not Path(deck.netlist).is_file()})
    if missing:
        raise CrossLoadError(f'extracted netlist {", ".join(missing)} is missing, run make extract')
    if not os.environ.get('PDK_ROOT') or shutil.which('ngspice') is None:
        raise CrossLoadError('PDK_ROOT and ngspice are both needed')


def run_deck(folder, deck):
    """50 % delay (s) of every arc of a deck."""
    check_ready([deck])
    lines, vdd, delays, ends = deck_lines(deck)
    try:
        results = size.run_deck(Path(folder) / deck.name, deck.name, lines)
    except ValueError as error:
        raise CrossLoadError(f'{deck.name}: unparsed ngspice result ({error})') from None
    values = size.require(results, [key for key, _ in delays] + [key for key, *_ in ends],
                          deck.name)
    found = dict(zip([key for key, _ in delays] + [key for key, *_ in ends], values))

    # Every output settled at its new level, so the window was long enough
    for key, arc, output, target in ends:
        if abs(found[key] - target) > LEVEL_SHARE * vdd:
            raise CrossLoadError(f'{deck.name}: {output} is at {found[key]:.3f} V at the end of '
                                 f'{arc.label()}, not within {LEVEL_SHARE:.0%} of {target:g} V')
    measured = {}
    for key, arc in delays:
        if found[key] <= 0:
            raise CrossLoadError(f'{deck.name}: delay {found[key]:g} s for {arc.label()}')
        measured[arc] = found[key]
    return measured


def run_decks(folder, decks, jobs=1):
    """Delays by deck name; one ngspice thread and run folder per deck."""
    check_ready(decks)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {deck.name: pool.submit(run_deck, folder, deck) for deck in decks}
    return {name: future.result() for name, future in futures.items()}


# ----------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------

# The difference is |heavy - light| / light, the change in the timed
# output's delay when every other output goes from 0.001 pF to 0.18 pF.
def difference(light, heavy):
    if not light > 0 or not heavy > 0:
        raise CrossLoadError(f'delays {light:g} s and {heavy:g} s, where both must be positive')
    return abs(heavy - light) / light


def rows_of(arcs, light, heavy):
    missing = [arc.label() for arc in arcs if arc not in light or arc not in heavy]
    if missing:
        raise CrossLoadError(f'no delay for {"; ".join(missing[:4])}')
    return [Row(arc, light[arc], heavy[arc], difference(light[arc], heavy[arc])) for arc in arcs]


def worst_row(rows):
    if not rows:
        raise CrossLoadError('no arcs to compare')
    return max(rows, key=lambda row: row.difference)


def plan(cell, corner, netlist):
    """Decks of one cell and corner: one per output and load on the others."""
    arcs = cell_arcs(cell)
    decks = []
    for output in cell.outputs:
        timed = [arc for arc in arcs if arc.output == output]
        for variant, load in VARIANTS.items():
            decks.append(Deck(f'{cell.name}_{corner.name}_{output.lower()}_{variant}', cell,
                              corner, netlist, timed, load))
    return arcs, decks


# ----------------------------------------------------------------------
# Second method
# ----------------------------------------------------------------------

def liberty_delay(path, corner, cell, arc, slew, load):
    """cell_rise or cell_fall (s) of the timing group that holds an arc's side state."""
    library = reader.read_liberty(path)
    wanted = {'input_threshold_pct_rise': 50, 'input_threshold_pct_fall': 50,
              'output_threshold_pct_rise': 50, 'output_threshold_pct_fall': 50,
              'slew_lower_threshold_pct_rise': 20, 'slew_lower_threshold_pct_fall': 20,
              'slew_upper_threshold_pct_rise': 80, 'slew_upper_threshold_pct_fall': 80,
              'slew_derate_from_library': 1, 'nom_voltage': corner.vdd,
              'nom_temperature': corner.temp}
    wrong = [name for name, value in wanted.items()
             if abs(reader.number(library, name) - value) > 1e-9]
    if reader.text(library, 'time_unit') != '1ns':
        wrong.append('time_unit')
    unit = library.attributes.get('capacitive_load_unit', ([[]], 0))[0][0]
    if [item.lower() for item in unit] != ['1', 'pf']:
        wrong.append('capacitive_load_unit')
    if wrong:
        raise CrossLoadError(f'{path}: {", ".join(wrong)} differ from the bench')

    group = reader.only(library, 'cell', cell)
    pin = reader.only(group, 'pin', arc.output)
    levels = dict(arc.side)
    found = [timing for timing in reader.children(pin, 'timing')
             if reader.text(timing, 'related_pin') == arc.input
             and ('when' not in timing.attributes
                  or reader.evaluate(reader.text(timing, 'when'), levels, timing.where()))]
    if len(found) != 1:
        raise CrossLoadError(f'{path}: {len(found)} timing groups of {cell} hold for '
                             f'{arc.label()}')
    values = reader.table(found[0], f'cell_{arc.output_edge}')
    return reader.at(values, slew * 1e9, load * 1e12, found[0].where()) * 1e-9


def second_delays(folder, cell, corner, netlist, input_pin=SECOND_INPUT,
                  output=SECOND_OUTPUT):
    """Slowest side state of each edge, every output at the table load."""
    arcs = [arc for arc in cell_arcs(cell) if arc.input == input_pin and arc.output == output]
    deck = Deck(f'{cell.name}_{corner.name}_second', cell, corner, netlist, arcs, TABLE_LOAD)
    measured = run_deck(folder, deck)
    slowest = {}
    for arc, delay in measured.items():
        if arc.edge not in slowest or delay > measured[slowest[arc.edge]]:
            slowest[arc.edge] = arc
    return {edge: (arc, measured[arc]) for edge, arc in slowest.items()}


def within(measured, reference, tolerance=SECOND_TOLERANCE):
    return abs(measured - reference) <= tolerance * reference


# ----------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------

def print_rows(cell, corner, rows):
    print(f'{"corner":16s} {"cell":13s} {"arc":34s} {"light/ps":>9s} {"heavy/ps":>9s} '
          f'{"diff":>8s}')
    for row in rows:
        print(f'{corner.name:16s} {cell.name:13s} {row.arc.label():34s} {row.light * 1e12:9.1f} '
              f'{row.heavy * 1e12:9.1f} {row.difference:8.1%} {"pass" if row.passed else "FAIL"}')


def summary(cell, corner, rows):
    worst = worst_row(rows)
    failed = sum(not row.passed for row in rows)
    verdict = 'pass' if not failed else f'FAIL in {failed} of {len(rows)} arcs'
    return (f'{cell.name} at {corner.name}: {verdict}, worst arc {worst.arc.label()}, '
            f'{worst.light * 1e12:.1f} ps light and {worst.heavy * 1e12:.1f} ps heavy, '
            f'difference {worst.difference:.1%}')


def print_second(corner, found, path):
    print(f'Second method at {corner.name}: {SECOND_CELL} {SECOND_INPUT} to {SECOND_OUTPUT}, '
          f'both outputs at {TABLE_LOAD * 1e12:g} pF, against {path.name}, '
          f'bound {SECOND_TOLERANCE:.0%}')
    for edge, (arc, bench, table) in found.items():
        print(f'  {arc.label():34s} bench {bench * 1e12:7.1f} ps, Liberty {table * 1e12:7.1f} ps, '
              f'{bench / table - 1:+.1%} {"pass" if within(bench, table) else "MISS"}')


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

@dataclass
class Report:
    rows: dict
    not_applicable: dict
    second: dict


def arguments(argv):
    parser = argparse.ArgumentParser(description='Output delays with the other outputs at '
                                                 '0.001 pF and at 0.18 pF')
    parser.add_argument('--cell', action='append', help='only this cell (repeatable)')
    parser.add_argument('--corner', action='append', help='only this corner (repeatable)')
    parser.add_argument('--extracted', type=Path, default=ROOT / 'build' / 'extracted')
    parser.add_argument('--liberty', type=Path, default=ROOT / 'build' / 'lib')
    parser.add_argument('--cdl', type=Path, default=ROOT / 'cdl')
    parser.add_argument('--out', type=Path, default=ROOT / 'build' / 'cross_load')
    parser.add_argument('--config', type=Path, default=project.CONFIG)
    parser.add_argument('--limits', type=Path, default=project.LIMITS)
    parser.add_argument('--jobs', type=int, default=1)
    parser.add_argument('--no-second', action='store_true',
                        help='leave out the comparison with the Liberty')
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= MAX_JOBS:
        parser.error(f'--jobs must be 1 to {MAX_JOBS}')
    return options


def selected(options):
    names = project.cell_names(options.config)
    for name in options.cell or []:
        if name not in names:
            raise CrossLoadError(f'cell {name} is not among the cells of {options.config}')
    kit, corners = project.read_limits(options.limits)
    if kit != KIT:
        raise CrossLoadError(f'{options.limits} names the kit {kit}, where the bench knows {KIT}')
    for name in options.corner or []:
        if name not in corners:
            raise CrossLoadError(f'corner {name} is not a [[corner]] of {options.limits}')
    cells = [read_cell(name, options.cdl) for name in options.cell or names]
    return cells, [corners[name] for name in options.corner or corners]


def run(options):
    cells, corners = selected(options)
    report = Report({}, {}, {})
    timed = []
    for cell in cells:
        reason = not_applicable(cell)
        if reason is not None:
            report.not_applicable[cell.name] = reason
            print(f'{cell.name}: not applicable, {reason}')
        else:
            timed.append(cell)
    if not timed:
        raise CrossLoadError('no cell of the run has more than one output')

    # Every deck of every cell and corner, then the rows
    planned, decks = {}, []
    for corner in corners:
        for cell in timed:
            netlist = Path(options.extracted) / f'{cell.name}.spice'
            arcs, cell_decks = plan(cell, corner, netlist)
            planned[(cell.name, corner.name)] = (cell, corner, arcs, cell_decks)
            decks += cell_decks
    measured = run_decks(options.out, decks, options.jobs)
    for key, (cell, corner, arcs, cell_decks) in planned.items():
        light, heavy = {}, {}
        for deck in cell_decks:
            (heavy if deck.other_load == HEAVY_LOAD else light).update(measured[deck.name])
        report.rows[key] = rows_of(arcs, light, heavy)
        print()
        print_rows(cell, corner, report.rows[key])
    print()
    for (name, corner_name), rows in report.rows.items():
        cell, corner = planned[(name, corner_name)][:2]
        print(summary(cell, corner, rows))

    # The second method gates nothing here; the tests hold it to its bound
    second = [cell for cell in timed if cell.name == SECOND_CELL]
    if second and not options.no_second:
        for corner in corners:
            path = Path(options.liberty) / f'bo_stdcell_{corner.name}.lib'
            netlist = Path(options.extracted) / f'{SECOND_CELL}.spice'
            found = {}
            for edge, (arc, bench) in second_delays(options.out, second[0], corner,
                                                    netlist).items():
                table = liberty_delay(path, corner, SECOND_CELL, arc, size.SLEW, TABLE_LOAD)
                found[edge] = (arc, bench, table)
            report.second[corner.name] = found
            print()
            print_second(corner, found, path)
    return report


def main(argv=None):
    options = arguments(argv)
    started = time.time()
    try:
        report = run(options)
    except NOT_RUN as error:
        print(f'cross_load: FAIL could not run: {error}')
        return EXIT_NOT_RUN
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print()
    print(f'cpu {children.ru_utime + children.ru_stime:.1f} s in ngspice, '
          f'{own.ru_utime + own.ru_stime:.1f} s in the bench, '
          f'elapsed {time.time() - started:.0f} s')
    failed = [key for key, rows in report.rows.items() if not all(row.passed for row in rows)]
    if failed:
        print('cross_load: FAIL ' + ', '.join(f'{name} at {corner}' for name, corner in failed))
        return EXIT_FAIL
    print('cross_load: PASS')
    return EXIT_PASS


if __name__ == '__main__':
    sys.exit(main())
