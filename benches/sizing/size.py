#!/usr/bin/env python3
# ======================================================================
# size.py  Per-stack width sweep of the adder cells
# ======================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

CORNERS = {
    'typ':  ('mos_tt', 1.20,  25.0),
    'slow': ('mos_ss', 1.08, 125.0),
}
LOAD       = 23.4e-15
SLEW       = 96.6e-12
RAMP       = SLEW / 0.6
LENGTH     = 0.13
TRAN_STOP  = 1.2e-9
TRAN_STEP  = 10e-12
EDGE_AT    = 0.1e-9
RUN_LIMIT  = 120

# ----------------------------------------------------------------------
# Limits and rule
# ----------------------------------------------------------------------

LIMITS = {'n': (0.44, 0.60), 'p': (0.44, 0.86)}
GRID = 0.02
CANDIDATES = {
    'n': [0.44, 0.46, 0.50, 0.54, 0.60],
    'p': [0.44, 0.58, 0.66, 0.72, 0.86],
}
STATES_NEEDED = 6
KNEE          = 0.05
ARCS_KEPT     = 2

# ----------------------------------------------------------------------
# Stacks and the arcs that time them
# ----------------------------------------------------------------------

# Arcs are (switching input index, edge, static inputs (A, B, CI), output).
# The static value of the switching input is the one before the edge.
CARRY_STACKS = {
    'carry_n_ab': (['MN1', 'MN2'],
                   [(0, 'rise', (0, 1, 0), 'co'), (1, 'rise', (1, 0, 0), 'co')]),
    'carry_n_ci': (['MN3', 'MN4', 'MN5'],
                   [(2, 'rise', (1, 0, 0), 'co'), (2, 'rise', (0, 1, 0), 'co')]),
    'carry_p_ab': (['MP1', 'MP2'],
                   [(0, 'fall', (1, 0, 1), 'co'), (1, 'fall', (0, 1, 1), 'co')]),
    'carry_p_ci': (['MP3', 'MP4', 'MP5'],
                   [(2, 'fall', (1, 0, 1), 'co'), (2, 'fall', (0, 1, 1), 'co')]),
}

FA_STACKS = dict(CARRY_STACKS)
FA_STACKS.update({
    'sum_n_any': (['MN6', 'MN7', 'MN8', 'MN9'],
                  [(0, 'rise', (0, 0, 0), 's'), (2, 'rise', (0, 0, 0), 's'),
                   (1, 'fall', (1, 1, 0), 's'), (2, 'fall', (1, 0, 1), 's')]),
    'sum_n_all': (['MN10', 'MN11', 'MN12'],
                  [(0, 'rise', (0, 1, 1), 's'), (1, 'rise', (1, 0, 1), 's'),
                   (2, 'rise', (1, 1, 0), 's')]),
    'sum_p_any': (['MP6', 'MP7', 'MP8', 'MP9'],
                  [(0, 'fall', (1, 1, 1), 's'), (2, 'fall', (1, 1, 1), 's'),
                   (1, 'rise', (1, 0, 0), 's'), (2, 'rise', (1, 0, 0), 's')]),
    'sum_p_all': (['MP10', 'MP11', 'MP12'],
                  [(0, 'fall', (1, 0, 0), 's'), (1, 'fall', (0, 1, 0), 's'),
                   (2, 'fall', (0, 0, 1), 's')]),
    'co_inv_n':  (['MN13'], 'co'),
    'co_inv_p':  (['MP13'], 'co'),
    's_inv_n':   (['MN14'], 's'),
    's_inv_p':   (['MP14'], 's'),
})


def output_arcs(stacks):
    """Give each output inverter every stack arc that ends at its output."""
    for name, (devices, arcs) in stacks.items():
        if isinstance(arcs, str):
            union = []
            for other in stacks.values():
                if isinstance(other[1], list):
                    union += [arc for arc in other[1] if arc[3] == arcs and arc not in union]
            stacks[name] = (devices, union)
    return stacks


MAJ_STACKS = {name: (devices, [(i, e, s, 'x') for i, e, s, _ in arcs])
              for name, (devices, arcs) in CARRY_STACKS.items()}
MAJ_STACKS.update({
    'x_inv_n': (['MN6'], 'x'),
    'x_inv_p': (['MP6'], 'x'),
})
output_arcs(FA_STACKS)
output_arcs(MAJ_STACKS)


# Devices that share a diffusion contact in the layout must share a
# width, so the stacks of one diffusion segment are sized together.
def segments(stacks, groups):
    merged = {}
    for name, members in groups.items():
        devices, arcs = [], []
        for member in members:
            member_devices, member_arcs = stacks[member]
            devices += member_devices
            arcs += [arc for arc in member_arcs if arc not in arcs]
        merged[name] = (devices, arcs)
    return merged


FA_STACKS = segments(FA_STACKS, {
    'carry_n': ['carry_n_ab', 'carry_n_ci', 'co_inv_n'],
    'carry_p': ['carry_p_ab', 'carry_p_ci', 'co_inv_p'],
    'sum_n':   ['sum_n_any', 'sum_n_all', 's_inv_n'],
    'sum_p':   ['sum_p_any', 'sum_p_all', 's_inv_p'],
})
MAJ_STACKS = segments(MAJ_STACKS, {
    'carry_n': ['carry_n_ab', 'carry_n_ci', 'x_inv_n'],
    'carry_p': ['carry_p_ab', 'carry_p_ci', 'x_inv_p'],
})


# cn also drives the sum stage, so the carry segments time S arcs too.
HA_STACKS = {
    'nand_n':   (['MN1', 'MN2'],
                 [(0, 'rise', (0, 1), 'co'), (1, 'rise', (1, 0), 'co'),
                  (0, 'rise', (0, 1), 's'), (1, 'rise', (1, 0), 's')]),
    'nand_p':   (['MP1', 'MP2'],
                 [(0, 'fall', (1, 1), 'co'), (1, 'fall', (1, 1), 'co'),
                  (0, 'fall', (1, 1), 's'), (1, 'fall', (1, 1), 's')]),
    'xnor_n':   (['MN3', 'MN4', 'MN5'],
                 [(0, 'rise', (0, 0), 's'), (1, 'rise', (0, 0), 's'),
                  (0, 'fall', (1, 1), 's'), (1, 'fall', (1, 1), 's')]),
    'xnor_p':   (['MP3', 'MP4', 'MP5'],
                 [(0, 'fall', (1, 0), 's'), (1, 'fall', (0, 1), 's'),
                  (0, 'rise', (0, 1), 's'), (1, 'rise', (1, 0), 's')]),
    'co_inv_n': (['MN6'], 'co'),
    'co_inv_p': (['MP6'], 'co'),
    's_inv_n':  (['MN7'], 's'),
    's_inv_p':  (['MP7'], 's'),
}
output_arcs(HA_STACKS)
HA_STACKS = segments(HA_STACKS, {
    'carry_n': ['nand_n', 'co_inv_n'],
    'carry_p': ['nand_p', 'co_inv_p'],
    'sum_n':   ['xnor_n', 's_inv_n'],
    'sum_p':   ['xnor_p', 's_inv_p'],
})


def majority(a, b, c):
    return int(a + b + c >= 2)


CELLS = {
    'bo_fa_1': {
        'stacks': FA_STACKS,
        'logic': lambda a, b, c: {'s': a ^ b ^ c, 'co': majority(a, b, c)},
        'standby': True,
    },
    'bo_maj3_1': {
        'stacks': MAJ_STACKS,
        'logic': lambda a, b, c: {'x': majority(a, b, c)},
        'standby': False,
    },
    # No specification row covers the half adder, so its standby count
    # asks for three of four states, the share that bo_fa_1's row asks.
    # Its wiring leaves the PMOS free up to the pSD.i bound.
    'bo_ha_1': {
        'stacks': HA_STACKS,
        'logic': lambda a, b: {'s': a ^ b, 'co': a & b},
        'standby': True,
        'input_count': 2,
        'reference': 'kit_ha',
        'states_needed': 3,
        'limits': {'n': (0.44, 0.60), 'p': (0.44, 1.00)},
        'candidates': {'n': CANDIDATES['n'], 'p': CANDIDATES['p'] + [1.00]},
    },
}

STATES = [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]


# ----------------------------------------------------------------------
# bo_fa_ama1_1
# ----------------------------------------------------------------------

# The stage node cn drives the CO inverter and the first S inverter, so
# every stage arc ends at both outputs.
def both_outputs(arcs):
    return [(index, edge, static, output)
            for index, edge, static in arcs for output in ('s', 'co')]


def to_output(arcs, output):
    return [(index, edge, static, output) for index, edge, static in arcs]


AMA1_PULL_DOWN = [(1, 'rise', (0, 0, 0)), (1, 'rise', (1, 0, 0)), (1, 'rise', (0, 0, 1)),
                  (0, 'rise', (0, 0, 1)), (2, 'rise', (1, 0, 0))]
AMA1_PULL_UP   = [(1, 'fall', (0, 1, 0)), (1, 'fall', (1, 1, 0)), (1, 'fall', (0, 1, 1)),
                  (0, 'fall', (1, 0, 1)), (2, 'fall', (1, 0, 1))]
AMA1_STACKS = {
    'stage_n':  (['MN1', 'MN2', 'MN3'], both_outputs(AMA1_PULL_DOWN)),
    'stage_p':  (['MP1', 'MP2', 'MP3'], both_outputs(AMA1_PULL_UP)),
    'co_inv_n': (['MN4'], to_output(AMA1_PULL_UP, 'co')),
    'co_inv_p': (['MP4'], to_output(AMA1_PULL_DOWN, 'co')),
    's_inv_n':  (['MN5', 'MN6'], to_output(AMA1_PULL_DOWN + AMA1_PULL_UP, 's')),
    's_inv_p':  (['MP5', 'MP6'], to_output(AMA1_PULL_DOWN + AMA1_PULL_UP, 's')),
}

# The p1 join passes under the VDD cut between its two visits, which
# holds the stage PMOS at 0.64 um or more. pSD.i holds every PMOS at
# 1.00 um or less, and no gate contact of the cell comes nearer.
AMA1_LIMITS = {'stage_p': (0.64, 1.00), 'co_inv_p': (0.44, 1.00), 's_inv_p': (0.44, 1.00)}

# Kit equivalent for the standby comparison
KIT_AMA1 = """.subckt kit_ama1 CO S A B CI VDD VSS
Xs_a21oi S A CI B VDD VSS sg13g2_a21oi_1
Xco_inv  CO S VDD VSS sg13g2_inv_1
.ends"""


def ama1(a, b, c):
    carry = b | (a & c)
    return {'s': 1 - carry, 'co': carry}


# The two S inverters leak in every state, so the cell leaks more than
# the kit pair in three of eight states at typ even with every segment
# at its smallest width. No candidate keeps the count, so it does not
# bound the sweep, and the run still fails on it.
CELLS['bo_fa_ama1_1'] = {
    'stacks': AMA1_STACKS,
    'logic': ama1,
    'standby': True,
    'reference': 'kit_ama1',
    'standby_bounds_sweep': False,
    'stack_limits': AMA1_LIMITS,
}


def width_limits(cell, stack, kind):
    """Width limits of one segment: the cell's own where it gives them."""
    if stack in cell.get('stack_limits', {}):
        return cell['stack_limits'][stack]
    return cell.get('limits', LIMITS)[kind]


def input_states(count):
    """Every input state, the first input as the most significant bit."""
    if count < 1:
        raise SizingError(f'no input states for {count} inputs')
    return [tuple((code >> (count - 1 - bit)) & 1 for bit in range(count))
            for code in range(1 << count)]


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------
# CDL reading
# ----------------------------------------------------------------------

DEVICE_LINE = re.compile(
    r'^(M\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_nmos|sg13_lv_pmos) '
    r'm=1 w=([0-9.]+)(n|u) l=130\.00n ng=1$')


def parse_cdl(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f'{path}: no such file')
    name, ports, pininfo, devices, ended = None, None, None, {}, False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith('.SUBCKT '):
            if name is not None:
                raise SizingError(f'{path}:{number}: second subcircuit')
            words = line.split()
            name, ports = words[1], words[2:]
        elif line.startswith('*.PININFO '):
            pairs = [word.split(':') for word in line.split()[1:]]
            if any(len(pair) != 2 or pair[1] not in ('I', 'O', 'B') for pair in pairs):
                raise SizingError(f'{path}:{number}: unparsed line: {raw}')
            pininfo = dict(pairs)
        elif line == '.ENDS':
            ended = True
        elif line.startswith('*'):
            continue
        else:
            match = DEVICE_LINE.match(line)
            if not match or name is None or ended:
                raise SizingError(f'{path}:{number}: unparsed line: {raw}')
            device, drain, gate, source, bulk, model, width, unit = match.groups()
            if device in devices:
                raise SizingError(f'{path}:{number}: {device} given twice')
            scale = 1e-3 if unit == 'n' else 1.0
            devices[device] = {
                'nets': (drain, gate, source, bulk), 'model': model,
                'kind': 'n' if model.endswith('nmos') else 'p',
                'width': round(float(width) * scale, 4)}
    if name is None or pininfo is None or not ended or not devices:
        raise SizingError(f'{path}: incomplete subcircuit')
    if sorted(pininfo) != sorted(ports):
        raise SizingError(f'{path}: PININFO does not match the port list')
    return {'name': name, 'ports': ports, 'pininfo': pininfo, 'devices': devices}


def check_widths(cell, stacks):
    """Fail on a width past the template limits, off the grid or split in a stack."""
    devices = cell['devices']
    grouped = [d for members, _ in stacks.values() for d in members]
    if sorted(grouped) != sorted(devices):
        raise SizingError(f"{cell['name']}: stacks do not cover the devices exactly")
    for stack, (members, _) in stacks.items():
        for name in members:
            device = devices[name]
            low, high = width_limits(cell, stack, device['kind'])
            width = device['width']
            if not low - 1e-9 <= width <= high + 1e-9:
                raise SizingError(f'{name}: width {width:.2f} outside {low:.2f} to {high:.2f}')
            if abs(width / GRID - round(width / GRID)) > 1e-6:
                raise SizingError(f'{name}: width {width:.3f} off the {GRID:.2f} grid')
    for stack, (members, _) in stacks.items():
        widths = {devices[d]['width'] for d in members}
        if len(widths) != 1:
            raise SizingError(f'{stack}: devices differ in width')


def stack_widths(cell, stacks):
    return {stack: cell['devices'][members[0]]['width']
            for stack, (members, _) in stacks.items()}


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def subckt(cell, stacks, widths, name):
    lines = [f".subckt {name} {' '.join(cell['ports'])}"]
    for stack, (members, _) in stacks.items():
        for device in members:
            nets = ' '.join(cell['devices'][device]['nets'])
            model = cell['devices'][device]['model']
            lines.append(f'X{device} {nets} {model} w={widths[stack]:.2f}u '
                         f'l={LENGTH:.2f}u ng=1 m=1')
    lines.append('.ends')
    return '\n'.join(lines)


KIT_ADDER = """.subckt kit_fa CO S A B CI VDD VSS
Xab_xor  ab A B VDD VSS sg13g2_xor2_1
Xs_xor   S ab CI VDD VSS sg13g2_xor2_1
Xab_nand g1 A B VDD VSS sg13g2_nand2_1
Xci_nand g2 CI ab VDD VSS sg13g2_nand2_1
Xco_nand CO g1 g2 VDD VSS sg13g2_nand2_1
.ends"""

KIT_HALF_ADDER = """.subckt kit_ha CO S A B VDD VSS
Xs_xor  S A B VDD VSS sg13g2_xor2_1
Xco_and CO A B VDD VSS sg13g2_and2_1
.ends"""

REFERENCES = {'kit_fa': KIT_ADDER, 'kit_ha': KIT_HALF_ADDER, 'kit_ama1': KIT_AMA1}


def reference_of(cell):
    name = cell.get('reference', 'kit_fa')
    if name not in REFERENCES:
        raise SizingError(f"{cell['name']}: no standby reference {name}")
    return name, REFERENCES[name]


def instance(name, cell, pins, subckt_name):
    return f"X{name} {' '.join(pins[port] for port in cell['ports'])} {subckt_name}"


def header(title, corner, kit_cells=False):
    library, vdd, temp = CORNERS[corner]
    models = Path(os.environ['PDK_ROOT']) / 'ihp-sg13g2/libs.tech/ngspice/models'
    kit = Path(os.environ['PDK_ROOT']) / 'ihp-sg13g2/libs.ref/sg13g2_stdcell/spice'
    lines = [f'* {title}', f'.lib {models}/cornerMOSlv.lib {library}']
    if kit_cells:
        lines.append(f'.include {kit}/sg13g2_stdcell.spice')
    return lines + [f'.temp {temp:g}', f'Vvdd vdd 0 {vdd:g}'], vdd


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

RESULT = re.compile(r'^(\w+)\s*=\s*([-+0-9.eE]+)', re.M)


def run_deck(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ['PDK_ROOT']) / 'ihp-sg13g2/libs.tech/ngspice/.spiceinit',
                folder / '.spiceinit')
    deck = folder / f'{name}.sp'
    deck.write_text('\n'.join(lines) + '\n.end\n')
    env = dict(os.environ, PDK='ihp-sg13g2', OMP_NUM_THREADS='1')
    try:
        done = subprocess.run(['ngspice', '-b', deck.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise SizingError(f'{deck}: ngspice timed out after {RUN_LIMIT} s')
    (folder / f'{name}.log').write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SizingError(f'{deck}: ngspice exited with {done.returncode}')
    text = done.stdout
    if re.search(r'failed|error|warning|ignored', text + done.stderr, re.I):
        raise SizingError(f'{deck}: ngspice reported a failure, see {name}.log')
    return {key.lower(): float(value) for key, value in RESULT.findall(text)}


def control(body):
    return ['.control', 'set num_threads=1', *body, 'quit', '.endc']


# A series node held only by subthreshold current (z1 of bo_ha_1 at
# A = B = 1) can make the first Newton step of an operating point
# singular, and ngspice warns before its gmin stepping recovers. The
# operating points start with gmin stepping, which reaches the same point.
OP_OPTIONS = '.option noopiter'


def require(results, keys, deck):
    missing = [key for key in keys if key not in results]
    if missing:
        raise SizingError(f'{deck}: no result for {", ".join(missing[:4])}')
    return [results[key] for key in keys]


# ----------------------------------------------------------------------
# Standby leakage in every input state
# ----------------------------------------------------------------------

def leakage(folder, name, cell, subckts, corner):
    """Supply leakage in watts for each subcircuit and state."""
    kit_cells = any(text in REFERENCES.values() for _, text in subckts)
    states = input_states(len(cell['inputs']))
    lines, vdd = header(f'{name} standby leakage, {corner}', corner, kit_cells)
    lines.append(f'Vhigh high 0 {vdd:g}')
    lines.extend(text for _, text in subckts)
    keys = []
    for index, (sub_name, _) in enumerate(subckts):
        for state in states:
            tag = f'l{index}_{"".join(map(str, state))}'
            supply = f'sup_{tag}'
            pins = {'VDD': supply, 'VSS': '0'}
            for port, value in zip(cell['inputs'], state):
                pins[port] = 'high' if value else '0'
            for port in cell['outputs']:
                pins[port] = f'{port.lower()}_{tag}'
            lines.append(f'V{tag} {supply} 0 {vdd:g}')
            lines.append(instance(tag, cell, pins, sub_name))
            keys.append(tag)
    body = ['op'] + [f'let {k} = -v{k}#branch*{vdd:g}' for k in keys]
    lines.append(OP_OPTIONS)
    lines.extend(control(body + [f'print {k}' for k in keys]))
    values = require(run_deck(folder, name, lines), keys, name)
    table = {}
    for index, (sub_name, _) in enumerate(subckts):
        table[sub_name] = values[index * len(states):(index + 1) * len(states)]
    return table


def states_below(cell_leak, kit_leak, count=8):
    if len(cell_leak) != count or len(kit_leak) != count:
        raise SizingError(f'leakage needs {count} states on both sides')
    return sum(1 for mine, kit in zip(cell_leak, kit_leak) if mine < kit)


# ----------------------------------------------------------------------
# Delay of the timing arcs
# ----------------------------------------------------------------------

def arc_states(cell, arc):
    index, edge, static, output = arc
    before = list(static)
    if before[index] != (0 if edge == 'rise' else 1):
        raise SizingError(f'arc {arc}: input starts at the wrong level')
    after = list(before)
    after[index] = 1 - before[index]
    old = cell['logic'](*before)[output]
    new = cell['logic'](*after)[output]
    if old == new:
        raise SizingError(f'arc {arc}: output does not switch')
    return before, 'rise' if new else 'fall'


def delays(folder, name, cell, subckts, kit_cells=False, load=LOAD):
    """50 % delay of every arc of each (name, text, arcs) subcircuit, typical corner."""
    lines, vdd = header(f'{name} arc delays, typ', 'typ', kit_cells)
    lines.extend(text for _, text, _ in subckts)
    measures = []
    for index, (sub_name, _, arcs) in enumerate(subckts):
        for number, arc in enumerate(arcs):
            before, out_edge = arc_states(cell, arc)
            tag = f'd{index}_{number}'
            pins = {'VDD': 'vdd', 'VSS': '0'}
            for position, port in enumerate(cell['inputs']):
                if position == arc[0]:
                    start, end = (0, vdd) if arc[1] == 'rise' else (vdd, 0)
                    node = f'in_{tag}'
                    lines.append(f'V{tag} {node} 0 PWL(0 {start:g} {EDGE_AT:g} {start:g} '
                                 f'{EDGE_AT + RAMP:g} {end:g})')
                    pins[port] = node
                else:
                    pins[port] = 'vdd' if before[position] else '0'
            for port in cell['outputs']:
                node = f'{port.lower()}_{tag}'
                pins[port] = node
                lines.append(f'C{port.lower()}_{tag} {node} 0 {load:g}')
            lines.append(instance(tag, cell, pins, sub_name))
            target = f'{arc[3]}_{tag}'
            measures.append((index, f'meas tran {tag} trig v(in_{tag}) val={vdd / 2:g} '
                                    f'{arc[1]}=1 targ v({target}) val={vdd / 2:g} '
                                    f'{out_edge}=1', tag))
    body = [f'tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}']
    body += [m for _, m, _ in measures]
    lines.extend(control(body))
    results = run_deck(folder, name, lines)
    per_arc = {}
    for index, (sub_name, _, _) in enumerate(subckts):
        keys = [tag for i, _, tag in measures if i == index]
        per_arc[sub_name] = require(results, keys, name)
    return per_arc


def describe(cell, arc):
    index, edge, static, output = arc
    state = ''.join(map(str, static))
    return f"{cell['inputs'][index]} {edge} from {state} to {output.upper()}"


def worst_of(values):
    if not values or any(value <= 0 for value in values):
        raise SizingError(f'bad delay set {values}')
    return max(values)


# ----------------------------------------------------------------------
# Logic check of the CDL as written
# ----------------------------------------------------------------------

def logic_check(folder, cell, corner):
    sub_name = cell['name']
    widths = stack_widths(cell, cell['stacks'])
    lines, vdd = header(f'{sub_name} logic, {corner}', corner)
    lines.append(subckt(cell, cell['stacks'], widths, sub_name))
    keys = []
    for state in input_states(len(cell['inputs'])):
        tag = 'f' + ''.join(map(str, state))
        pins = {'VDD': 'vdd', 'VSS': '0'}
        for port, value in zip(cell['inputs'], state):
            pins[port] = 'vdd' if value else '0'
        for port in cell['outputs']:
            pins[port] = f'{port.lower()}_{tag}'
            keys.append((state, port, f'{port.lower()}_{tag}'))
        lines.append(instance(tag, cell, pins, sub_name))
    body = ['op'] + [f'let {node} = v({node})' for _, _, node in keys]
    lines.append(OP_OPTIONS)
    lines.extend(control(body + [f'print {node}' for _, _, node in keys]))
    name = f'{sub_name}_logic_{corner}'
    values = require(run_deck(folder, name, lines), [node for _, _, node in keys], name)
    wrong = []
    for (state, port, _), value in zip(keys, values):
        expected = cell['logic'](*state)[port.lower()]
        if not judge_level(value, vdd, expected):
            wrong.append(f'{port}={value:.3f} V at {",".join(cell["inputs"])}={state}')
    return wrong


def judge_level(value, vdd, expected):
    return value > 0.9 * vdd if expected else value < 0.1 * vdd


# ----------------------------------------------------------------------
# Width choice
# ----------------------------------------------------------------------

def choose(rows, current, needed=STATES_NEEDED):
    """Keep the current width while it is within KNEE of the fastest usable one.

    Otherwise take the smallest usable width within KNEE. Keeping the current
    width stops the widths from walking down the band from run to run.
    """
    usable = [row for row in rows
              if all(count >= needed for count in row['below'].values())]
    if not usable:
        raise SizingError('no candidate keeps the standby count')
    limit = min(row['delay'] for row in usable) * (1 + KNEE)
    near = [row['width'] for row in usable if row['delay'] <= limit]
    if any(abs(width - current) < 1e-9 for width in near):
        return current
    return min(near)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def load_cell(name):
    cell = parse_cdl(ROOT / 'cdl' / f'{name}.cdl')
    if cell['name'] != name:
        raise SizingError(f'cdl/{name}.cdl holds {cell["name"]}')
    cell.update(CELLS[name])
    cell['inputs'] = [p for p in cell['ports'] if cell['pininfo'][p] == 'I']
    cell['outputs'] = [p for p in cell['ports'] if cell['pininfo'][p] == 'O']
    count = cell.get('input_count', 3)
    if len(cell['inputs']) != count:
        raise SizingError(f"{name}: expected {count} inputs, the CDL has {len(cell['inputs'])}")
    check_widths(cell, cell['stacks'])
    return cell


def slowest_arcs(cell, arcs, timing, count=ARCS_KEPT):
    """Slowest arcs of each output edge, as timed on the CDL widths."""
    kept = []
    for edge in ('rise', 'fall'):
        same = [arc for arc in arcs if arc_states(cell, arc)[1] == edge]
        same.sort(key=lambda arc: timing[arc], reverse=True)
        kept += same[:count]
    return kept


def candidate_widths(cell, stack, kind, current):
    """Candidates inside the segment's limits, with both limits and the current width."""
    low, high = width_limits(cell, stack, kind)
    candidates = cell.get('candidates', CANDIDATES)[kind]
    inside = {round(w, 2) for w in candidates if low - 1e-9 <= w <= high + 1e-9}
    return sorted(inside | {round(low, 2), round(high, 2), round(current, 2)})


def sweep(folder, cell, kit_leak, timing, base_below):
    stacks = cell['stacks']
    base = stack_widths(cell, stacks)
    base_name = f"{cell['name']}_base"
    unique = {base_name: subckt(cell, stacks, base, base_name)}
    timed, plan = [], []
    for stack, (members, arcs) in stacks.items():
        if len(members) == 1:
            arcs = slowest_arcs(cell, arcs, timing)
        kind = cell['devices'][members[0]]['kind']
        widths = candidate_widths(cell, stack, kind, base[stack])
        names = []
        for width in widths:
            sub_name = f"{cell['name']}_{stack}_{round(width * 100):03d}"
            text = subckt(cell, stacks, dict(base, **{stack: width}), sub_name)
            timed.append((sub_name, text, arcs))
            if abs(width - base[stack]) < 1e-9:
                names.append(base_name)
            else:
                unique[sub_name] = text
                names.append(sub_name)
        plan.append((stack, widths, [t[0] for t in timed[-len(widths):]], names))

    # Small decks per stack, because large ones run slower than linear
    per_arc, below = {}, {name: {} for name in unique}
    below[base_name] = dict(base_below)
    for stack, _, timed_names, names in plan:
        group = [entry for entry in timed if entry[0] in timed_names]
        per_arc.update(delays(folder, f"{cell['name']}_{stack}_delay", cell, group))
        if cell['standby']:
            subs = [(name, unique[name]) for name in names if name != base_name]
            for corner in CORNERS:
                leak = leakage(folder, f"{cell['name']}_{stack}_leak_{corner}", cell,
                               subs, corner)
                for name in leak:
                    below[name][corner] = states_below(leak[name], kit_leak[corner],
                                                       len(kit_leak[corner]))

    picks, report = {}, []
    for stack, widths, timed_names, names in plan:
        rows = [{'width': width, 'delay': worst_of(per_arc[timed_name]), 'below': below[name]}
                for width, timed_name, name in zip(widths, timed_names, names)]
        needed = cell.get('states_needed', STATES_NEEDED)
        if not cell.get('standby_bounds_sweep', True):
            needed = 0
        picks[stack] = choose(rows, base[stack], needed)
        report.append((stack, rows, picks[stack]))
    return picks, report


def final(folder, cell, kit_leak):
    stacks = cell['stacks']
    widths = stack_widths(cell, stacks)
    sub = (cell['name'], subckt(cell, stacks, widths, cell['name']))
    arcs = []
    for _, group in stacks.values():
        arcs += [arc for arc in group if arc not in arcs]
    per_arc = delays(folder, f"{cell['name']}_final_delay", cell,
                     [sub + (arcs,)])[cell['name']]
    timing = dict(zip(arcs, per_arc))
    below, leak, kit = {}, {}, {}
    reference, text = reference_of(cell)
    count = len(input_states(len(cell['inputs'])))
    for corner in CORNERS:
        subs = [sub]
        if cell['standby']:
            subs.append((reference, text))
        table = leakage(folder, f"{cell['name']}_final_leak_{corner}", cell, subs, corner)
        leak[corner] = table[cell['name']]
        if cell['standby']:
            kit[corner] = table[reference]
            below[corner] = states_below(table[cell['name']], table[reference], count)
    return timing, leak, below, kit


# ----------------------------------------------------------------------
# Carry figures on extracted netlists
# ----------------------------------------------------------------------

# CI to CO is timed with A and B unequal, so the carry propagates. CO
# drives the table point, or the next adder's CI with 2 fF of wire, in
# which case the next adder propagates too. S is left open.
WIRE = 2e-15
PROPAGATE = [(1, 0), (0, 1)]
KIT_CELLS = ['sg13g2_xor2_1', 'sg13g2_nand2_1']

KIT_ADDER_EXTRACTED = KIT_ADDER.replace('kit_fa', 'kit_fa_x')


def extracted(names):
    """Netlists of signoff extract, which is run for the kit cells."""
    config = ROOT / 'signoff' / 'bo_stdcell.toml'
    done = subprocess.run(['signoff', 'extract', str(config), *KIT_CELLS], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise SizingError(f'signoff extract failed: {done.stdout[-400:]}{done.stderr[-400:]}')
    paths = [ROOT / 'build' / 'extracted' / f'{name}.spice' for name in names + KIT_CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SizingError(f'no extracted netlist {", ".join(missing)}; run make extract')
    return paths


def carry_figures(folder):
    """CI to CO delays (s) of bo_fa_1 and the kit-gate adder, extracted."""
    paths = extracted(['bo_fa_1'])
    adders = [('bo_fa_1', 'bo_fa_1'), ('kit', 'kit_fa_x')]
    figures = {}
    for corner in CORNERS:
        lines, vdd = header(f'carry figures, {corner}', corner)
        lines += [f'.include {path}' for path in paths]
        lines.append(KIT_ADDER_EXTRACTED)
        lines.append(f'Vhigh high 0 {vdd:g}')
        measures = []
        for adder, sub in adders:
            for a, b in PROPAGATE:
                for load in ('table', 'chain'):
                    for edge in ('rise', 'fall'):
                        tag = f'{adder[0]}{a}{b}{load[0]}{edge[0]}'
                        start, end = (0, vdd) if edge == 'rise' else (vdd, 0)
                        static = {1: 'high', 0: '0'}
                        lines.append(f'Vci_{tag} ci_{tag} 0 PWL(0 {start:g} {EDGE_AT:g} {start:g} '
                                     f'{EDGE_AT + RAMP:g} {end:g})')
                        lines.append(f'X{tag} co_{tag} s_{tag} {static[a]} {static[b]} ci_{tag} '
                                     f'vdd 0 {sub}')
                        if load == 'table':
                            lines.append(f'C{tag} co_{tag} 0 {LOAD:g}')
                        else:
                            lines.append(f'Xn{tag} con_{tag} sn_{tag} {static[a]} {static[b]} '
                                         f'co_{tag} vdd 0 {sub}')
                            lines.append(f'C{tag} co_{tag} 0 {WIRE:g}')
                        measures.append((adder, (a, b), load, edge, tag))
                        lines.append('')
        body = [f'tran {TRAN_STEP / 10:g} {TRAN_STOP:g}']
        body += [f'meas tran {tag} trig v(ci_{tag}) val={vdd / 2:g} {edge}=1 '
                 f'targ v(co_{tag}) val={vdd / 2:g} {edge}=1'
                 for _, _, _, edge, tag in measures]
        lines.extend(control(body))
        results = run_deck(folder, f'carry_{corner}', lines)
        values = require(results, [m[4] for m in measures], f'carry_{corner}')
        for (adder, state, load, edge, _), value in zip(measures, values):
            if value <= 0:
                raise SizingError(f'carry_{corner}: delay {value} for {adder} {state} {load} {edge}')
            figures[(corner, adder, load, edge, state)] = value
    return figures


def print_carry(figures):
    print('carry CI to CO (ps), slowest of A B = 10 and 01; table = 0.0966 ns, 0.0234 pF, '
          'chain = next adder\'s CI + 2 fF')
    print(f'{"corner":6s} {"load":6s} {"edge":5s} {"bo_fa_1":>8s} {"kit":>8s}')
    for corner in CORNERS:
        for load in ('table', 'chain'):
            for edge in ('rise', 'fall'):
                row = [max(figures[(corner, adder, load, edge, state)] for state in PROPAGATE)
                       for adder in ('bo_fa_1', 'kit')]
                print(f'{corner:6s} {load:6s} {edge:5s} {row[0] * 1e12:8.1f} {row[1] * 1e12:8.1f}')


def main():
    parser = argparse.ArgumentParser(description='Per-segment width sweep')
    parser.add_argument('--out', default=str(ROOT / 'build' / 'sizing'))
    parser.add_argument('--final-only', action='store_true',
                        help='skip the sweep and check the CDL as written')
    parser.add_argument('--cell', action='append', choices=sorted(CELLS),
                        help='size only this cell (repeatable)')
    parser.add_argument('--carry-only', action='store_true',
                        help='print only the carry figures on the extracted netlists')
    args = parser.parse_args()
    if 'PDK_ROOT' not in os.environ or shutil.which('ngspice') is None:
        raise SizingError('PDK_ROOT and ngspice are both needed')
    started = time.time()
    folder = Path(args.out) / 'run'
    if folder.exists():
        shutil.rmtree(folder)
    failed = False
    kit_leak = None
    if args.carry_only:
        print_carry(carry_figures(folder))
        print(f'elapsed {time.time() - started:.0f} s')
        return 0
    names = args.cell or list(CELLS)
    for name in names:
        cell = load_cell(name)
        count = len(input_states(len(cell['inputs'])))
        print(f'== {name}')
        for corner in CORNERS:
            wrong = logic_check(folder, cell, corner)
            print(f'logic {corner:5s} {"pass" if not wrong else "FAIL"} ({count} states)')
            for item in wrong:
                print(f'  {item}')
            failed |= bool(wrong)

        timing, leak, below, kit = final(folder, cell, kit_leak)
        if cell['standby']:
            kit_leak = kit
        if not args.final_only:
            picks, report = sweep(folder, cell, kit_leak, timing, below)
            print(f'{"stack":12s} {"w/um":>5s} {"worst/ps":>9s} {"typ":>4s} {"slow":>4s}')
            for stack, rows, pick in report:
                for row in rows:
                    mark = '*' if row['width'] == pick else ''
                    counts = [str(row['below'].get(c, '-')) for c in CORNERS]
                    print(f'{stack:12s} {row["width"]:5.2f} {row["delay"] * 1e12:9.1f} '
                          f'{counts[0]:>4s} {counts[1]:>4s} {mark}')
            widths = stack_widths(cell, cell['stacks'])
            moved = [s for s in picks if abs(picks[s] - widths[s]) > 1e-9]
            print('sweep picks the CDL widths' if not moved else
                  'sweep moves ' + ' '.join(f'{s}={picks[s]:.2f}' for s in moved))

        widths = stack_widths(cell, cell['stacks'])
        print('as written: ' + ' '.join(f'{s}={w:.2f}' for s, w in widths.items()))
        worst = max(timing, key=timing.get)
        print(f'as written: worst arc {timing[worst] * 1e12:.1f} ps, {describe(cell, worst)}')
        for corner in CORNERS:
            cells = ' '.join(f'{v * 1e12:.1f}' for v in leak[corner])
            line = f'leak {corner:5s} pW {cells}'
            if cell['standby']:
                kits = ' '.join(f'{v * 1e12:.1f}' for v in kit[corner])
                line += f' | kit {kits} | below kit {below[corner]}/{count}'
                failed |= below[corner] < cell.get('states_needed', STATES_NEEDED)
            print(line)
    if 'bo_fa_1' in names:
        print_carry(carry_figures(folder))
    print(f'elapsed {time.time() - started:.0f} s')
    return 1 if failed else 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except SizingError as error:
        print(f'size.py: {error}', file=sys.stderr)
        sys.exit(2)
