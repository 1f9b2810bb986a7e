#!/usr/bin/env python3
# ======================================================================
# compare.py  Library cells and blocks against kit gates
# ======================================================================

import argparse
import importlib
import importlib.util
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
for folder in ('checks', 'block', 'benches/sizing'):
    sys.path.insert(0, str(ROOT / folder))

import kit_pairs as bench  # noqa: E402
import liberty as reader  # noqa: E402
from kit_pairs import KitPairsError  # noqa: E402
from liberty import LibertyError  # noqa: E402
from sta_report import ReportError  # noqa: E402

GENERATOR = 'studies/compare/compare.py'
COMMAND = 'make compare'
BLOCK_COMMAND = 'make block'
CANDIDATES_MODULE = ROOT / 'benches' / 'standby' / 'candidates.py'
TEMPLATE = ROOT / 'tech' / 'template.tcl'

# ----------------------------------------------------------------------
# Equivalents and pairs
# ----------------------------------------------------------------------

EQUIVALENTS = {
    'kit_ama1': bench.EQUIVALENTS['kit_ama1'],
    'kit_ha':   bench.EQUIVALENTS['kit_ha'],
    'kit_maj': {
        'function': 'bo_maj3_1',
        'label': 'nand2, o21ai and nand2 majority',
        'instances': [
            ('sg13g2_nand2_1', {'A': 'A', 'B': 'B', 'Y': 'gn'}),
            ('sg13g2_o21ai_1', {'A1': 'A', 'A2': 'B', 'B1': 'C', 'Y': 'pn'}),
            ('sg13g2_nand2_1', {'A': 'gn', 'B': 'pn', 'Y': 'X'}),
        ],
    },
}

# The full adder candidates join as kit_fa_a, kit_fa_b and so on
CANDIDATE_PREFIX = 'kit_fa_'
CANDIDATE_CELL = 'bo_fa_1'

OTHER_PAIRS = [
    ('bo_fa_ama1_1', 'kit_ama1'),
    ('bo_fa_ama1_1', 'bo_fa_1'),
    ('bo_ha_1',      'kit_ha'),
    ('bo_maj3_1',    'kit_maj'),
]

# ----------------------------------------------------------------------
# Second methods
# ----------------------------------------------------------------------

# The composed edges of the majority's A to X lie about 40 % apart, past
# the 35 % at which the bands of a 15 % bound around them would touch,
# so a swapped edge fails. Doubling or halving the simulated energy
# moves it by 50 % or more, far past its bound.
COMPOSED_DESIGN = 'kit_maj'
COMPOSED_ARC    = ('A', 'X', 'positive')
DELAY_BOUND     = 0.15
ENERGY_DESIGN   = 'kit_maj'
ENERGY_TOGGLE   = ('A', (0, 1, 0))
ENERGY_BOUND    = 0.15


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------
# Candidates of the standby bench
# ----------------------------------------------------------------------

def load_candidates(path=CANDIDATES_MODULE):
    if not Path(path).is_file():
        raise CompareError(f'{shown(path)} is missing; it holds the full adder candidates')
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name in ('CANDIDATES', 'kit_cells', 'subckt'):
        if not hasattr(module, name):
            raise CompareError(f'{shown(path)} defines no {name}')
    return module


def candidate_call(module, function, name, folder):
    """One call into the standby bench's candidates; its own errors fail the study."""
    failure = getattr(module, 'CandidateError', None)
    try:
        return getattr(module, function)(name, folder)
    except Exception as error:
        if failure is not None and isinstance(error, failure):
            raise CompareError(f'candidate ({name}): {error}') from None
        raise


def candidate_names(module):
    names = list(dict(module.CANDIDATES))
    if not names:
        raise CompareError('the standby bench lists no candidate')
    return names


SUBCKT = re.compile(r'^\.subckt\s+(\S+)\s+(.*)$', re.I)
MOS = re.compile(r'^sg13_(lv|hv)_[np]mos$', re.I)


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith('*'):
            continue
        if line.startswith('+'):
            if not lines:
                raise CompareError(f'continuation without a line: {raw!r}')
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instances_of(text, where):
    """Name, ports and instances of the one subcircuit of a netlist text."""
    lines = joined_lines(text)
    heads = [SUBCKT.match(line) for line in lines]
    found = [match for match in heads if match]
    if len(found) != 1 or not lines[-1].lower().startswith('.ends'):
        raise CompareError(f'{where}: {len(found)} subcircuits, expected one ending in .ends')
    name, ports = found[0].group(1), found[0].group(2).split()
    instances = []
    for line in lines[1:-1]:
        words = line.split()
        nets = [word for word in words[1:] if '=' not in word]
        if not words[0].lower().startswith('x') or len(nets) < 2:
            raise CompareError(f'{where}: {words[0]} is not a kit cell instance')
        instances.append((words[0], nets[-1], nets[:-1]))
    if not instances:
        raise CompareError(f'{where}: no instance')
    return name, ports, instances


def candidate_design(label, text, cells, function, kit_sizes, kit_lef_path):
    name, ports, instances = instances_of(text, label)
    if ports != ['CO', 'S', 'A', 'B', 'CI', 'VDD', 'VSS']:
        raise CompareError(f'{label}: ports {" ".join(ports)}, expected CO S A B CI VDD VSS')
    used = sorted({cell for _, cell, _ in instances})
    if used != sorted(set(cells)):
        raise CompareError(f'{label}: instances of {", ".join(used)} against kit cells '
                           f'{", ".join(sorted(set(cells)))}')
    area = sum(bench.macro_area(kit_sizes, cell, kit_lef_path) for _, cell, _ in instances)
    design = bench.Design(label, label, function['inputs'], dict(function['outputs']), ports,
                          name, used, text.strip(), area=area, area_source=str(kit_lef_path))
    return design, [cell for _, cell, _ in instances]


# ----------------------------------------------------------------------
# Widths and transistor counts
# ----------------------------------------------------------------------

def site_width(path=TEMPLATE):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f'{path}: no such file')
    found = re.findall(r'^set template\(site_width\)\s+([0-9.]+)\s*$', path.read_text(), re.M)
    if len(found) != 1:
        raise CompareError(f'{path}: {len(found)} site widths, not one')
    return float(found[0])


def sites(width, site):
    count = round(width / site)
    if count < 1 or abs(count * site - width) > 1e-6:
        raise CompareError(f'width {width} um is not a whole number of {site} um sites')
    return count


def kit_netlist(pdk_root):
    """The kit cells' schematic netlist, CDL where the kit holds one."""
    folder = Path(pdk_root) / bench.KIT / 'libs.ref' / 'sg13g2_stdcell'
    for path in (folder / 'cdl' / 'sg13g2_stdcell.cdl', folder / 'spice' / 'sg13g2_stdcell.spice'):
        if path.is_file():
            return path
    raise CompareError(f'{folder}: no cdl/sg13g2_stdcell.cdl or spice/sg13g2_stdcell.spice')


def transistor_count(text, name, where):
    """MOS devices of one subcircuit, each counted m times."""
    lines = joined_lines(text)
    starts = [number for number, line in enumerate(lines)
              if (match := SUBCKT.match(line)) and match.group(1) == name]
    if len(starts) != 1:
        raise CompareError(f'{where}: {len(starts)} subcircuits {name}, not one')
    count = 0
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith('.ends'):
            break
        words = line.split()
        models = [word for word in words[1:] if MOS.match(word)]
        if words[0][0] not in 'MmXx' or len(models) != 1:
            raise CompareError(f'{where}: {name} holds {words[0]}, which is not a MOS device')
        multiplier = 1
        for word in words:
            if word.lower().startswith('m='):
                try:
                    multiplier = int(word[2:])
                except ValueError:
                    raise CompareError(f'{where}: {words[0]} has m={word[2:]}') from None
        if multiplier < 1:
            raise CompareError(f'{where}: {words[0]} has m={multiplier}')
        count += multiplier
    else:
        raise CompareError(f'{where}: {name} has no .ends')
    if count == 0:
        raise CompareError(f'{where}: {name} holds no MOS device')
    return count


def own_count(name, root=ROOT):
    path = root / 'cdl' / f'{name}.cdl'
    if not path.is_file():
        raise CompareError(f'{shown(path)}: no such schematic')
    return transistor_count(path.read_text(), name, shown(path))


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def worst_arc(figures):
    """(arc, edge, delay) of the greatest delay; of equal delays the first in order."""
    best = None
    for key in sorted(figures.arcs, key=lambda key: (key[1], key[0], key[2])):
        for edge in ('rise', 'fall'):
            entry = figures.arcs[key].get(edge)
            if entry is None:
                continue
            delay = entry[1]
            if not math.isfinite(delay) or delay <= 0:
                raise CompareError(f'{bench.arc_label(key)} {edge} has delay {delay}')
            if best is None or delay > best[2]:
                best = (key, edge, delay)
    if best is None:
        raise CompareError('no arc to choose the worst from')
    return best


def mean_leakage(figures, inputs):
    states = bench.all_states(len(inputs))
    if sorted(figures.leakage) != sorted(states):
        raise CompareError(f'leakage of {len(figures.leakage)} states, expected {len(states)}')
    return sum(figures.leakage[state] for state in states) / len(states)


def ratio(left, right):
    if left is None or right is None:
        return None
    if not math.isfinite(right) or right <= 0 or not math.isfinite(left):
        raise CompareError(f'cannot take the ratio of {left} to {right}')
    return left / right


# ----------------------------------------------------------------------
# Liberty composition
# ----------------------------------------------------------------------

def interpolate(values, slew, load, where):
    """Bilinear value of a table inside its grid; a point outside fails."""
    def bracket(axis, value, name):
        if len(axis) < 2 or any(right <= left for left, right in zip(axis, axis[1:])):
            raise CompareError(f'{where}: {name} is not a rising list of two or more')
        if value < axis[0] - 1e-12 or value > axis[-1] + 1e-12:
            raise CompareError(f'{where}: {value:g} lies outside {name}, '
                               f'{axis[0]:g} to {axis[-1]:g}')
        low = max(number for number in range(len(axis) - 1) if axis[number] <= value + 1e-12)
        return low, (value - axis[low]) / (axis[low + 1] - axis[low])

    row, u = bracket(values.index_1, slew, 'index_1')
    column, v = bracket(values.index_2, load, 'index_2')
    grid = values.values
    return ((1 - u) * (1 - v) * grid[row][column] + u * (1 - v) * grid[row + 1][column]
            + (1 - u) * v * grid[row][column + 1] + u * v * grid[row + 1][column + 1])


def chosen_group(groups, levels, what):
    """The group whose when holds, or the one without a when if none holds."""
    holding = [group for group in groups if 'when' in group.attributes
               and reader.evaluate(reader.text(group, 'when'), levels, group.where())]
    plain = [group for group in groups if 'when' not in group.attributes]
    found = holding or plain
    if len(found) != 1:
        raise CompareError(f'{what}: {len(found)} groups hold at '
                           f'{" ".join(f"{pin}={bit}" for pin, bit in levels.items())}')
    return found[0]


def timing_group(cell, output, pin, sense, levels):
    groups = []
    for timing in reader.children(reader.only(cell, 'pin', output), 'timing'):
        if reader.text(timing, 'related_pin') != pin:
            continue
        unate = timing.attributes.get('timing_sense', ('non_unate', 0))[0]
        if unate in (f'{sense}_unate', 'non_unate'):
            groups.append(timing)
    return chosen_group(groups, levels, f'{cell.name} {pin} to {output} {sense}')


def power_group(cell, output, pin, levels):
    groups = [group for group in reader.children(reader.only(cell, 'pin', output), 'internal_power')
              if reader.text(group, 'related_pin') == pin]
    return chosen_group(groups, levels, f'{cell.name} internal_power of {pin}')


def pin_capacitance(cell, pin, edge):
    group = reader.only(cell, 'pin', pin)
    name = f'{edge}_capacitance'
    return reader.number(group, name if name in group.attributes else 'capacitance')


def kit_gates(spec, library):
    """Inputs, output and function of every instance of an equivalent."""
    gates = []
    for cell_name, pins in spec['instances']:
        cell = reader.only(library, 'cell', cell_name)
        inputs = [pin.name for pin in reader.pins(cell, 'input')]
        outputs = [pin.name for pin in reader.pins(cell, 'output')]
        if len(outputs) != 1 or sorted(inputs + outputs) != sorted(pins):
            raise CompareError(f'{cell_name}: pins {" ".join(sorted(inputs + outputs))} against '
                               f'{" ".join(sorted(pins))}')
        function = reader.text(reader.only(cell, 'pin', outputs[0]), 'function')
        gates.append((cell, pins, inputs, outputs[0], function))
    return gates


def net_levels(gates, inputs, state):
    nets = dict(zip(inputs, state))
    for cell, pins, gate_inputs, output, function in gates:
        levels = {}
        for pin in gate_inputs:
            if pins[pin] not in nets:
                raise CompareError(f'{cell.name}: net {pins[pin]} is used before it is driven')
            levels[pin] = nets[pins[pin]]
        nets[pins[output]] = int(reader.evaluate(function, levels, cell.where()))
    return nets


def net_load(gates, outputs, net, edge, load):
    total = load if net in outputs else 0.0
    for cell, pins, gate_inputs, _, _ in gates:
        total += sum(pin_capacitance(cell, pin, edge) for pin in gate_inputs if pins[pin] == net)
    return total


def compose(spec, library, inputs, outputs, pin, state, vdd, slew=bench.SLEW, load=bench.LOAD):
    """One input toggle carried through an equivalent's kit cells by the kit's Liberty.

    Returns each switching net's (arrival ns, transition ns, edge), the
    supply energy in pJ, and one step per switching kit cell.
    """
    gates = kit_gates(spec, library)
    index = inputs.index(pin)
    after = list(state)
    after[index] = 1 - state[index]
    before_nets = net_levels(gates, inputs, state)
    after_nets = net_levels(gates, inputs, after)
    events = {pin: (0.0, slew, 'rise' if after[index] else 'fall')}
    energy, steps = 0.0, []
    for cell, pins, gate_inputs, output, function in gates:
        net = pins[output]
        if before_nets[net] == after_nets[net]:
            continue
        switching = [name for name in gate_inputs if pins[name] in events]
        if len(switching) != 1:
            raise CompareError(f'{cell.name} at {net}: {len(switching)} inputs switch, and the '
                               f'composition follows one path')
        related = switching[0]
        arrival, in_slew, in_edge = events[pins[related]]
        edge = 'rise' if after_nets[net] else 'fall'
        sense = 'positive' if edge == in_edge else 'negative'
        levels = {name: before_nets[pins[name]] for name in gate_inputs}
        capacitance = net_load(gates, outputs, net, edge, load)
        timing = timing_group(cell, output, related, sense, levels)
        delay = interpolate(reader.table(timing, f'cell_{edge}'), in_slew, capacitance,
                            timing.where())
        transition = interpolate(reader.table(timing, f'{edge}_transition'), in_slew,
                                 capacitance, timing.where())
        power = power_group(cell, output, related, levels)
        internal = interpolate(reader.table(power, f'{edge}_power'), in_slew, capacitance,
                               power.where())
        energy += internal + (capacitance * vdd * vdd if edge == 'rise' else 0.0)
        events[net] = (arrival + delay, transition, edge)
        steps.append({'cell': cell.name, 'pin': related, 'net': net, 'edge': edge,
                      'slew': in_slew, 'load': capacitance, 'delay': delay,
                      'internal': internal})
    return events, energy, steps


def toggled(state, index):
    after = list(state)
    after[index] = 1 - state[index]
    return tuple(after)


def edge_state(side, index, edge, sense):
    """The full input state before the toggle that moves the output on edge."""
    start = 0 if (edge == 'rise') == (sense == 'positive') else 1
    return tuple(side[:index]) + (start,) + tuple(side[index:])


def edges_apart(reference, bound, what):
    """Fail unless no value lies within the bound of both edges."""
    larger, smaller = max(reference.values()), min(reference.values())
    if smaller <= 0:
        raise CompareError(f'{what}: composed edges {reference}')
    needed = (1 + bound) / (1 - bound)
    if larger / smaller <= needed:
        raise CompareError(f'{what}: composed edges {smaller:.1f} and {larger:.1f} lie '
                           f'{larger / smaller - 1:.1%} apart, not past {needed - 1:.1%}, so a '
                           f'swapped edge could pass the {bound:.0%} bound')
    return larger / smaller - 1


def check_rows(rows, bound, required):
    """Rows of (label, simulated, reference) with error and whether they agree."""
    return [(label, measured, reference, error, good, required)
            for label, measured, reference, error, good in bench.compare(rows, bound)]


def delay_method(figures, design, spec, library, vdd):
    pin, output, sense = COMPOSED_ARC
    if COMPOSED_ARC not in figures.arcs:
        raise CompareError(f'{design.name} has no arc {bench.arc_label(COMPOSED_ARC)}')
    arc = figures.arcs[COMPOSED_ARC]
    index = design.inputs.index(pin)
    simulated, composed, states, paths = {}, {}, {}, {}
    for edge in ('rise', 'fall'):
        side, delay = arc[edge]
        state = edge_state(side, index, edge, sense)
        events, _, steps = compose(spec, library, design.inputs, list(design.outputs), pin,
                                   state, vdd)
        if output not in events or events[output][2] != edge:
            raise CompareError(f'{design.name}: the composed toggle from '
                               f'{bench.state_text(design.inputs, state)} does not {edge} {output}')
        simulated[edge], composed[edge] = delay * 1e12, events[output][0] * 1e3
        states[edge] = state
        paths[edge] = steps
    edges_apart(composed, DELAY_BOUND, f'{design.name} {bench.arc_label(COMPOSED_ARC)}')
    label = f'{design.name} {pin} to {output}'
    rows = check_rows([(f'{label}, {edge}, from {bench.state_text(design.inputs, states[edge])}',
                        simulated[edge], composed[edge]) for edge in ('rise', 'fall')],
                      DELAY_BOUND, True)
    rows += check_rows([(f'{label}, simulated fall against composed rise', simulated['fall'],
                         composed['rise']),
                        (f'{label}, simulated rise against composed fall', simulated['rise'],
                         composed['fall'])], DELAY_BOUND, False)
    return {'rows': rows, 'paths': paths, 'states': states, 'unit': 'ps'}


def energy_method(figures, design, spec, library, vdd):
    pin, state = ENERGY_TOGGLE
    index = design.inputs.index(pin)
    reverse = toggled(state, index)
    for toggle in ((pin, state), (pin, reverse)):
        if toggle not in figures.toggles:
            raise CompareError(f'{design.name}: no toggle of {pin} from '
                               f'{bench.state_text(design.inputs, toggle[1])}')
    output = next(iter(design.outputs))
    events, energy, steps = compose(spec, library, design.inputs, list(design.outputs), pin,
                                    state, vdd)
    if output not in events or events[output][2] != 'rise':
        raise CompareError(f'{design.name}: the energy toggle does not raise {output}')
    reference = energy * 1e3
    simulated = figures.toggles[(pin, state)] * 1e15
    backwards = figures.toggles[(pin, reverse)] * 1e15
    edge = 'rises' if state[index] == 0 else 'falls'
    label = f'{design.name} {pin} {edge} from {bench.state_text(design.inputs, state)}'
    rows = check_rows([(label, simulated, reference)], ENERGY_BOUND, True)
    rows += check_rows([(f'{label}, the reverse toggle', backwards, reference),
                        (f'{label}, twice the simulated energy', 2 * simulated, reference),
                        (f'{label}, half the simulated energy', simulated / 2, reference)],
                       ENERGY_BOUND, False)
    return {'rows': rows, 'paths': {'rise': steps}, 'states': {'rise': state}, 'unit': 'fJ'}


def method_misses(methods):
    return [label for method in methods.values()
            for label, _, _, _, good, required in method['rows'] if good != required]


# ----------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------

REFERENCE_BLOCK = 'kitref'


def block_figures(root):
    """Area, worst delay and leakage of every block column, from block/report.py."""
    try:
        report = importlib.import_module('report')
        blocks, corners, _ = report.read_blocks(root)
    except ReportError as error:
        raise CompareError(f'blocks: {error}') from None
    columns = []
    for block, (_, _, label) in zip(blocks, report.BLOCKS):
        columns.append({'name': block.name, 'label': label, 'area': block.cell_area,
                        'delay': dict(block.delay), 'leakage': dict(block.leakage)})
    references = [column for column in columns if column['name'] == REFERENCE_BLOCK]
    if len(references) != 1:
        raise CompareError(f'blocks: {len(references)} columns of {REFERENCE_BLOCK}, not one')
    return columns, corners


# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def number(value, digits):
    return '-' if value is None else f'{value:.{digits}f}'


def percent(value, digits=0, sign=''):
    return f'{value * 100:{sign}.{digits}f} %'


def heading(text, rule):
    return [text, rule * len(text), '']


def paragraph(text):
    return bench.paragraph(text)


def listed(words):
    return words[0] if len(words) == 1 else ', '.join(words[:-1]) + ' and ' + words[-1]


def cell_counts(study, name):
    counts = {}
    for cell in study['cells'][name]:
        counts[cell] = counts.get(cell, 0) + 1
    return listed([f'{count} {cell}' if count > 1 else cell
                   for cell, count in sorted(counts.items())])


def connections(name):
    return listed([f'{cell} ({", ".join(f"{pin} = {net}" for pin, net in pins.items())})'
                   for cell, pins in EQUIVALENTS[name]['instances']])


def worst_text(study, name, corners):
    found = [study['worst'][(name, corner.name)] for corner in corners]
    labels = [f'{bench.arc_label(key)}, {edge}' for key, edge, _ in found]
    if len(set(labels)) == 1:
        return f'{labels[0]} at both corners'
    return listed([f'{label} at {corner.short}' for label, corner in zip(labels, corners)])


def method_section(study):
    corner = study['corners'][0]
    if DELAY_BOUND == ENERGY_BOUND:
        bounds = f'Both bounds are {percent(DELAY_BOUND)}.'
    else:
        bounds = (f'The delay bound is {percent(DELAY_BOUND)} and the energy bound '
                  f'{percent(ENERGY_BOUND)}.')
    lines = heading('6 Second methods', '-')
    lines += paragraph(
        f'Two figures of the {EQUIVALENTS[COMPOSED_DESIGN]["label"]} are worked out a second '
        f'time from the kit\'s Liberty of {corner.name}. The delay of '
        f'{bench.arc_label(COMPOSED_ARC)} is composed for each edge in the slowest side state '
        'of the simulation. Each kit cell on the switching path adds its Liberty delay at the '
        'input transition that reaches it and the load it sees, which is the Liberty '
        'capacitance of the kit pins on its output net and the comparison load on a cell '
        'output. The tables are interpolated linearly in slew and in load. The energy of one '
        'toggle is composed as the internal_power of every kit cell that switches, at the '
        'same slews and loads, plus C V^2 of every net that rises. Each check has '
        'cases that swap what it guards: the simulated edges exchanged for the delay, and '
        'for the energy the reverse toggle and a factor of 2 each way. A check must agree '
        f'within its bound and each swapped case must differ. {bounds} The figures of '
        f'``{COMMAND}`` are listed below.')
    rows = []
    for method in study['methods'].values():
        unit = method['unit']
        for label, measured, reference, error, good, required in method['rows']:
            rows.append([label, f'{measured:.2f} {unit}', f'{reference:.2f} {unit}',
                         percent(error, 1, '+'), 'agree' if required else 'differ',
                         'agree' if good else 'differ'])
    lines += bench.rst_table(['Quantity', 'Simulated', 'Liberty', 'Error', 'Required', 'Found'],
                             rows) + ['']
    lines += paragraph('The composed paths are listed below, with each kit cell\'s input '
                       'transition, load and Liberty delay or internal energy.')
    rows = []
    for name, method in study['methods'].items():
        for edge, steps in method['paths'].items():
            state = bench.state_text(study['designs'][COMPOSED_DESIGN].inputs,
                                     method['states'][edge])
            what = 'Delay' if name == 'delay' else 'Energy'
            for step in steps:
                value = (f'{step["delay"] * 1e3:.1f} ps' if name == 'delay'
                         else f'{step["internal"] * 1e3:.2f} fJ')
                rows.append([f'{what}, from {state}', f'{step["cell"]} {step["pin"]}',
                             f'{step["net"]} {step["edge"]}', f'{step["slew"] * 1e3:.1f}',
                             f'{step["load"] * 1e3:.2f}', value])
    lines += bench.rst_table(['Toggle', 'Kit cell and pin', 'Net', 'Slew (ps)', 'Load (fF)',
                              'Liberty'], rows) + ['']
    return lines


def pair_table(study, left, right, corners):
    figures = study['figures']
    designs = study['designs']
    header = ['Figure']
    for corner in corners:
        header += [f'{left} {corner.short}', f'{right} {corner.short}', f'Ratio {corner.short}']
    rows = []

    def constant(label, mine, theirs, digits, ratio_digits=3):
        row = [label]
        for _ in corners:
            row += [number(mine, digits), number(theirs, digits),
                    number(ratio(mine, theirs), ratio_digits)]
        rows.append(row)

    constant('Width (sites)', study['sites'][left], study['sites'][right], 0)
    constant('Area', designs[left].area, designs[right].area, 2)
    constant('Transistors', study['transistors'][left], study['transistors'][right], 0)
    keys = set()
    for corner in corners:
        keys |= set(figures[(left, corner.name)].arcs) | set(figures[(right, corner.name)].arcs)
    for key in sorted(keys, key=lambda key: (key[1], key[0], key[2])):
        for edge in ('rise', 'fall'):
            row = [f'{bench.arc_label(key)}, {edge}']
            for corner in corners:
                values = []
                for name in (left, right):
                    entry = figures[(name, corner.name)].arcs.get(key, {}).get(edge)
                    values.append(None if entry is None else entry[1] * 1e12)
                row += [number(values[0], 1), number(values[1], 1),
                        number(ratio(*values), 3)]
            rows.append(row)
    row = ['Worst arc']
    for corner in corners:
        mine = study['worst'][(left, corner.name)][2] * 1e12
        theirs = study['worst'][(right, corner.name)][2] * 1e12
        row += [f'{mine:.1f}', f'{theirs:.1f}', f'{mine / theirs:.3f}']
    rows.append(row)
    inputs = designs[left].inputs
    for state in bench.all_states(len(inputs)):
        row = [f'Leakage, {bench.state_text(inputs, state)}']
        for corner in corners:
            mine = figures[(left, corner.name)].leakage[state] * 1e12
            theirs = figures[(right, corner.name)].leakage[state] * 1e12
            row += [f'{mine:.1f}', f'{theirs:.1f}', f'{ratio(mine, theirs):.3f}']
        rows.append(row)
    for label, key, scale, digits in (('Mean leakage', 'leakage', 1e12, 1),
                                      ('Energy per operation', 'energy', 1e15, 2)):
        row = [label]
        for corner in corners:
            mine = study[key][(left, corner.name)] * scale
            theirs = study[key][(right, corner.name)] * scale
            row += [f'{mine:.{digits}f}', f'{theirs:.{digits}f}', f'{ratio(mine, theirs):.3f}']
        rows.append(row)
    return bench.rst_table(header, rows)


def summary_table(study, corners):
    header = ['Library cell', 'Against', 'Area']
    for what in ('Worst arc', 'Mean leakage', 'Energy'):
        header += [f'{what} {corner.short}' for corner in corners]
    rows = []
    for left, right in study['pairs']:
        row = [left, right, f'{ratio(study["designs"][left].area, study["designs"][right].area):.3f}']
        for key in ('worst', 'leakage', 'energy'):
            for corner in corners:
                mine = study[key][(left, corner.name)]
                theirs = study[key][(right, corner.name)]
                if key == 'worst':
                    mine, theirs = mine[2], theirs[2]
                row.append(f'{ratio(mine, theirs):.3f}')
        rows.append(row)
    return bench.rst_table(header, rows)


def block_table(columns, corners):
    reference = next(column for column in columns if column['name'] == REFERENCE_BLOCK)
    others = [column for column in columns if column is not reference]
    header = ['Figure', reference['label']]
    for column in others:
        header += [column['label'], 'Ratio']
    rows = []
    figures = [('Cell area (um2)', lambda column: column['area'], 2)]
    figures += [(f'Worst delay, {corner.short} (ps)',
                 lambda column, corner=corner: column['delay'][corner.name], 1)
                for corner in corners]
    figures += [(f'Leakage, {corner.short} (pW)',
                 lambda column, corner=corner: column['leakage'][corner.name], 1)
                for corner in corners]
    for label, value, digits in figures:
        row = [label, f'{value(reference):.{digits}f}']
        for column in others:
            row += [f'{value(column):.{digits}f}', f'{ratio(value(column), value(reference)):.3f}']
        rows.append(row)
    return bench.rst_table(header, rows)


def document(study):
    corners = study['corners']
    designs = study['designs']
    lines = [
        '.. ' + '=' * 70,
        '.. comparison.rst  Library cells and blocks against kit gates',
        f'.. Generated by {GENERATOR} with {study["command"]}. Do not edit.',
        '.. ' + '=' * 70,
        '',
    ]
    lines += heading('Kit comparison', '=')

    # Method
    lines += heading('1 Method', '-')
    lines += paragraph(
        'Each library cell is set beside the kit gates that would otherwise be placed for its '
        'function, and the routed subtractor blocks are set beside kitref. Both sides of every '
        f'cell pair are simulated by ``{study["command"]}`` with one method, in ngspice at both '
        'corners on extracted netlists. The library cells come from ``make extract`` and the '
        'kit cells from ``signoff extract``, which extracts them in the same way. The kit '
        'cells of an equivalent are joined by ideal nets. Every input is driven with a linear '
        f'ramp of {bench.SLEW} ns from 20 % to 80 %, and every output carries {bench.LOAD} pF. '
        'This is the comparison point that the library\'s Liberty grid shares with the kit\'s, '
        'and the characteriser uses the same thresholds.')
    lines += paragraph(
        'A delay runs from 50 % of the input to 50 % of the output. Each arc is timed on both '
        'output edges in every side state, and the slowest side state of each edge gives the '
        'arc\'s delay. The worst arc is the greatest of these delays over every arc and edge. '
        f'{bench.LEAKAGE_DEFINITION} The mean leakage is the mean over every input state. '
        f'{bench.energy_definition(corners)}')
    lines += paragraph(
        f'Widths are in sites of {study["site"]:g} um, and an equivalent\'s width and area are '
        'the sums of its kit cells\'. Transistors are the MOS devices of the schematic, '
        'counted m times each, from cdl/ for the library cells and from the kit\'s '
        f'{study["kit_netlist"]} for the kit cells. Each ratio is the library cell\'s figure '
        'over the equivalent\'s. Areas are in um2, delays in ps, leakage in pW and energy '
        'in fJ.')

    # Equivalents
    lines += heading('2 Equivalents', '-')
    lines += paragraph(
        f'The equivalents of ``{study["command"]}`` are listed below. The full adder '
        'candidates are those of the standby bench, and candidate (c) is mapped by Yosys and '
        'ABC onto the kit\'s typical Liberty in the same run.')
    rows = []
    for name in study['equivalents']:
        rows.append([name, EQUIVALENTS.get(name, {}).get('function', CANDIDATE_CELL),
                     study['descriptions'][name], cell_counts(study, name)])
    lines += bench.rst_table(['Equivalent', 'Function of', 'Construction', 'Kit cells'],
                             rows) + ['']

    # Summary
    lines += heading('3 Summary', '-')
    lines += paragraph(
        f'The ratios of the main figures of ``{study["command"]}`` are listed below, each as '
        'the library cell\'s figure over the equivalent\'s. The blocks\' ratios are given '
        'in Section 5.')
    lines += summary_table(study, corners) + ['']

    # Cells
    lines += heading('4 Cells', '-')
    for number_of_pair, (left, right) in enumerate(study['pairs'], 1):
        lines += heading(f'4.{number_of_pair} {left} against {right}', '~')
        if right in EQUIVALENTS:
            what = (f'the {EQUIVALENTS[right]["label"]} ({right}), whose kit cells are '
                    f'connected as {connections(right)},')
        elif right in study['equivalents']:
            what = (f'{right}, candidate ({right[len(CANDIDATE_PREFIX):]}) of the standby '
                    f'bench, made of {cell_counts(study, right)},')
        else:
            what = right
        lines += paragraph(f'{left} is set beside {what} in the table below from '
                           f'``{study["command"]}``.')
        lines += pair_table(study, left, right, corners) + ['']
        lines += paragraph(f'The worst arc of {left} is {worst_text(study, left, corners)}, and '
                           f'that of {right} is {worst_text(study, right, corners)}.')

    # Blocks
    columns, block_corners = study['blocks']
    lines += heading('5 Blocks', '-')
    lines += paragraph(
        'The blocks are placed, routed and timed by ``make block``, and their figures are read '
        'from those runs by block/report.py\'s readers. The cell area counts the timed chain, '
        'the worst delay is OpenSTA\'s worst input-to-output arrival on the flow\'s '
        'parasitics, and the leakage is OpenSTA\'s report_power summed over the chain from '
        'each corner\'s Liberty. Each ratio is the block\'s figure over kitref\'s. The figures '
        f'of ``{BLOCK_COMMAND}`` and their ratios are listed below.')
    lines += block_table(columns, [corner for corner in corners
                                   if corner.name in block_corners]) + ['']

    lines += method_section(study)

    # Limits
    lines += heading('7 Limits', '-')
    lines += paragraph(
        'The kit cells of each equivalent are joined by ideal nets, so the equivalents '
        'carry no wiring between their cells, while each library cell carries its own '
        'extracted wiring. The cell figures are taken at the one comparison point, and the '
        f'second methods are run at {corners[0].name} only. The block leakage is read from '
        'the Liberty of each side through OpenSTA and is not simulated again.')
    return '\n'.join(lines).rstrip() + '\n'


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def pairs_of(candidates, requested=None):
    pairs = [(CANDIDATE_CELL, CANDIDATE_PREFIX + name) for name in candidates] + OTHER_PAIRS
    if not requested:
        return pairs
    lefts = {left for left, _ in pairs}
    unknown = [name for name in requested if name not in lefts]
    if unknown:
        raise CompareError(f'no pair of {", ".join(unknown)}, only of {", ".join(sorted(lefts))}')
    return [pair for pair in pairs if pair[0] in requested]


def build(pairs, module, candidates, out, netlists, pdk_root):
    """Designs, widths, transistor counts and descriptions of every side."""
    kit_path = bench.kit_lef(pdk_root)
    kit_sizes = bench.lef_sizes(kit_path)
    netlist_path = kit_netlist(pdk_root)
    netlist_text = netlist_path.read_text()
    site = site_width()

    names = []
    for left, right in pairs + [(None, COMPOSED_DESIGN), (None, ENERGY_DESIGN)]:
        for name in (left, right):
            if name is not None and name not in names:
                names.append(name)
    ours = [name for name in names if name.startswith('bo_')]
    equivalents = [name for name in names if not name.startswith('bo_')]
    bench.require_netlists(ours, netlists)
    functions = bench.read_functions(sorted(set(ours) | {CANDIDATE_CELL} | {
        EQUIVALENTS[name]['function'] for name in equivalents if name in EQUIVALENTS}))

    # Kit cells of every equivalent, extracted before the candidates are
    # written, because a candidate's netlist takes the extracted ports
    folder = Path(out) / 'candidates'
    folder.mkdir(parents=True, exist_ok=True)
    chosen = [name for name in candidates if CANDIDATE_PREFIX + name in equivalents]
    kit_cells = set()
    for name in chosen:
        kit_cells |= set(candidate_call(module, 'kit_cells', name, folder))
    for name in equivalents:
        if name in EQUIVALENTS:
            kit_cells |= {cell for cell, _ in EQUIVALENTS[name]['instances']}
    kit_cells = sorted(kit_cells)
    bench.extract_kit_cells(kit_cells, netlists, Path(out) / 'extract')
    bench.require_netlists(kit_cells, netlists)
    texts = {CANDIDATE_PREFIX + name: candidate_call(module, 'subckt', name, folder)
             for name in chosen}

    study = {'designs': {}, 'sites': {}, 'transistors': {}, 'descriptions': {}, 'site': site,
             'cells': {}, 'equivalents': equivalents,
             'kit_netlist': f'{netlist_path.parent.name}/{netlist_path.name}'}
    kit_counts = {cell: transistor_count(netlist_text, cell, shown(netlist_path))
                  for cell in kit_cells}
    descriptions = dict(module.CANDIDATES)
    for name in ours:
        lef = bench.cell_lef(name)
        design = bench.cell_design(name, functions[name], netlists, lef)
        study['designs'][name] = design
        study['sites'][name] = sites(bench.lef_sizes(lef)[name][0], site)
        study['transistors'][name] = own_count(name)
    for name in equivalents:
        if name in EQUIVALENTS:
            spec = EQUIVALENTS[name]
            design = bench.equivalent_design(name, functions[spec['function']], netlists,
                                             kit_sizes, kit_path, spec)
            cells = [cell for cell, _ in spec['instances']]
            study['descriptions'][name] = spec['label']
        else:
            design, cells = candidate_design(
                name, texts[name], candidate_call(module, 'kit_cells', name[len(CANDIDATE_PREFIX):],
                                                  folder),
                functions[CANDIDATE_CELL], kit_sizes, kit_path)
            study['descriptions'][name] = ' '.join(
                str(descriptions[name[len(CANDIDATE_PREFIX):]]).split())
        study['designs'][name] = design
        study['cells'][name] = cells
        study['sites'][name] = sum(sites(kit_sizes[cell][0], site) for cell in cells)
        study['transistors'][name] = sum(kit_counts[cell] for cell in cells)
    return study


def run(study, pairs, corners, out, netlists, pdk_root, jobs, blocks_root):
    figures, wrong = bench.simulate(study['designs'], corners, Path(out) / 'run', netlists,
                                    pdk_root, jobs)
    if wrong:
        raise CompareError('logic check failed:\n  ' + '\n  '.join(wrong))
    study.update(figures=figures, pairs=pairs, corners=corners, worst={}, leakage={},
                 energy={})
    for (name, corner), found in figures.items():
        study['worst'][(name, corner)] = worst_arc(found)
        study['leakage'][(name, corner)] = mean_leakage(found, study['designs'][name].inputs)
        study['energy'][(name, corner)] = found.energy

    first = corners[0]
    library = bench.liberty_library(bench.kit_liberty(pdk_root, first))
    study['methods'] = {
        'delay': delay_method(figures[(COMPOSED_DESIGN, first.name)],
                              study['designs'][COMPOSED_DESIGN], EQUIVALENTS[COMPOSED_DESIGN],
                              library, first.vdd),
        'energy': energy_method(figures[(ENERGY_DESIGN, first.name)],
                                study['designs'][ENERGY_DESIGN], EQUIVALENTS[ENERGY_DESIGN],
                                library, first.vdd),
    }
    study['blocks'] = block_figures(blocks_root)
    return study


def main(argv=None):
    parser = argparse.ArgumentParser(description='Library cells and blocks against kit gates')
    parser.add_argument('--cell', action='append', metavar='CELL',
                        help='only the pairs of this library cell (repeatable)')
    parser.add_argument('--jobs', type=int, default=1, help='ngspice runs at once')
    parser.add_argument('--run', default=str(ROOT / 'build' / 'compare'), help='run folder')
    parser.add_argument('--out', default=str(ROOT / 'build' / 'doc' / 'comparison.rst'))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise CompareError('--jobs must be 1 or more')
    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root or shutil.which('ngspice') is None:
        raise CompareError('PDK_ROOT and ngspice are both needed')

    module = load_candidates()
    candidates = candidate_names(module)
    pairs = pairs_of(candidates, args.cell)
    corners = bench.read_corners()
    netlists = ROOT / 'build' / 'extracted'
    out = Path(args.run)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    study = build(pairs, module, candidates, out, netlists, pdk_root)
    study['command'] = COMMAND if not args.cell else (
        f'python3 {GENERATOR}' + ''.join(f' --cell {name}' for name in args.cell))
    run(study, pairs, corners, out, netlists, pdk_root, args.jobs, ROOT / 'build' / 'block')

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(document(study))
    print(f'compare: wrote {shown(args.out)}')
    for name, method in study['methods'].items():
        for label, measured, reference, error, good, required in method['rows']:
            verdict = 'pass' if good == required else 'MISS'
            print(f'  {label}: {measured:.2f} against {reference:.2f} {method["unit"]}, '
                  f'{error:+.1%}, {"agrees" if good else "differs"}, {verdict}')
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f'compare: cpu {children.ru_utime + children.ru_stime:.1f} s in ngspice, tclsh, '
          f'Yosys and signoff extract, {own.ru_utime + own.ru_stime:.1f} s in the study')
    misses = method_misses(study['methods'])
    if misses:
        print('compare: FAIL: ' + '; '.join(misses), file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except (CompareError, KitPairsError, LibertyError, ReportError) as error:
        print(f'compare: FAIL: {error}', file=sys.stderr)
        sys.exit(2)
