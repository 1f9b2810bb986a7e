# ======================================================================
# sta_report.py  Readers of the block runs' reports
# ======================================================================

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class ReportError(Exception):
    pass


NUMBER = r'[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?'


def to_number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f'{where}: {word!r} is not a number') from None
    if not math.isfinite(value):
        raise ReportError(f'{where}: {word!r} is not a finite number')
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f'{path}: missing')
    text = path.read_text()
    if not text.strip():
        raise ReportError(f'{path}: empty')
    return text


# ----------------------------------------------------------------------
# STA report of block/sta.tcl
# ----------------------------------------------------------------------

@dataclass
class Row:
    cap: float | None
    slew: float
    delay: float
    time: float
    edge: str
    pin: str
    cell: str


@dataclass
class Path_:
    startpoint: str
    endpoint: str
    arrival: float
    rows: list


@dataclass
class StaReport:
    path: Path
    corner: str = ''
    chain: dict = field(default_factory=dict)
    cell_area: float | None = None
    paths: list = field(default_factory=list)
    leakage: dict = field(default_factory=dict)

    def worst(self):
        return worst_path(self.paths, self.path)


PIN_ROW = re.compile(rf'^\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$')
POWER_ROW = re.compile(rf'^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)\s*$')
SKIPPED = re.compile(r'^\s*(-+|Path Group: .*|Path Type: .*|Cap\s+Slew\s+Delay\s+Time\s+Description'
                     r'|Internal\s+Switching\s+Leakage\s+Total|Power\s+Power\s+Power\s+Power \(Watts\)|)$')
CLOCK_ROW = re.compile(rf'^\s*(?:{NUMBER}\s+)*(?:[v^]\s+)?(clock .*|input external delay|output external delay'
                       rf'|data required time|slack \((MET|VIOLATED)\))$')


def read_sta(path):
    """Read one corner's report of block/sta.tcl."""
    text = read_text(path)
    report = StaReport(Path(path))
    lines = text.splitlines()
    if lines[-1].strip() != 'end':
        raise ReportError(f'{path}: no end line, the run stopped early')

    current = None
    section = 'head'
    for number, line in enumerate(lines, 1):
        where = f'{path}:{number}'
        if line.strip() == 'end':
            break
        if line.startswith('chain instance '):
            words = line.split()
            if len(words) != 4:
                raise ReportError(f'{where}: unread chain line {line!r}')
            report.chain[words[2]] = words[3]
            continue
        if line.startswith('chain cell_area_um2 '):
            report.cell_area = to_number(line.split()[-1], where)
            continue
        if line.startswith('corner '):
            report.corner = line.split()[1]
            section = 'paths'
            continue
        if line.strip() == 'No paths found.':
            raise ReportError(f'{where}: no timed path to the outputs')
        if line.startswith('Startpoint: '):
            section = 'paths'
            current = {'start': line.split()[1], 'end': None, 'rows': [], 'arrival': None}
            continue
        if line.startswith('Endpoint: '):
            if current is None:
                raise ReportError(f'{where}: endpoint before a startpoint')
            current['end'] = line.split()[1]
            continue
        if line.startswith('Corner: '):
            continue
        match = re.fullmatch(rf'\s*({NUMBER})\s+data arrival time\s*', line)
        if match:
            if current is None and section == 'required':
                # The slack summary repeats the arrival
                continue
            if current is None or current['end'] is None:
                raise ReportError(f'{where}: arrival outside a path')
            current['arrival'] = to_number(match.group(1), where)
            report.paths.append(Path_(current['start'], current['end'], current['arrival'], current['rows']))
            current = None
            section = 'required'
            continue
        match = PIN_ROW.match(line)
        if match and current is not None:
            cap, slew, delay, time, edge, pin, cell = match.groups()
            current['rows'].append(Row(None if cap is None else to_number(cap, where),
                                       to_number(slew, where), to_number(delay, where),
                                       to_number(time, where), edge, pin, cell))
            continue
        match = POWER_ROW.match(line)
        if match and section != 'paths':
            instance = match.group(5)
            report.leakage[instance] = to_number(match.group(3), where)
            section = 'power'
            continue
        if SKIPPED.match(line) or CLOCK_ROW.match(line):
            continue
        if section == 'head' and not line.startswith(('chain', 'corner')):
            # Tool banners and notes before the reports
            continue
        raise ReportError(f'{where}: unread line {line!r}')

    if current is not None:
        raise ReportError(f'{path}: path to {current["end"]} has no arrival time')
    if not report.chain:
        raise ReportError(f'{path}: no chain instance')
    if report.cell_area is None:
        raise ReportError(f'{path}: no chain cell area')
    if not report.corner:
        raise ReportError(f'{path}: no corner line')
    if not report.paths:
        raise ReportError(f'{path}: no timed path')
    missing = sorted(set(report.chain) - set(report.leakage))
    if missing:
        raise ReportError(f'{path}: no power row for {", ".join(missing)}')
    unannotated = sorted(name for name in report.chain if report.leakage[name] <= 0.0)
    if unannotated:
        raise ReportError(f'{path}: no leakage for {", ".join(unannotated)}, '
                          f'whose cells may lack Liberty')
    return report


def worst_path(paths, where='report'):
    """The path with the latest arrival; ties keep the first."""
    if not paths:
        raise ReportError(f'{where}: no timed path')
    worst = paths[0]
    for path in paths[1:]:
        if path.arrival > worst.arrival:
            worst = path
    return worst


# ----------------------------------------------------------------------
# ORFS results and reports
# ----------------------------------------------------------------------

MODULE = re.compile(r'module\s+(\w+)\s*\((.*)$')
PORT = re.compile(r'\s*(\\\S+\s|\w+)\s*(,|\);)\s*$')
DECLARATION = re.compile(r'\s*(input|output|inout|wire)\b[^;]*;\s*$')
ASSIGN = re.compile(r'\s*assign\s+[^;]+;\s*$')
INSTANCE = re.compile(r'\s*(\w+)\s+(\\\S+\s|\w+)\s*\((.*)$')
CONNECTION = re.compile(r'\s*\.\w+\([^()]*\)\s*(,|\);)\s*$')


def read_netlist(path):
    """Instances of a routed netlist as {name: master}; any other line fails."""
    text = read_text(path)
    instances = {}
    module = None
    state = 'outside'
    for number, line in enumerate(text.splitlines(), 1):
        where = f'{path}:{number}'
        if not line.strip():
            continue
        if state == 'outside':
            match = MODULE.match(line)
            if not match:
                break
            module = match.group(1)
            rest = match.group(2).strip()
            state = 'body' if rest.endswith(');') else 'ports'
            if rest and rest != ');' and not PORT.match(rest):
                break
            continue
        if state == 'ports':
            if not PORT.match(line):
                break
            if line.rstrip().endswith(');'):
                state = 'body'
            continue
        if state == 'pins':
            if not CONNECTION.match(line):
                break
            if line.rstrip().endswith(');'):
                state = 'body'
            continue
        if state == 'done':
            break
        if line.strip() == 'endmodule':
            state = 'done'
            continue
        if DECLARATION.match(line) or ASSIGN.match(line):
            continue
        match = INSTANCE.match(line)
        if not match:
            break
        master, name, rest = match.group(1), match.group(2).strip(), match.group(3).strip()
        if rest and rest != ');' and not CONNECTION.match(rest):
            break
        if name in instances:
            raise ReportError(f'{where}: instance {name} is written twice')
        instances[name] = master
        state = 'body' if rest.endswith(');') else 'pins'
    else:
        if state != 'done':
            raise ReportError(f'{path}: no endmodule, the netlist is cut short')
        if not instances:
            raise ReportError(f'{path}: no instance in module {module}')
        return instances
    raise ReportError(f'{where}: unread line {line!r}')


def read_metric(path, key):
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f'{path}: not JSON ({error})') from None
    if key not in metrics:
        raise ReportError(f'{path}: no {key}')
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f'{path}: {key} is {value!r}, not a number')
    return to_number(str(value), f'{path} {key}')


def read_flow_leakage(path):
    """Total leakage in W of the flow's final power report."""
    text = read_text(path)
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.strip() == 'finish report_power':
            for row in lines[number + 1:]:
                if row.startswith('Total '):
                    words = row.split()
                    if len(words) < 5:
                        raise ReportError(f'{path}: unread power total {row!r}')
                    return to_number(words[3], f'{path} power total')
                if row.startswith('====='):
                    break
            raise ReportError(f'{path}: power report has no Total row')
    raise ReportError(f'{path}: no finish report_power section')
