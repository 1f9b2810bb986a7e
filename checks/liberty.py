# ======================================================================
# liberty.py  Liberty reader of the own checks and tests
# ======================================================================

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


# A simple attribute is kept as (text, line). A complex attribute is kept
# as (list of argument lists, line of the first), because it can repeat
# (voltage_map, for one).
@dataclass
class Group:
    kind: str
    name: str
    path: Path
    line: int
    parent: 'Group | None' = None
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    arguments: list = field(default_factory=list)

    def label(self):
        if self.kind in ('library', 'file'):
            return f'{self.kind} {self.name}'.rstrip()
        names = []
        group = self
        while group is not None and group.kind != 'library':
            label = f'{group.kind} {group.name}'.strip()
            if group.kind in ('timing', 'internal_power') and 'related_pin' in group.attributes:
                label += f' (related_pin {group.attributes["related_pin"][0]})'
            names.append(label)
            group = group.parent
        return ', '.join(reversed(names))

    def where(self):
        return f'{self.path}, line {self.line}: {self.label()}'


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

PUNCTUATION = set('(){}:;,')
COMMENT = re.compile(r'/\*.*?\*/', re.S)
# A string can go on past a backslash line end (statetable rows), and a
# bus subscript such as A[9:0] holds a colon.
TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|\\\n|\n|[ \t\r]+|[(){}:;,]'
                   r'|\w+\[\d+:\d+\]|[^\s(){}:;,"\\]+|.', re.S)


def tokens(text, path):
    line = 1
    for match in TOKEN.finditer(text):
        token = match.group()
        if COMMENT.fullmatch(token) or token.isspace() or token == '\\\n':
            line += token.count('\n')
            continue
        if token.startswith('/*'):
            raise LibertyError(f'{path}, line {line}: comment without an end')
        if token == '"':
            raise LibertyError(f'{path}, line {line}: string without a closing quote')
        if token == '\\':
            raise LibertyError(f'{path}, line {line}: unparsed text {token!r}')
        yield token, line
        line += token.count('\n')


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f'Liberty file {path} is missing')
    try:
        stream = list(tokens(path.read_text(), path))
    except UnicodeDecodeError as error:
        raise LibertyError(f'{path}: not a text file ({error})') from None
    position = 0

    def expect(wanted, after):
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f'{path}: file ends inside {after}')
        token, line = stream[position]
        if token not in wanted:
            raise LibertyError(f'{path}, line {line}: {token!r} where {" or ".join(wanted)} '
                               f'should follow {after}')
        position += 1
        return token

    root = Group('file', '', path, 1)
    group = root
    while position < len(stream):
        token, line = stream[position]
        position += 1
        if token == '}':
            if group is root:
                raise LibertyError(f'{path}, line {line}: closing brace without a group')
            group = group.parent
            continue
        if not re.match(r'[A-Za-z_]\w*$', token):
            raise LibertyError(f'{path}, line {line}: unparsed text {token!r}')
        mark = expect((':', '('), token)
        if mark == ':':
            if position >= len(stream):
                raise LibertyError(f'{path}: file ends inside {token}')
            value = stream[position][0]
            if value in PUNCTUATION:
                raise LibertyError(f'{path}, line {line}: {token} has no value')
            position += 1
            expect((';',), token)
            if token in group.attributes:
                raise LibertyError(f'{path}, line {line}: {token} is given again in {group.label()}, '
                                   f'first at line {group.attributes[token][1]}')
            group.attributes[token] = (value.strip('"'), line)
            continue
        arguments = []
        while True:
            if position >= len(stream):
                raise LibertyError(f'{path}: file ends inside {token}')
            argument = stream[position][0]
            position += 1
            if argument == ')':
                break
            if argument in PUNCTUATION and argument != ',':
                raise LibertyError(f'{path}, line {stream[position - 1][1]}: '
                                   f'{argument!r} inside the arguments of {token}')
            if argument != ',':
                arguments.append(argument.strip('"'))
        if expect(('{', ';'), f'{token} (...)') == ';':
            if isinstance(group.attributes.get(token, ([],))[0], str):
                raise LibertyError(f'{path}, line {line}: {token} is given again in {group.label()}')
            group.attributes.setdefault(token, ([], line))[0].append(arguments)
            continue
        child = Group(token, ','.join(arguments), path, line, group, arguments=arguments)
        group.groups.append(child)
        group = child
    if group is not root:
        raise LibertyError(f'{path}: group {group.kind} of line {group.line} is not closed')
    library = children(root, 'library')
    if len(library) != 1:
        raise LibertyError(f'{path}: holds {len(library)} library groups, not one')
    return library[0]


# ----------------------------------------------------------------------
# Access
# ----------------------------------------------------------------------

def children(group, kind, name=None):
    return [child for child in group.groups
            if child.kind == kind and (name is None or child.name == name)]


def descendants(group, kind):
    found = []
    for child in group.groups:
        if child.kind == kind:
            found.append(child)
        found += descendants(child, kind)
    return found


def only(group, kind, name=None):
    found = children(group, kind, name)
    label = f'{kind} {name}' if name is not None else kind
    if not found:
        raise LibertyError(f'{group.where()}: has no {label}')
    if len(found) > 1:
        raise LibertyError(f'{group.where()}: has {len(found)} groups {label}')
    return found[0]


def text(group, name):
    if name not in group.attributes:
        raise LibertyError(f'{group.where()}: has no {name}')
    value, _ = group.attributes[name]
    if not isinstance(value, str):
        raise LibertyError(f'{group.where()}: {name} is not a simple attribute')
    return value


def to_number(word, group, line):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise LibertyError(f'{group.path}, line {line}: {word!r} is not a number '
                           f'({group.label()})')
    return value


def number(group, name):
    text(group, name)
    value, line = group.attributes[name]
    return to_number(value, group, line)


def number_list(group, name):
    if name not in group.attributes:
        raise LibertyError(f'{group.where()}: has no {name}')
    rows, line = group.attributes[name]
    result = []
    for row in rows:
        for item in row:
            result.append([to_number(word.strip(), group, line) for word in item.split(',')])
    return result


def index(group, name):
    if name not in group.attributes:
        template = template_of(group)
        if template is None or name not in template.attributes:
            raise LibertyError(f'{group.where()}: has no {name}')
        group = template
    rows = number_list(group, name)
    if len(rows) != 1:
        raise LibertyError(f'{group.where()}: {name} holds {len(rows)} lists, not one')
    return rows[0]


def template_of(table):
    library = table
    while library.kind != 'library':
        library = library.parent
    for kind in ('lu_table_template', 'power_lut_template'):
        found = children(library, kind, table.name)
        if found:
            return found[0]
    return None


def table(group, kind):
    found = only(group, kind)
    rows = number_list(found, 'values')
    if found.name == 'scalar':
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f'{found.where()}: a scalar table holds one value')
        return Table([], [], rows)
    index_1 = index(found, 'index_1')
    index_2 = index(found, 'index_2')
    if len(rows) != len(index_1):
        raise LibertyError(f'{found.where()}: {len(rows)} rows against '
                           f'{len(index_1)} values of index_1')
    for number_of_row, row in enumerate(rows):
        if len(row) != len(index_2):
            raise LibertyError(f'{found.where()}: row {number_of_row} holds {len(row)} values '
                               f'against {len(index_2)} of index_2')
    return Table(index_1, index_2, rows)


def at(values, slew, load, where):
    """Value of a table at one of its own grid points, never interpolated."""
    for value, name in ((slew, 'index_1'), (load, 'index_2')):
        axis = values.index_1 if name == 'index_1' else values.index_2
        if not any(abs(item - value) < 1e-9 for item in axis):
            raise LibertyError(f'{where}: {value} is not a point of {name}')
    i = next(n for n, item in enumerate(values.index_1) if abs(item - slew) < 1e-9)
    j = next(n for n, item in enumerate(values.index_2) if abs(item - load) < 1e-9)
    return values.values[i][j]


def pins(cell, direction):
    return [pin for pin in children(cell, 'pin') if text(pin, 'direction') == direction]


# ----------------------------------------------------------------------
# Boolean expressions of function and when
# ----------------------------------------------------------------------
# Precedence from high to low: ! and postfix ', then ^, then & and *,
# then | and +.

def evaluate(expression, values, where):
    stream = re.findall(r"[A-Za-z_]\w*|[!'^&*|+()01]|\S", expression)
    position = 0

    def peek():
        return stream[position] if position < len(stream) else None

    def take():
        nonlocal position
        position += 1
        return stream[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token == '!':
            return not primary()
        if token == '(':
            result = either()
            if peek() != ')':
                raise LibertyError(f'{where}: unbalanced parentheses in "{expression}"')
            take()
        elif token in ('0', '1'):
            result = token == '1'
        elif token is not None and re.match(r'[A-Za-z_]\w*$', token):
            if token not in values:
                raise LibertyError(f'{where}: "{expression}" names {token}, which is not '
                                   f'among {", ".join(values)}')
            result = bool(values[token])
        else:
            raise LibertyError(f'{where}: cannot read "{expression}" at {token!r}')
        while peek() == "'":
            take()
            result = not result
        return result

    def exclusive():
        value = primary()
        while peek() == '^':
            take()
            value = value != primary()
        return value

    def both():
        value = exclusive()
        while peek() in ('&', '*'):
            take()
            value = exclusive() and value
        return value

    def either():
        value = both()
        while peek() in ('|', '+'):
            take()
            value = both() or value
        return value

    result = either()
    if position != len(stream):
        raise LibertyError(f'{where}: cannot read "{expression}" at {stream[position]!r}')
    return result


def states(names):
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))
