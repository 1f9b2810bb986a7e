#!/usr/bin/env python3
# ======================================================================
# kit_pairs.py  Library cells against their kit-gate equivalents
# ======================================================================

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / 'checks'))

import liberty as reader  # noqa: E402
from liberty import LibertyError  # noqa: E402
from project import ProjectError, read_limits  # noqa: E402

# ----------------------------------------------------------------------
# Comparison point and transient
# ----------------------------------------------------------------------

SLEW          = 0.0966      # ns, 20 % to 80 %
LOAD          = 0.0234      # pF on every output
RAMP          = SLEW / 0.6  # ns, 0 % to 100 %
LEAD          = 0.1         # ns before the input edge
SETTLE        = 0.30        # ns after the ramp, as the characteriser
SETTLE_PF     = 24.0        # ns per pF of load
SLOW_SCALE    = 1.5         # on the settling time below 1.15 V
STEP          = 0.010       # ns, largest time step
LEVEL_SHARE   = 0.10        # logic check, share of the supply
SETTLED_SHARE = 0.02        # end of the window, share of the supply

# ----------------------------------------------------------------------
# Second methods
# ----------------------------------------------------------------------

# Each bound lies below what its swapped case moves. The kit arc's edges
# lie 22 % apart and bo_fa_1's CI to CO edges 7 %, exchanging A and B
# moves a nand2 state by 36 % or more, and a wrong edge or a factor of 2
# moves the energy by half or more. The extracted nand2 leaks up to 19 %
# less than its Liberty at typ, where the kit's schematic netlist gives
# 12 %, because shared diffusion shrinks its drain junctions.
DELAY_TOLERANCE   = 0.10
OWN_TOLERANCE     = 0.02
LEAKAGE_TOLERANCE = 0.15
ENERGY_TOLERANCE  = 0.15
SECOND_CELL       = 'sg13g2_nand2_1'
SECOND_PIN        = 'A'
OWN_CELL          = 'bo_fa_1'
OWN_ARC           = ('CI', 'CO', 'positive')

# ----------------------------------------------------------------------
# Designs and pairs
# ----------------------------------------------------------------------

KIT = 'ihp-sg13g2'

# Each kit-gate equivalent has the ports of the cell whose function it
# must match. Its instances connect kit pins to those ports or to inner
# nets.
EQUIVALENTS = {
    'kit_ama1': {
        'function': 'bo_fa_ama1_1',
        'label': 'a21oi and inverter pair',
        'instances': [
            ('sg13g2_a21oi_1', {'A1': 'A', 'A2': 'CI', 'B1': 'B', 'Y': 'S'}),
            ('sg13g2_inv_1',   {'A': 'S', 'Y': 'CO'}),
        ],
    },
    'kit_ha': {
        'function': 'bo_ha_1',
        'label': 'xor2 and and2 pair',
        'instances': [
            ('sg13g2_xor2_1', {'A': 'A', 'B': 'B', 'X': 'S'}),
            ('sg13g2_and2_1', {'A': 'A', 'B': 'B', 'X': 'CO'}),
        ],
    },
    'kit_fa': {
        'function': 'bo_fa_1',
        'label': 'NAND-NAND kit-gate adder',
        'instances': [
            ('sg13g2_xor2_1',  {'A': 'A',  'B': 'B',  'X': 'ab'}),
            ('sg13g2_xor2_1',  {'A': 'ab', 'B': 'CI', 'X': 'S'}),
            ('sg13g2_nand2_1', {'A': 'A',  'B': 'B',  'Y': 'g1'}),
            ('sg13g2_nand2_1', {'A': 'CI', 'B': 'ab', 'Y': 'g2'}),
            ('sg13g2_nand2_1', {'A': 'g1', 'B': 'g2', 'Y': 'CO'}),
        ],
    },
}

# Kit cells simulated alone, for the second methods
SINGLE_KIT = {
    'sg13g2_nand2_1': {'ports': ['Y', 'A', 'B'], 'inputs': ['A', 'B'],
                       'outputs': {'Y': '1110'}},
}

PAIRS = [
    ('bo_fa_ama1_1', 'kit_ama1'),
    ('bo_fa_ama1_1', 'bo_fa_1'),
    ('bo_ha_1',      'kit_ha'),
    ('bo_fa_1',      'kit_fa'),
]


def energy_definition(corners):
    windows = ', '.join(f'{stop_time(corner) - LEAD:.3f} ns at {corner.name}' for corner in corners)
    return ('Energy per operation is the mean, over every single-input toggle from every '
            'input state, of the energy drawn from the supply from the start of the input '
            f'ramp to the end of a fixed window ({windows}), less the supply\'s leakage in '
            'the starting state over the same time. Every output carries its load '
            'throughout, so a rising output brings its load\'s C V^2. The energy that the '
            'input sources put into the input pins is not counted.')


LEAKAGE_DEFINITION = (
    'Leakage is the power drawn at a DC operating point from every source, which is the '
    'supply and each input held high.')


class KitPairsError(Exception):
    pass


@dataclass
class Design:
    name: str
    label: str
    inputs: list
    outputs: dict
    ports: list
    subckt: str
    cells: list
    text: str = ''
    area: float = 0.0
    area_source: str = ''


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def short(self):
        return self.name.split('_')[0]


@dataclass
class Figures:
    leakage: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    energy: float = 0.0
    toggles: dict = field(default_factory=dict)


# ----------------------------------------------------------------------
# States
# ----------------------------------------------------------------------

def all_states(count):
    """Input states as bit tuples, the first input the most significant."""
    return [tuple((code >> (count - 1 - bit)) & 1 for bit in range(count))
            for code in range(1 << count)]


def state_code(state):
    code = 0
    for bit in state:
        code = code * 2 + bit
    return code


def value_of(design, output, state):
    return int(design.outputs[output][state_code(state)])


def state_text(names, state):
    return ' '.join(f'{name}{bit}' for name, bit in zip(names, state))


# ----------------------------------------------------------------------
# Cell functions
# ----------------------------------------------------------------------

TCL_FUNCTIONS = r'''
source [lindex $argv 0]
foreach name [lrange $argv 1 end] {
    set cell [functions::cell $name]
    set inputs [dict get $cell inputs]
    set count [llength $inputs]
    puts "cell $name"
    puts "ports [dict get $cell ports]"
    puts "inputs $inputs"
    foreach {output expression} [dict get $cell outputs] {
        set bits ""
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set state {}
            for {set bit 0} {$bit < $count} {incr bit} {
                dict set state [lindex $inputs $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
            }
            append bits [functions::evaluate $expression $state]
        }
        puts "output $output $bits"
    }
}
'''


def read_functions(names):
    """Truth tables of cells from models/functions.tcl, through tclsh."""
    if shutil.which('tclsh') is None:
        raise KitPairsError('tclsh is needed to read models/functions.tcl')
    arguments = ' '.join(['{' + str(ROOT / 'models' / 'functions.tcl') + '}', *names])
    done = subprocess.run(['tclsh'], input=f'set argv [list {arguments}]\n' + TCL_FUNCTIONS,
                          capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise KitPairsError(f'models/functions.tcl: {done.stderr.strip() or done.stdout.strip()}')
    return parse_functions(done.stdout, names)


def parse_functions(text, names):
    cells, current = {}, None
    for raw in text.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0] == 'cell' and len(words) == 2:
            current = cells.setdefault(words[1], {'ports': None, 'inputs': None, 'outputs': {}})
        elif current is None:
            raise KitPairsError(f'cell functions: line before any cell: {raw!r}')
        elif words[0] in ('ports', 'inputs') and len(words) > 1:
            current[words[0]] = words[1:]
        elif words[0] == 'output' and len(words) == 3 and re.fullmatch(r'[01]+', words[2]):
            current['outputs'][words[1]] = words[2]
        else:
            raise KitPairsError(f'cell functions: unparsed line {raw!r}')
    for name in names:
        cell = cells.get(name)
        if cell is None or cell['ports'] is None or cell['inputs'] is None or not cell['outputs']:
            raise KitPairsError(f'cell functions: {name} is missing or incomplete')
        states = 1 << len(cell['inputs'])
        for output, bits in cell['outputs'].items():
            if len(bits) != states:
                raise KitPairsError(f'cell functions: {name} {output} has {len(bits)} '
                                    f'values for {states} states')
        if sorted(cell['ports']) != sorted(cell['inputs'] + list(cell['outputs'])):
            raise KitPairsError(f'cell functions: {name} ports differ from its inputs and outputs')
    return {name: cells[name] for name in names}


# ----------------------------------------------------------------------
# Areas
# ----------------------------------------------------------------------

def lef_sizes(path):
    """SIZE width and height (um) of every MACRO of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise KitPairsError(f'{path}: no such LEF file')
    sizes, macro, definitions = {}, None, False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith('#'):
            continue
        if words == ['PROPERTYDEFINITIONS']:
            definitions = True
        elif definitions:
            definitions = words != ['END', 'PROPERTYDEFINITIONS']
        elif words[0] == 'MACRO':
            if len(words) != 2 or macro is not None:
                raise KitPairsError(f'{path}:{number}: unparsed MACRO line {raw!r}')
            macro = words[1]
        elif words[0] == 'SIZE' and macro is not None:
            match = re.fullmatch(r'\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*', raw)
            if match is None:
                raise KitPairsError(f'{path}:{number}: unparsed SIZE line {raw!r}')
            if macro in sizes:
                raise KitPairsError(f'{path}:{number}: {macro} has a second SIZE')
            try:
                width, height = float(match.group(1)), float(match.group(2))
            except ValueError:
                raise KitPairsError(f'{path}:{number}: unparsed SIZE line {raw!r}') from None
            if width <= 0 or height <= 0:
                raise KitPairsError(f'{path}:{number}: {macro} has an empty SIZE')
            sizes[macro] = (width, height)
        elif words[0] == 'END' and len(words) == 2 and words[1] == macro:
            if macro not in sizes:
                raise KitPairsError(f'{path}: MACRO {macro} has no SIZE')
            macro = None
    if macro is not None or definitions:
        raise KitPairsError(f'{path}: {"MACRO " + macro if macro else "PROPERTYDEFINITIONS"} '
                            f'has no END')
    return sizes


def macro_area(sizes, name, path):
    if name not in sizes:
        raise KitPairsError(f'{path}: no MACRO {name}')
    width, height = sizes[name]
    return width * height


def kit_lef(pdk_root):
    return Path(pdk_root) / KIT / 'libs.ref' / 'sg13g2_stdcell' / 'lef' / 'sg13g2_stdcell.lef'


def cell_lef(name, root=ROOT):
    """The built LEF of a cell, or the committed one when none is built."""
    for path in (root / 'build' / 'lef' / f'{name}.lef', root / 'lef' / f'{name}.lef'):
        if path.is_file():
            return path
    raise KitPairsError(f'no LEF of {name} in build/lef or lef; run make layout')


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def subckt_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise KitPairsError(f'{path}: no such netlist')
    found = re.findall(r'^\.subckt\s+' + re.escape(name) + r'\s+(.*)$', path.read_text(),
                       re.M | re.I)
    if len(found) != 1:
        raise KitPairsError(f'{path}: {len(found)} subcircuits {name}, not one')
    return found[0].split()


def missing_netlists(names, folder):
    return [shown(Path(folder) / f'{name}.spice') for name in names
            if not (Path(folder) / f'{name}.spice').is_file()]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def extract_kit_cells(cells, netlists, out):
    """Kit cells through signoff extract, as the library cells are extracted."""
    if not cells:
        return
    if shutil.which('signoff') is None:
        raise KitPairsError('signoff is needed to extract the kit cells')
    done = subprocess.run(['signoff', 'extract', str(ROOT / 'signoff' / 'bo_stdcell.toml'),
                           *cells, '--to', str(netlists), '--out', str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise KitPairsError(f'signoff extract failed: {done.stdout[-400:]}{done.stderr[-400:]}')


def cell_design(name, function, netlists, lef_path):
    path = Path(netlists) / f'{name}.spice'
    ports = subckt_ports(path, name)
    expected = sorted(function['ports'] + ['VDD', 'VSS'])
    if sorted(ports) != expected:
        raise KitPairsError(f'{path}: ports {" ".join(ports)} differ from the function\'s')
    sizes = lef_sizes(lef_path)
    return Design(name, name, function['inputs'], dict(function['outputs']), ports, name,
                  [name], area=macro_area(sizes, name, lef_path), area_source=str(lef_path))


def equivalent_design(name, function, netlists, kit_sizes, kit_lef_path, spec=None):
    spec = spec or EQUIVALENTS[name]
    ports = function['ports'] + ['VDD', 'VSS']
    lines = [f'.subckt {name} {" ".join(ports)}']
    area = 0.0
    for number, (cell, pins) in enumerate(spec['instances']):
        cell_ports = subckt_ports(Path(netlists) / f'{cell}.spice', cell)
        wanted = sorted(list(pins) + ['VDD', 'VSS'])
        if sorted(cell_ports) != wanted:
            raise KitPairsError(f'{cell}: ports {" ".join(cell_ports)} differ from '
                                f'{" ".join(wanted)}')
        nets = [pins.get(port, port) for port in cell_ports]
        lines.append(f'X{number} {" ".join(nets)} {cell}')
        area += macro_area(kit_sizes, cell, kit_lef_path)
    lines.append('.ends')
    return Design(name, spec['label'], function['inputs'], dict(function['outputs']), ports,
                  name, sorted({cell for cell, _ in spec['instances']}), '\n'.join(lines),
                  area=area, area_source=str(kit_lef_path))


def single_kit_design(name, netlists, kit_sizes, kit_lef_path):
    spec = SINGLE_KIT[name]
    ports = subckt_ports(Path(netlists) / f'{name}.spice', name)
    if sorted(ports) != sorted(spec['ports'] + ['VDD', 'VSS']):
        raise KitPairsError(f'{name}: ports {" ".join(ports)} differ from {spec["ports"]}')
    return Design(name, name, spec['inputs'], dict(spec['outputs']), ports, name, [name],
                  area=macro_area(kit_sizes, name, kit_lef_path), area_source=str(kit_lef_path))


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def stop_time(corner):
    scale = SLOW_SCALE if corner.vdd < 1.15 else 1.0
    return LEAD + RAMP + scale * (SETTLE + SETTLE_PF * LOAD)


# Extracted netlists hold MOS devices and plain capacitors only, so the
# MOS section is the whole model setup, as in the sizing bench.
def header(title, corner, design, netlists, pdk_root):
    models = Path(pdk_root) / KIT / 'libs.tech' / 'ngspice' / 'models'
    lines = [f'* {title}',
             f'.lib {models}/cornerMOSlv.lib mos_{corner.process}',
             f'.temp {corner.temp:g}']
    lines += [f'.include {(Path(netlists) / f"{cell}.spice").resolve()}' for cell in design.cells]
    if design.text:
        lines.append(design.text)
    return lines


def instance(tag, design, nets):
    return f'X{tag} {" ".join(nets[port] for port in design.ports)} {design.subckt}'


def echo(key):
    return f'echo "r {key} $&{key}"'


def operating_deck(design, corner, netlists, pdk_root):
    """One instance per input state, each with sources of its own."""
    vdd = corner.vdd
    lines = header(f'{design.name} leakage and logic, {corner.name}', corner, design,
                   netlists, pdk_root)
    keys, body = [], ['op']
    for state in all_states(len(design.inputs)):
        tag = 's' + ''.join(map(str, state))
        nets = {'VDD': f'vdd_{tag}', 'VSS': '0'}
        lines.append(f'Vdd_{tag} vdd_{tag} 0 {vdd:g}')
        for pin, bit in zip(design.inputs, state):
            node = f'{pin.lower()}_{tag}'
            lines.append(f'Vin_{pin.lower()}_{tag} {node} 0 {bit * vdd:g}')
            nets[pin] = node
            body.append(f'let i_{pin.lower()}_{tag} = i(vin_{pin.lower()}_{tag})')
            keys.append(f'i_{pin.lower()}_{tag}')
        for output in design.outputs:
            nets[output] = f'{output.lower()}_{tag}'
            body.append(f'let v_{output.lower()}_{tag} = v({output.lower()}_{tag})')
            keys.append(f'v_{output.lower()}_{tag}')
        lines.append(instance(tag, design, nets))
        body.append(f'let i_vdd_{tag} = i(vdd_{tag})')
        keys.append(f'i_vdd_{tag}')
    body += [echo(key) for key in keys]
    return lines + control(body), keys


def toggle_deck(design, corner, netlists, pdk_root):
    """One instance per input and starting state, all switched at LEAD."""
    vdd, stop = corner.vdd, stop_time(corner)
    lines = header(f'{design.name} toggles, {corner.name}', corner, design, netlists, pdk_root)
    lines.append(f'Vhigh high 0 {vdd:g}')
    measures, keys, toggles = [], [], []
    half = vdd / 2
    for index, pin in enumerate(design.inputs):
        for state in all_states(len(design.inputs)):
            tag = f't{pin.lower()}_{"".join(map(str, state))}'
            after = list(state)
            after[index] = 1 - state[index]
            edge = 'rise' if after[index] else 'fall'
            start, end = state[index] * vdd, after[index] * vdd
            nets = {'VDD': f'vdd_{tag}', 'VSS': '0'}
            lines.append(f'Vdd_{tag} vdd_{tag} 0 {vdd:g}')
            lines.append(f'Vin_{tag} in_{tag} 0 PWL(0 {start:g} {LEAD:g}n {start:g} '
                         f'{LEAD + RAMP:.6g}n {end:g})')
            for other, bit in zip(design.inputs, state):
                nets[other] = 'high' if bit else '0'
            nets[pin] = f'in_{tag}'
            for output in design.outputs:
                node = f'{output.lower()}_{tag}'
                nets[output] = node
                lines.append(f'C{output.lower()}_{tag} {node} 0 {LOAD:g}p')
                for key, time in ((f'u_{output.lower()}_{tag}', LEAD / 2),
                                  (f'w_{output.lower()}_{tag}', stop)):
                    measures.append(f'meas tran {key} find v({node}) at={time:.6g}n')
                    keys.append(key)
                old = value_of(design, output, state)
                new = value_of(design, output, tuple(after))
                if old != new:
                    out_edge = 'rise' if new else 'fall'
                    key = f'd_{output.lower()}_{tag}'
                    measures.append(f'meas tran {key} trig v(in_{tag}) val={half:g} {edge}=1 '
                                    f'targ v({node}) val={half:g} {out_edge}=last')
                    keys.append(key)
            lines.append(instance(tag, design, nets))
            measures.append(f'meas tran q_{tag} integ i(vdd_{tag}) from={LEAD:g}n to={stop:.6g}n')
            measures.append(f'meas tran i_{tag} find i(vdd_{tag}) at={LEAD / 2:g}n')
            keys += [f'q_{tag}', f'i_{tag}']
            toggles.append((pin, state, tag))
    body = [f'tran {STEP:g}n {stop:.6g}n 0 {STEP:g}n'] + measures + [echo(key) for key in keys]
    return lines + control(body), keys, toggles


def control(body):
    return ['', '.control', 'set num_threads=1', *body, 'quit', '.endc', '.end']


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

RESULT = re.compile(r'^r (\w+) (\S+)\s*$')
TROUBLE = re.compile(r'\b(error|fatal|abort|aborted|failed|singular|warning)\b'
                     r'|no such|not found|could not|cannot|can\'t', re.I)


def run_deck(folder, name, lines, pdk_root):
    """Run one deck in a folder of its own and return its output."""
    folder = Path(folder) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = Path(pdk_root) / KIT / 'libs.tech' / 'ngspice' / '.spiceinit'
    if not spiceinit.is_file():
        raise KitPairsError(f'{spiceinit}: no such file')
    shutil.copy(spiceinit, folder / '.spiceinit')
    deck = folder / f'{name}.sp'
    deck.write_text('\n'.join(lines) + '\n')
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS='1')
    done = subprocess.run(['ngspice', '-b', deck.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    (folder / f'{name}.log').write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise KitPairsError(f'{deck}: ngspice exited with {done.returncode}')
    trouble = TROUBLE.search(done.stdout + done.stderr)
    if trouble:
        raise KitPairsError(f'{deck}: ngspice reported "{trouble.group(0)}", see {name}.log')
    return done.stdout


def parse_results(text, keys, deck):
    """Values of the "r KEY VALUE" lines; every key exactly once, finite."""
    values = {}
    for raw in text.splitlines():
        if not raw.startswith('r '):
            continue
        match = RESULT.match(raw)
        if match is None:
            raise KitPairsError(f'{deck}: unparsed result line {raw!r}')
        key, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise KitPairsError(f'{deck}: {key} is not a number ({word!r})')
        if key in values:
            raise KitPairsError(f'{deck}: {key} is given twice')
        values[key] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise KitPairsError(f'{deck}: no result for {", ".join(missing[:4])}'
                            + (f' and {len(missing) - 4} more' if len(missing) > 4 else ''))
    return values


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def leakage_power(vdd, supply_current, input_currents):
    """Power from the supply and from each input held high (W).

    input_currents maps each input to (level, current through its source).
    A source at 0 V delivers no power.
    """
    power = -vdd * supply_current
    for level, current in input_currents.values():
        if level not in (0, 1):
            raise KitPairsError(f'input level {level} is not 0 or 1')
        power += -level * vdd * current
    return power


def logic_errors(design, corner, values):
    wrong = []
    for state in all_states(len(design.inputs)):
        tag = 's' + ''.join(map(str, state))
        for output in design.outputs:
            level = values[f'v_{output.lower()}_{tag}']
            if not settled(level, value_of(design, output, state), corner.vdd, LEVEL_SHARE):
                wrong.append(f'{design.name} {output} = {level:.3f} V at '
                             f'{state_text(design.inputs, state)}, {corner.name}')
    return wrong


def settled(level, bit, vdd, share):
    return level > (1 - share) * vdd if bit else level < share * vdd


def leakage_figures(design, corner, values):
    table = {}
    for state in all_states(len(design.inputs)):
        tag = 's' + ''.join(map(str, state))
        inputs = {pin: (bit, values[f'i_{pin.lower()}_{tag}'])
                  for pin, bit in zip(design.inputs, state)}
        table[state] = leakage_power(corner.vdd, values[f'i_vdd_{tag}'], inputs)
    return table


def transition_energy(vdd, charge, leakage_current, window):
    """Supply energy over the window less the starting state's leakage (J)."""
    return -vdd * (charge - leakage_current * window)


def mean_energy(energies, inputs):
    expected = len(inputs) * (1 << len(inputs))
    if len(energies) != expected:
        raise KitPairsError(f'energy needs {expected} toggles, not {len(energies)}')
    return sum(energies.values()) / len(energies)


def slowest(candidates):
    """(side state, delay) of the greatest delay; of equal delays the first."""
    if not candidates:
        raise KitPairsError('no side state to choose from')
    best = None
    for state, delay in candidates:
        if not math.isfinite(delay) or delay <= 0:
            raise KitPairsError(f'side state {state} has delay {delay}')
        if best is None or delay > best[1]:
            best = (state, delay)
    return best


def toggle_figures(design, corner, values, toggles):
    """Arcs with their slowest side states, and each toggle's energy."""
    stop = stop_time(corner)
    window = (stop - LEAD) * 1e-9
    candidates, energies, errors = {}, {}, []
    for pin, state, tag in toggles:
        index = design.inputs.index(pin)
        after = list(state)
        after[index] = 1 - state[index]
        after = tuple(after)
        for output in design.outputs:
            old = value_of(design, output, state)
            new = value_of(design, output, after)
            start = values[f'u_{output.lower()}_{tag}']
            end = values[f'w_{output.lower()}_{tag}']
            if not settled(start, old, corner.vdd, LEVEL_SHARE):
                errors.append(f'{design.name} {output} starts at {start:.3f} V, toggle of {pin} '
                              f'from {state_text(design.inputs, state)}, {corner.name}')
            if not settled(end, new, corner.vdd, SETTLED_SHARE):
                errors.append(f'{design.name} {output} ends at {end:.3f} V, toggle of {pin} '
                              f'from {state_text(design.inputs, state)}, {corner.name}')
            if old == new:
                continue
            sense = 'positive' if new == after[index] else 'negative'
            out_edge = 'rise' if new else 'fall'
            side = tuple(bit for number, bit in enumerate(state) if number != index)
            delay = values[f'd_{output.lower()}_{tag}']
            candidates.setdefault((pin, output, sense), {}).setdefault(out_edge, []).append(
                (side, delay))
        energies[(pin, state)] = transition_energy(corner.vdd, values[f'q_{tag}'],
                                                   values[f'i_{tag}'], window)
    if errors:
        raise KitPairsError('outputs off their levels in the transient:\n  ' + '\n  '.join(errors))
    arcs = {}
    for key, edges in candidates.items():
        arcs[key] = {edge: slowest(found) for edge, found in edges.items()}
    return arcs, energies


# ----------------------------------------------------------------------
# Second methods
# ----------------------------------------------------------------------

def error_of(measured, reference):
    if not math.isfinite(reference) or reference <= 0 or not math.isfinite(measured):
        raise KitPairsError(f'cannot compare {measured} with {reference}')
    return measured / reference - 1


def compare(rows, tolerance):
    """Rows of (label, measured, reference); each with its error and verdict."""
    result = []
    for label, measured, reference in rows:
        error = error_of(measured, reference)
        result.append((label, measured, reference, error, abs(error) <= tolerance))
    return result


def edges_apart(reference, tolerance):
    """Fail unless the two edges differ by more than twice the tolerance."""
    rise, fall = reference['rise'], reference['fall']
    apart = min(abs(rise / fall - 1), abs(fall / rise - 1))
    if apart <= 2 * tolerance:
        raise KitPairsError(f'rise {rise} and fall {fall} lie {apart:.1%} apart, within twice '
                            f'the {tolerance:.0%} tolerance, so a swapped edge would pass')
    return apart


def delay_rows(measured, reference):
    return [(edge, measured[edge], reference[edge]) for edge in ('rise', 'fall')]


def energy_reference(internal, load, vdd):
    """Supply energy of a rising output: internal energy plus the load's C V^2."""
    return internal + load * vdd * vdd


def liberty_cell(path, name):
    return reader.only(liberty_library(path), 'cell', name)


def liberty_library(path):
    library = reader.read_liberty(path)
    units = {'time_unit': '1ns', 'leakage_power_unit': '1pW', 'voltage_unit': '1V'}
    wrong = [unit for unit, text in units.items() if reader.text(library, unit) != text]
    if library.attributes.get('capacitive_load_unit', ([], 0))[0] != [['1', 'pf']]:
        wrong.append('capacitive_load_unit')
    if wrong:
        raise KitPairsError(f'{path}: units differ: {", ".join(wrong)}')
    return library


def liberty_delays(cell, output, pin, side_states, inputs):
    """cell_rise and cell_fall of the group of pin to output whose when holds."""
    result = {}
    where = cell.where()
    for edge, kind in (('rise', 'cell_rise'), ('fall', 'cell_fall')):
        groups = []
        for timing in reader.children(reader.only(cell, 'pin', output), 'timing'):
            if reader.text(timing, 'related_pin') != pin:
                continue
            when = timing.attributes.get('when')
            if when is not None:
                levels = dict(zip([name for name in inputs if name != pin], side_states[edge]))
                levels[pin] = 0
                if not reader.evaluate(when[0], levels, timing.where()):
                    continue
            groups.append(timing)
        if len(groups) != 1:
            raise KitPairsError(f'{where}: {len(groups)} timing groups of {pin} to {output} '
                                f'hold in the side state {side_states[edge]}')
        result[edge] = reader.at(reader.table(groups[0], kind), SLEW, LOAD, groups[0].where())
    return result


def liberty_leakage(cell, inputs, states):
    result = {}
    for state in states:
        levels = dict(zip(inputs, state))
        found = [reader.number(group, 'value') for group in reader.children(cell, 'leakage_power')
                 if 'when' in group.attributes
                 and reader.evaluate(reader.text(group, 'when'), levels, group.where())]
        if len(found) != 1:
            raise KitPairsError(f'{cell.where()}: {len(found)} leakage states hold for {state}')
        result[state] = found[0]
    return result


def liberty_internal(cell, pin, kind):
    groups = [group for group in reader.descendants(cell, 'internal_power')
              if reader.text(group, 'related_pin') == pin]
    if len(groups) != 1:
        raise KitPairsError(f'{cell.where()}: {len(groups)} internal_power groups of {pin}')
    return reader.at(reader.table(groups[0], kind), SLEW, LOAD, groups[0].where())


def kit_liberty(pdk_root, corner):
    return (Path(pdk_root) / KIT / 'libs.ref' / 'sg13g2_stdcell' / 'lib'
            / f'sg13g2_stdcell_{corner.name}.lib')


def own_liberty(corner, root=ROOT):
    return root / 'build' / 'lib' / f'bo_stdcell_{corner.name}.lib'


def second_methods(kit_figures, kit_design, own_figures, own_design, corner, pdk_root):
    """Rows per method: delay of a kit arc and of bo_fa_1 CI to CO, leakage, energy."""
    methods = {}

    # Kit arc against the kit's Liberty
    kit_cell = liberty_cell(kit_liberty(pdk_root, corner), kit_design.name)
    output = next(iter(kit_design.outputs))
    arc = kit_figures.arcs[(SECOND_PIN, output, 'negative')]
    reference = liberty_delays(kit_cell, output, SECOND_PIN,
                               {edge: arc[edge][0] for edge in arc}, kit_design.inputs)
    edges_apart(reference, DELAY_TOLERANCE)
    reference = {edge: value * 1e3 for edge, value in reference.items()}
    measured = {edge: arc[edge][1] * 1e12 for edge in arc}
    methods['kit_delay'] = (f'{kit_design.name} {SECOND_PIN} to {output}, ps',
                            DELAY_TOLERANCE, compare(delay_rows(measured, reference),
                                                     DELAY_TOLERANCE))

    # bo_fa_1 CI to CO against the project's Liberty
    own_cell = liberty_cell(own_liberty(corner), own_design.name)
    pin, out, sense = OWN_ARC
    arc = own_figures.arcs[(pin, out, sense)]
    reference = liberty_delays(own_cell, out, pin, {edge: arc[edge][0] for edge in arc},
                               own_design.inputs)
    edges_apart(reference, OWN_TOLERANCE)
    reference = {edge: value * 1e3 for edge, value in reference.items()}
    measured = {edge: arc[edge][1] * 1e12 for edge in arc}
    methods['own_delay'] = (f'{own_design.name} {pin} to {out}, ps', OWN_TOLERANCE,
                            compare(delay_rows(measured, reference), OWN_TOLERANCE))

    # Leakage of every state against the kit's Liberty
    states = all_states(len(kit_design.inputs))
    reference = liberty_leakage(kit_cell, kit_design.inputs, states)
    rows = [(state_text(kit_design.inputs, state), kit_figures.leakage[state] * 1e12,
             reference[state]) for state in states]
    methods['leakage'] = (f'{kit_design.name} leakage, pW', LEAKAGE_TOLERANCE,
                          compare(rows, LEAKAGE_TOLERANCE))

    # One rising output's energy against internal_power plus C V^2
    state, energy = output_toggle(kit_figures, kit_design, SECOND_PIN, output, 'rise')
    internal = liberty_internal(kit_cell, SECOND_PIN, 'rise_power')
    reference = energy_reference(internal, LOAD, corner.vdd) * 1e3
    label = f'{output} rise, {SECOND_PIN} falls from {state_text(kit_design.inputs, state)}'
    methods['energy'] = (f'{kit_design.name} energy, fJ', ENERGY_TOLERANCE,
                         compare([(label, energy * 1e15, reference)], ENERGY_TOLERANCE))
    return methods


def output_toggle(figures, design, pin, output, edge):
    """The toggle of pin that moves output on edge, and its energy (J)."""
    index = design.inputs.index(pin)
    before, after = (0, 1) if edge == 'rise' else (1, 0)
    found = []
    for (toggled, state), energy in figures.toggles.items():
        if toggled != pin:
            continue
        moved = list(state)
        moved[index] = 1 - state[index]
        levels = (value_of(design, output, state), value_of(design, output, tuple(moved)))
        if levels == (before, after):
            found.append((state, energy))
    if len(found) != 1:
        raise KitPairsError(f'{design.name}: {len(found)} toggles of {pin} move {output} '
                            f'on {edge}, not one')
    return found[0]


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def arc_label(key):
    pin, output, sense = key
    return f'{pin} to {output} {sense}'


def arc_keys(left, right):
    keys = set(left.arcs) | set(right.arcs)
    return sorted(keys, key=lambda key: (key[1], key[0], key[2]))


def ratio(left, right):
    if left is None or right is None or right <= 0:
        return None
    return left / right


def print_pair(pair, corner, left, right, figures):
    mine, theirs = figures[(left.name, corner.name)], figures[(right.name, corner.name)]
    what = f'{right.label} {right.name}' if right.name in EQUIVALENTS else right.name
    print(f'== {left.name} against {what}, {corner.name}')
    print(f'{"area um2":34s} {left.area:10.2f} {right.area:10.2f} '
          f'{left.area / right.area:7.3f}')
    print(f'{"arc (delay ps, slowest side state)":34s} {left.name:>19s} {right.name:>19s} '
          f'{"ratio":>7s}')
    for key in arc_keys(mine, theirs):
        for edge in ('rise', 'fall'):
            cells, values = [], []
            for design, found in ((left, mine), (right, theirs)):
                entry = found.arcs.get(key, {}).get(edge)
                if entry is None:
                    cells.append(f'{"-":>19s}')
                    values.append(None)
                else:
                    side = [pin for pin in design.inputs if pin != key[0]]
                    cells.append(f'{entry[1] * 1e12:7.1f} ({state_text(side, entry[0]):>9s})')
                    values.append(entry[1])
            print(f'{arc_label(key) + " " + edge:34s} {cells[0]} {cells[1]} '
                  f'{number(ratio(*values), 3):>7s}')
    print(f'{"leakage pW, " + " ".join(left.inputs):34s} {left.name:>10s} {right.name:>10s} '
          f'{"ratio":>7s}')
    for state in all_states(len(left.inputs)):
        print(f'{"  " + " ".join(map(str, state)):34s} {mine.leakage[state] * 1e12:10.1f} '
              f'{theirs.leakage[state] * 1e12:10.1f} '
              f'{mine.leakage[state] / theirs.leakage[state]:7.3f}')
    print(f'{"energy per operation fJ":34s} {mine.energy * 1e15:10.2f} '
          f'{theirs.energy * 1e15:10.2f} {mine.energy / theirs.energy:7.3f}')
    print()


def print_second(methods):
    print('== second methods, against the Liberty at the comparison point')
    for title, tolerance, rows in methods.values():
        print(f'{title}, tolerance {tolerance:.0%}')
        print(f'  {"":30s} {"bench":>9s} {"Liberty":>9s} {"error":>8s}')
        for label, measured, reference, error, good in rows:
            print(f'  {label:30s} {measured:9.2f} {reference:9.2f} {error:+8.1%} '
                  f'{"pass" if good else "MISS"}')
    print()


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = '  '.join('=' * width for width in widths)
    lines = [rule, '  '.join(f'{cell:{width}s}' for cell, width in zip(header, widths)).rstrip(),
             rule]
    for row in rows:
        lines.append('  '.join(f'{cell:{width}s}' for cell, width in zip(row, widths)).rstrip())
    return lines + [rule]


def number(value, digits):
    return '-' if value is None else f'{value:.{digits}f}'


def connections(name):
    """Kit cells of an equivalent with their pins, as a phrase."""
    parts = [f'{cell} ({", ".join(f"{pin} = {net}" for pin, net in pins.items())})'
             for cell, pins in EQUIVALENTS[name]['instances']]
    return ', '.join(parts[:-1]) + ' and ' + parts[-1]


def paragraph(text):
    # Keep a number with its unit and a pin with its net on one line
    kept = text.replace(' %', '\u00a0%').replace(' = ', '\u00a0=\u00a0')
    return [line.replace('\u00a0', ' ') for line in textwrap.wrap(kept, 78)] + ['']


def rst_fragment(command, pairs, designs, corners, figures):
    lines = ['.. Generated by benches/sizing/kit_pairs.py, not edited by hand.',
             f'.. Command: {command}', '']
    lines += paragraph(
        'Both sides of each pair are simulated by this bench on extracted netlists, and '
        'the kit cells are extracted by signoff extract in the same way as the library '
        f'cells. Every input is driven with a linear ramp of {SLEW} ns from 20 % to 80 %, '
        f'and every output carries {LOAD} pF. A delay runs from 50 % of the input to 50 % '
        'of the output and is taken in the slowest side state of its edge. '
        f'{LEAKAGE_DEFINITION} {energy_definition(corners)} Each ratio is the library '
        'cell\'s figure over the other side\'s. Area is in um2, delays are in ps, leakage '
        'in pW and energy in fJ.')
    for left_name, right_name in pairs:
        left, right = designs[left_name], designs[right_name]
        if right_name in EQUIVALENTS:
            what = (f'the {right.label} ({right.name}), whose kit cells are connected as '
                    f'{connections(right_name)}')
        else:
            what = right.name
        lines += paragraph(f'{left.name} is compared with {what} in the table below.')
        header = ['Figure']
        for corner in corners:
            header += [f'{left.name} {corner.short}', f'{right.name} {corner.short}',
                       f'Ratio {corner.short}']
        rows = []
        row = ['Area']
        for corner in corners:
            row += [f'{left.area:.2f}', f'{right.area:.2f}', f'{left.area / right.area:.3f}']
        rows.append(row)
        keys = set()
        for corner in corners:
            keys |= set(arc_keys(figures[(left.name, corner.name)],
                                 figures[(right.name, corner.name)]))
        for key in sorted(keys, key=lambda key: (key[1], key[0], key[2])):
            for edge in ('rise', 'fall'):
                row = [f'{arc_label(key)}, {edge}']
                for corner in corners:
                    values = []
                    for design in (left, right):
                        entry = figures[(design.name, corner.name)].arcs.get(key, {}).get(edge)
                        values.append(None if entry is None else entry[1] * 1e12)
                    row += [number(values[0], 1), number(values[1], 1),
                            number(ratio(*values), 3)]
                rows.append(row)
        for state in all_states(len(left.inputs)):
            row = [f'Leakage, {state_text(left.inputs, state)}']
            for corner in corners:
                mine = figures[(left.name, corner.name)].leakage[state] * 1e12
                theirs = figures[(right.name, corner.name)].leakage[state] * 1e12
                row += [f'{mine:.1f}', f'{theirs:.1f}', f'{mine / theirs:.3f}']
            rows.append(row)
        row = ['Energy per operation']
        for corner in corners:
            mine = figures[(left.name, corner.name)].energy * 1e15
            theirs = figures[(right.name, corner.name)].energy * 1e15
            row += [f'{mine:.2f}', f'{theirs:.2f}', f'{mine / theirs:.3f}']
        rows.append(row)
        lines += rst_table(header, rows) + ['']
    return '\n'.join(lines).rstrip() + '\n'


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def pair_names(requested):
    """Pairs whose left cell is requested, every pair when none is."""
    if not requested:
        return list(PAIRS)
    lefts = {left for left, _ in PAIRS}
    unknown = [name for name in requested if name not in lefts]
    if unknown:
        raise KitPairsError(f'no pair of {", ".join(unknown)}, only of '
                            f'{", ".join(sorted(lefts))}')
    return [pair for pair in PAIRS if pair[0] in requested]


def needed_cells(pairs):
    """Library and kit cells of the pairs and of the second methods."""
    ours, kit = {OWN_CELL}, {SECOND_CELL}
    for left, right in pairs:
        for name in (left, right):
            if name in EQUIVALENTS:
                kit |= {cell for cell, _ in EQUIVALENTS[name]['instances']}
            else:
                ours.add(name)
    return sorted(ours), sorted(kit)


def read_corners(path=None):
    try:
        kit, corners = read_limits(path) if path else read_limits()
    except ProjectError as error:
        raise KitPairsError(str(error)) from None
    if kit != KIT:
        raise KitPairsError(f'the limits name the kit {kit}, and the bench knows {KIT} only')
    result = []
    for corner in corners.values():
        if corner.process not in ('tt', 'ss', 'ff'):
            raise KitPairsError(f'corner {corner.name}: no MOS section for process '
                                f'{corner.process}')
        result.append(Corner(corner.name, corner.process, corner.vdd, corner.temp))
    return result


def build_designs(pairs, netlists, pdk_root):
    ours, kit = needed_cells(pairs)
    functions = read_functions(sorted(set(ours) | {EQUIVALENTS[name]['function']
                                                   for _, name in pairs if name in EQUIVALENTS}))
    kit_path = kit_lef(pdk_root)
    kit_sizes = lef_sizes(kit_path)
    designs = {}
    for name in ours:
        path = cell_lef(name)
        designs[name] = cell_design(name, functions[name], netlists, path)
    for _, name in pairs:
        if name in EQUIVALENTS:
            designs[name] = equivalent_design(name, functions[EQUIVALENTS[name]['function']],
                                              netlists, kit_sizes, kit_path)
    designs[SECOND_CELL] = single_kit_design(SECOND_CELL, netlists, kit_sizes, kit_path)
    return designs


def run_all(jobs, tasks):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def simulate(designs, corners, folder, netlists, pdk_root, jobs=1):
    """Figures of every design at every corner, and the logic check's misses.

    No transient is run unless every design passes the logic check. The
    single kit cell of the second methods is switched at the first corner
    only.
    """
    runs = []
    for design in designs.values():
        for corner in corners:
            lines, keys = operating_deck(design, corner, netlists, pdk_root)
            runs.append((design, corner, f'{design.name}_op_{corner.short}', lines, keys))
    outputs = run_all(jobs, [lambda run=run: run_deck(folder, run[2], run[3], pdk_root)
                             for run in runs])
    figures, wrong = {}, []
    for (design, corner, name, _, keys), text in zip(runs, outputs):
        values = parse_results(text, keys, name)
        wrong += logic_errors(design, corner, values)
        figures[(design.name, corner.name)] = Figures(
            leakage=leakage_figures(design, corner, values))
    if wrong:
        return figures, wrong

    runs = []
    for design in designs.values():
        for corner in corners:
            if design.name in SINGLE_KIT and corner is not corners[0]:
                continue
            lines, keys, toggles = toggle_deck(design, corner, netlists, pdk_root)
            runs.append((design, corner, f'{design.name}_tran_{corner.short}', lines, keys,
                         toggles))
    outputs = run_all(jobs, [lambda run=run: run_deck(folder, run[2], run[3], pdk_root)
                             for run in runs])
    for (design, corner, name, _, keys, toggles), text in zip(runs, outputs):
        found = figures[(design.name, corner.name)]
        found.arcs, found.toggles = toggle_figures(design, corner,
                                                   parse_results(text, keys, name), toggles)
        found.energy = mean_energy(found.toggles, design.inputs)
    return figures, wrong


def require_netlists(names, folder):
    missing = missing_netlists(names, folder)
    if missing:
        raise KitPairsError('no extracted netlist ' + ', '.join(missing)
                            + '; run make extract once the cell is drawn')


def main(argv=None):
    parser = argparse.ArgumentParser(description='Library cells against kit-gate equivalents')
    parser.add_argument('--pair', action='append', metavar='CELL',
                        help='run only the pairs of this library cell (repeatable)')
    parser.add_argument('--jobs', type=int, default=1, help='ngspice runs at once')
    parser.add_argument('--out', default=str(ROOT / 'build' / 'kit_pairs'))
    parser.add_argument('--rst', metavar='FILE', help='write the reStructuredText fragment')
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise KitPairsError('--jobs must be 1 or more')
    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root or shutil.which('ngspice') is None:
        raise KitPairsError('PDK_ROOT and ngspice are both needed')

    pairs = pair_names(args.pair)
    corners = read_corners()
    out = Path(args.out)
    netlists = ROOT / 'build' / 'extracted'

    # Netlists, before any run
    ours, kit = needed_cells(pairs)
    require_netlists(ours, netlists)
    extract_kit_cells(kit, netlists, out / 'extract')
    if missing_netlists(kit, netlists):
        raise KitPairsError('signoff extract wrote no netlist '
                            + ', '.join(missing_netlists(kit, netlists)))
    designs = build_designs(pairs, netlists, pdk_root)

    # Logic check first, then the figures
    figures, wrong = simulate(designs, corners, out / 'run', netlists, pdk_root, args.jobs)
    if wrong:
        print('logic check FAIL')
        for line in wrong:
            print(f'  {line}')
        return 1
    print(f'logic check pass: {", ".join(designs)}, every state, '
          f'{" and ".join(corner.name for corner in corners)}')
    for design in designs.values():
        print(f'area of {design.name} {design.area:.4f} um2 from {shown(design.area_source)}')
    print()

    # Tables
    print(energy_definition(corners))
    print(LEAKAGE_DEFINITION)
    print()
    for pair in pairs:
        for corner in corners:
            print_pair(pair, corner, designs[pair[0]], designs[pair[1]], figures)
    first = corners[0]
    methods = second_methods(figures[(SECOND_CELL, first.name)], designs[SECOND_CELL],
                             figures[(OWN_CELL, first.name)], designs[OWN_CELL], first,
                             pdk_root)
    print_second(methods)
    if args.rst:
        command = 'python3 benches/sizing/kit_pairs.py' + ''.join(
            f' --pair {name}' for name in args.pair or []) + f' --rst {args.rst}'
        Path(args.rst).parent.mkdir(parents=True, exist_ok=True)
        Path(args.rst).write_text(rst_fragment(command, pairs, designs, corners, figures))
        print(f'wrote {args.rst}')
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f'cpu {children.ru_utime + children.ru_stime:.1f} s in ngspice, tclsh and signoff '
          f'extract, {own.ru_utime + own.ru_stime:.1f} s in the bench')
    misses = [label for _, _, rows in methods.values() for label, *_, good in rows if not good]
    return 1 if misses else 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except (KitPairsError, LibertyError) as error:
        print(f'kit_pairs.py: {error}', file=sys.stderr)
        sys.exit(2)
