# ======================================================================
# candidates.py  Kit-cell full adders for the standby comparison
# ======================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
EXTRACTED = ROOT / 'build' / 'extracted'
CONFIG = ROOT / 'signoff' / 'bo_stdcell.toml'

KIT = 'ihp-sg13g2'
KIT_PREFIX = 'sg13g2_'
PORTS = ['CO', 'S', 'A', 'B', 'CI', 'VDD', 'VSS']
SUPPLIES = ['VDD', 'VSS']

CANDIDATES = {
    'a': 'xor2 and a21oi adder built by hand, four cells',
    'b': 'two xor2 and a NAND-NAND carry (kit_fa of the sizing bench)',
    'c': 'Yosys and ABC mapping of a behavioural full adder onto the kit',
}


class CandidateError(Exception):
    pass


# ----------------------------------------------------------------------
# Hand-built adders
# ----------------------------------------------------------------------

# Candidate (a) takes the sum as t = A ^ B and S = t ^ CI. The carry is
# !(S t + !A !B), because S t is !CI (A ^ B). That needs two a21oi, one
# of them with A1 and A2 joined as a nor2, where the xnor2 form
# (p = !CI (A ^ B) from xnor2(A, B), then three a21oi) needs four cells
# for the carry. No form of these cell types has fewer than four cells.
HAND_BUILT = {
    'a': [
        ('Xab_xor',   'sg13g2_xor2_1',  {'A': 'A',  'B': 'B',  'X': 't'}),
        ('Xs_xor',    'sg13g2_xor2_1',  {'A': 't',  'B': 'CI', 'X': 'S'}),
        ('Xab_nor',   'sg13g2_a21oi_1', {'A1': 'A', 'A2': 'A', 'B1': 'B', 'Y': 'n'}),
        ('Xco_a21oi', 'sg13g2_a21oi_1', {'A1': 'S', 'A2': 't', 'B1': 'n', 'Y': 'CO'}),
    ],
    'b': [
        ('Xab_xor',  'sg13g2_xor2_1',  {'A': 'A',  'B': 'B',  'X': 'ab'}),
        ('Xs_xor',   'sg13g2_xor2_1',  {'A': 'ab', 'B': 'CI', 'X': 'S'}),
        ('Xab_nand', 'sg13g2_nand2_1', {'A': 'A',  'B': 'B',  'Y': 'g1'}),
        ('Xci_nand', 'sg13g2_nand2_1', {'A': 'CI', 'B': 'ab', 'Y': 'g2'}),
        ('Xco_nand', 'sg13g2_nand2_1', {'A': 'g1', 'B': 'g2', 'Y': 'CO'}),
    ],
}

# ----------------------------------------------------------------------
# Synthesised adder
# ----------------------------------------------------------------------

BEHAVIOURAL = '''module fa (input a, input b, input ci, output co, output s);
  assign {co, s} = a + b + ci;
endmodule
'''

NAME = r'[A-Za-z_][A-Za-z0-9_]*'
TOP_NETS = {'a': 'A', 'b': 'B', 'ci': 'CI', 'co': 'CO', 's': 'S'}

# The dont_use list of the kit's ORFS platform
DONT_USE = ['sg13g2_lgcp_1', 'sg13g2_sighold', 'sg13g2_slgcp_1', 'sg13g2_dfrbp_2']

SYNTH_FOLDER = 'synth'
MAPPED = 'fa_mapped.v'


def typ_liberty():
    if not os.environ.get('PDK_ROOT'):
        raise CandidateError('PDK_ROOT is not set')
    path = (Path(os.environ['PDK_ROOT']) / KIT / 'libs.ref' / 'sg13g2_stdcell' / 'lib'
            / 'sg13g2_stdcell_typ_1p20V_25C.lib')
    if not path.is_file():
        raise CandidateError(f'the kit Liberty {path} is missing')
    return path


def yosys_script(liberty):
    dont_use = ' '.join(f'-dont_use {cell}' for cell in DONT_USE)
    return '\n'.join([
        'read_verilog fa.v',
        'synth -top fa',
        f'abc -liberty {liberty} {dont_use}',
        'opt_clean',
        f'write_verilog -noattr {MAPPED}',
    ]) + '\n'


def synthesize(folder):
    """Run Yosys into folder/synth and return the mapped netlist's path."""
    if shutil.which('yosys') is None:
        raise CandidateError('yosys was not found on PATH')
    work = Path(folder) / SYNTH_FOLDER
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / 'fa.v').write_text(BEHAVIOURAL)
    (work / 'fa.ys').write_text(yosys_script(typ_liberty()))
    done = subprocess.run(['yosys', '-q', '-l', 'yosys.log', '-s', 'fa.ys'], cwd=work,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CandidateError(f'yosys exited with {done.returncode}, see {work / "yosys.log"}')
    mapped = work / MAPPED
    if not mapped.is_file():
        raise CandidateError(f'yosys wrote no {mapped}')
    return mapped


def mapped_path(folder):
    return Path(folder) / SYNTH_FOLDER / MAPPED


def read_mapped(path):
    """Instances of a flat mapped netlist, with kit cells and top nets only."""
    path = Path(path)
    if not path.is_file():
        raise CandidateError(f'mapped netlist {path} is missing')
    text = re.sub(r'/\*.*?\*/', ' ', path.read_text(), flags=re.S)
    text = re.sub(r'//[^\n]*', ' ', text)

    body = re.fullmatch(r'\s*module\s+fa\s*\(([^)]*)\)\s*;(.*)endmodule\s*', text, re.S)
    if body is None:
        raise CandidateError(f'{path}: not one module fa')
    ports = [port.strip() for port in body.group(1).split(',')]
    if sorted(ports) != sorted(TOP_NETS):
        raise CandidateError(f'{path}: module ports {", ".join(ports)} are not '
                             f'{", ".join(TOP_NETS)}')

    # Declarations and instances
    declared, instances = {}, []
    for statement in body.group(2).split(';'):
        statement = ' '.join(statement.split())
        if not statement:
            continue
        words = statement.split(' ', 1)
        if words[0] in ('input', 'output', 'wire'):
            name = words[1] if len(words) == 2 else ''
            if not re.fullmatch(NAME, name):
                raise CandidateError(f'{path}: unmapped declaration "{statement}"')
            declared.setdefault(name, set()).add(words[0])
            continue
        instance = re.fullmatch(rf'({NAME}) ({NAME}) \((.*)\)', statement)
        if instance is None:
            raise CandidateError(f'{path}: unmapped statement "{statement}"')
        cell, label, pins = instance.groups()
        if not cell.startswith(KIT_PREFIX):
            raise CandidateError(f'{path}: {label} is {cell}, not a kit cell')
        connections = {}
        for pin in pins.split(','):
            found = re.fullmatch(rf'\s*\.({NAME})\s*\(\s*({NAME})\s*\)\s*', pin)
            if found is None:
                raise CandidateError(f'{path}: {label} has the connection "{pin.strip()}"')
            if found.group(1) in connections:
                raise CandidateError(f'{path}: {label} connects {found.group(1)} twice')
            connections[found.group(1)] = found.group(2)
        instances.append((label, cell, connections))

    # Every net declared, top nets as the ports
    for label, cell, connections in instances:
        for net in connections.values():
            if net not in declared:
                raise CandidateError(f'{path}: {label} connects the undeclared net {net}')
    for net, kinds in declared.items():
        direction = {'co': 'output', 's': 'output'}.get(net, 'input' if net in TOP_NETS else None)
        if kinds - {'wire', direction}:
            raise CandidateError(f'{path}: {net} is declared {" and ".join(sorted(kinds))}')
    for net in TOP_NETS:
        if net not in declared:
            raise CandidateError(f'{path}: port {net} is not declared')
    if not instances:
        raise CandidateError(f'{path}: no cell instances')

    # Inner nets keep their names behind an n, which SPICE reads without case
    names = {net: TOP_NETS.get(net, f'n{net}') for net in declared}
    folded = [name.lower() for name in names.values()]
    if len(set(folded)) != len(folded):
        raise CandidateError(f'{path}: two nets differ only in case')
    return [(f'X{label}', cell, {pin: names[net] for pin, net in connections.items()})
            for label, cell, connections in instances]


def instances_of(name, folder):
    if name in HAND_BUILT:
        return HAND_BUILT[name]
    if name == 'c':
        path = mapped_path(folder)
        if not path.is_file():
            synthesize(folder)
        return read_mapped(path)
    raise CandidateError(f'no candidate {name}, only {", ".join(CANDIDATES)}')


# ----------------------------------------------------------------------
# Interface
# ----------------------------------------------------------------------

def kit_cells(name, folder):
    """Kit cells that a candidate instantiates, sorted."""
    return sorted({cell for _, cell, _ in instances_of(name, folder)})


def extracted_ports(cell, netlists=EXTRACTED):
    path = Path(netlists) / f'{cell}.spice'
    if not path.is_file():
        raise CandidateError(f'extracted kit cell {path} is missing')
    found = re.findall(r'^\.subckt\s+' + re.escape(cell) + r'\s+(.*)$', path.read_text(),
                       re.M | re.I)
    if len(found) != 1:
        raise CandidateError(f'{path}: {len(found)} subcircuits {cell}, not one')
    return [word for word in found[0].split() if '=' not in word]


def subckt_name(name):
    return f'kit_fa_{name}'


def subckt(name, folder, netlists=EXTRACTED):
    """The candidate as a .subckt with the ports of bo_fa_1."""
    lines = [f'.subckt {subckt_name(name)} {" ".join(PORTS)}']
    for label, cell, pins in instances_of(name, folder):
        ports = extracted_ports(cell, netlists)
        wanted = sorted(list(pins) + SUPPLIES)
        if sorted(ports) != wanted:
            raise CandidateError(f'{cell}: extracted ports {" ".join(ports)} are not '
                                 f'{" ".join(wanted)}')
        nets = [port if port in SUPPLIES else pins[port] for port in ports]
        lines.append(f'{label} {" ".join(nets)} {cell}')
    lines.append(f'.ends {subckt_name(name)}')
    return '\n'.join(lines) + '\n'


def extract(cells, netlists, out, config=CONFIG):
    """Kit cells through signoff extract, as the library cells are extracted."""
    if shutil.which('signoff') is None:
        raise CandidateError('signoff was not found on PATH')
    done = subprocess.run(['signoff', 'extract', str(config), *cells, '--to', str(netlists),
                           '--out', str(out)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CandidateError(f'signoff extract failed: {done.stdout[-400:]}{done.stderr[-400:]}')
    missing = [cell for cell in cells if not (Path(netlists) / f'{cell}.spice').is_file()]
    if missing:
        raise CandidateError(f'signoff extract wrote no netlist of {", ".join(missing)}')
