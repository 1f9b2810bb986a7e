# ======================================================================
# test_tables.py  Tests of the published-table reader models/tables.tcl
# ======================================================================

import csv
import datetime
import itertools
import re
import shutil
import socket
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / 'models' / 'tables.tcl'
FIXTURES = ROOT / 'tests' / 'fixtures' / 'published'
READING = ROOT / 'models' / 'table4_reading.csv'
STATEMENTS = ROOT / 'models' / 'text_reading.csv'
CASES = ROOT / 'tests' / 'cases' / 'tables'
COMMITTED_DOC = ROOT / 'doc' / 'error_figures.rst'
BUILT_FUNCTIONS = ROOT / 'build' / 'models' / 'cell_functions.tcl'

NBSP = '\u00a0'
FIXTURE_NAMES = ['analysis_table1.txt', 'analysis_table2.txt', 'analysis_table3.txt',
                 'analysis_table4.txt', 'analysis_error_text.txt', 'compressor_table1.txt']
COMPRESSOR_HEADING = ['X4', 'X3', 'X2', 'X1', 'Carry', 'Sum']


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

class Run:
    def __init__(self, folder, fixtures=FIXTURES, reading=READING, statements=STATEMENTS):
        self.out = folder / 'out'
        self.doc = folder / 'doc' / 'error_figures.rst'
        self.result = subprocess.run(
            ['tclsh', str(SCRIPT), '-fixtures', str(fixtures), '-reading', str(reading),
             '-statements', str(statements), '-out', str(self.out), '-doc', str(self.doc)],
            capture_output=True, text=True, cwd=ROOT, timeout=60)

    def succeeded(self):
        assert self.result.returncode == 0, self.result.stderr
        return self

    def text(self, name):
        path = self.doc if name == 'doc' else self.out / name
        return path.read_text(encoding='utf-8')


@pytest.fixture(scope='module')
def committed(tmp_path_factory):
    return Run(tmp_path_factory.mktemp('committed')).succeeded()


@pytest.fixture
def inputs(tmp_path):
    """Copies of the fixtures and both readings, free to edit."""
    folder = tmp_path / 'inputs'
    shutil.copytree(FIXTURES, folder / 'published')
    shutil.copy(READING, folder / 'table4_reading.csv')
    shutil.copy(STATEMENTS, folder / 'text_reading.csv')
    return folder


def run_copy(tmp_path, inputs):
    return Run(tmp_path / 'run', inputs / 'published', inputs / 'table4_reading.csv',
               inputs / 'text_reading.csv')


def replace(path, old, new):
    text = path.read_text(encoding='utf-8')
    assert text.count(old) == 1, f'{old!r} is not in {path.name} exactly once'
    path.write_text(text.replace(old, new), encoding='utf-8')


def replace_line(path, old, new):
    """Replaces one whole line; new None drops it."""
    lines = path.read_text(encoding='utf-8').split('\n')
    assert lines.count(old) == 1, f'{old!r} is not a line of {path.name} exactly once'
    index = lines.index(old)
    lines[index:index + 1] = [] if new is None else [new]
    path.write_text('\n'.join(lines), encoding='utf-8')


def tabs(*cells):
    return '\t'.join(cells)


# ----------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------

def sections(text):
    """Body of each numbered section of the generated document."""
    parts = re.split(r'^(\d+) [^\n]+\n-+\n', text, flags=re.M)
    return {int(number): body for number, body in zip(parts[1::2], parts[2::2])}


def rst_tables(text):
    """Simple tables of a text as lists of rows, the heading first."""
    lines = text.splitlines()
    tables = []
    number = 0
    while number + 2 < len(lines):
        rule = lines[number]
        if not re.fullmatch(r'=+(  =+)*', rule) or lines[number + 2] != rule:
            number += 1
            continue
        starts = [match.start() for match in re.finditer('=+', rule)]
        end = lines.index(rule, number + 3)
        rows = [lines[number + 1]] + lines[number + 3:end]
        tables.append([[row[start:stop].strip() for start, stop in zip(starts, starts[1:] + [None])]
                       for row in rows])
        number = end + 1
    return tables


def table_row(table, first):
    rows = [row for row in table[1:] if row[0] == first]
    assert len(rows) == 1, f'{first} is not in the table exactly once'
    return dict(zip(table[0], rows[0]))


# ----------------------------------------------------------------------
# Independent reading of the published tables
# ----------------------------------------------------------------------

def tab_rows(name, width):
    """Data rows of a tab-separated fixture, (F) marks left out."""
    rows = []
    for line in (FIXTURES / name).read_text(encoding='utf-8').splitlines():
        cells = line.split('\t')
        if len(cells) == width and all(cell in ('0', '1') for cell in cells[:3]):
            rows.append([int(cell.replace('(F)', '')) for cell in cells])
    assert len(rows) == 8, f'{name}: {len(rows)} rows read'
    return rows


def compressor_rows():
    text = (FIXTURES / 'compressor_table1.txt').read_text(encoding='utf-8')
    words = [word.replace(' ', '') for word in text.replace('\n', NBSP).split(NBSP)]
    words = [word for word in words if word]
    width = len(COMPRESSOR_HEADING)
    starts = [index for index in range(len(words)) if words[index:index + width] == COMPRESSOR_HEADING]
    assert len(starts) == 1, 'compressor heading not found once'
    values = [int(word) for word in words[starts[0] + width:]]
    assert len(values) == 16 * width, f'{len(values)} compressor values'
    return [values[index:index + width] for index in range(0, len(values), width)]


def published_rows():
    """Published rows of each cell: cell -> {inputs: {pin: value}}."""
    table1 = tab_rows('analysis_table1.txt', 11)
    table3 = tab_rows('analysis_table3.txt', 11)
    columns = {'bo_fa_1': (table1, 3, 4), 'bo_fa_ama1_1': (table1, 5, 6),
               'bo_fa_ama2_1': (table1, 7, 8), 'bo_fa_ama3_1': (table1, 9, 10),
               'bo_fa_inxa3_1': (table3, 9, 10)}
    cells = {}
    for name, (table, sum_column, carry_column) in columns.items():
        cells[name] = {tuple(row[:3]): {'S': row[sum_column], 'CO': row[carry_column]} for row in table}
    cells['bo_cmp42a_1'] = {(x1, x2, x3, x4): {'S': total, 'CO': carry}
                            for x4, x3, x2, x1, carry, total in compressor_rows()}
    return cells


# ----------------------------------------------------------------------
# Functions in Tcl and Verilog
# ----------------------------------------------------------------------

def read_functions(path):
    """Cells of a written functions file: name -> (inputs, {pin: expression})."""
    script = (f'source {{{path}}}\n'
              'dict for {name cell} $::functions::derived {\n'
              '    puts "cell $name [dict get $cell inputs]"\n'
              '    dict for {pin text} [dict get $cell outputs] { puts "pin $pin $text" }\n'
              '}\n')
    result = subprocess.run(['tclsh'], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    cells = {}
    for line in result.stdout.splitlines():
        kind, name, rest = line.split(' ', 2)
        if kind == 'cell':
            current = cells[name] = (rest.split(), {})
        else:
            current[1][name] = rest
    return cells


def simulate(cells, folder):
    """Every input row of each cell from iverilog: name -> {inputs: {pin: value}}."""
    source = []
    for name, (inputs, outputs) in cells.items():
        ports = ', '.join([f'input {pin}' for pin in inputs] + [f'output {pin}' for pin in outputs])
        source.append(f'module {name} ({ports});')
        source += [f'    assign {pin} = {text};' for pin, text in outputs.items()]
        source.append('endmodule\n')

        width = len(inputs)
        connections = [f'.{pin}(v[{width - 1 - index}])' for index, pin in enumerate(inputs)]
        connections += [f'.{pin}({pin})' for pin in outputs]
        source += [f'module tb_{name};',
                   f'    reg [{width - 1}:0] v;',
                   f'    wire {", ".join(outputs)};',
                   f'    {name} dut ({", ".join(connections)});',
                   '    integer i;',
                   '    initial begin',
                   f'        for (i = 0; i < {1 << width}; i = i + 1) begin',
                   '            v = i; #1;',
                   f'            $display("{name} %b{" %b" * len(outputs)}", v, {", ".join(outputs)});',
                   '        end',
                   '    end',
                   'endmodule\n']
    (folder / 'cells.v').write_text('\n'.join(source))

    compiled = subprocess.run(['iverilog', '-o', str(folder / 'cells.vvp'), str(folder / 'cells.v')],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(['vvp', '-n', str(folder / 'cells.vvp')], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stderr

    rows = {name: {} for name in cells}
    for line in ran.stdout.splitlines():
        name, vector, *values = line.split()
        pins = list(cells[name][1])
        rows[name][tuple(int(bit) for bit in vector)] = dict(zip(pins, map(int, values)))
    for name, (inputs, _) in cells.items():
        assert len(rows[name]) == 1 << len(inputs), f'{name}: {len(rows[name])} rows simulated'
    return rows


def mismatches(simulated, published):
    return sorted((name, row) for name, rows in published.items()
                  for row, values in rows.items() if simulated[name][row] != values)


# ----------------------------------------------------------------------
# Reader failures
# ----------------------------------------------------------------------
TABLE1_LAST = tabs('1', '1', '1', '1', '1', '0(F)', '1', '1', '1', '1', '1')
TABLE1_FIRST = tabs('0', '0', '0', '0', '0', '1(F)', '0', '0', '0', '0', '0')
TABLE1_SECOND = tabs('0', '0', '1', '1', '0', '1', '0', '1', '0', '0(F)', '0')
TABLE2_LAST = tabs('1', '1', '1', '1', '1', '1', '1', '0', '1', '1', '0', '1', '1', '0')
TABLE3_LAST = tabs('1', '1', '1', '1', '1', '1', '1', '1', '1', '0(F)', '1')
TABLE4_HEADING = tabs('Metric', 'AMA1 [1]', 'AMA2 [2]', 'AMA3 [2]', 'AMA4 [2]', 'AXA1 [3]', 'AXA2 [3]',
                      'AXA3 [3]', 'InXA1 [4]', 'InXA2 [4]', 'InXA3 [4]')
CARRY_ROW = tabs('', 'Carry', '1', '0', '1', '2', '-', '-', '2', '0', '0')
TRANSISTOR_ROW = tabs('Number of transistors', '20', '14', '11', '15', '-', '-', '-', '6', '8', '6')
DISTANCE_ROW = tabs('Total error distance', '3', '3', '4', '-', '4', '4', '2', '-', '-', '-')

# File, line, replacement (None drops it) and the message
LINE_CASES = {
    'table1_value_short': ('analysis_table1.txt', TABLE1_LAST, TABLE1_LAST[:-2],
                           r'line \d+: 10 values where the heading has 11'),
    'table1_value_over': ('analysis_table1.txt', TABLE1_LAST, TABLE1_LAST + '\t1',
                          r'line \d+: 12 values where the heading has 11'),
    'table2_value_short': ('analysis_table2.txt', TABLE2_LAST, TABLE2_LAST[:-2],
                           r'line \d+: 13 values where the heading has 14'),
    'table2_value_over': ('analysis_table2.txt', TABLE2_LAST, TABLE2_LAST + '\t0',
                          r'line \d+: 15 values where the heading has 14'),
    'table3_value_short': ('analysis_table3.txt', TABLE3_LAST, TABLE3_LAST[:-2],
                           r'line \d+: 10 values where the heading has 11'),
    'table3_value_over': ('analysis_table3.txt', TABLE3_LAST, TABLE3_LAST + '\t1',
                          r'line \d+: 12 values where the heading has 11'),
    'table1_row_short': ('analysis_table1.txt', TABLE1_LAST, None, r'holds 7 rows, expected 8'),
    'table1_row_over': ('analysis_table1.txt', TABLE1_LAST, TABLE1_LAST + '\n' + TABLE1_LAST,
                        r'holds 9 rows, expected 8'),
    'table1_output_2': ('analysis_table1.txt', TABLE1_FIRST, TABLE1_FIRST.replace('1(F)', '2'),
                        r"'2' is not 0, 1, 0\(F\) or 1\(F\)"),
    'table1_output_lower_mark': ('analysis_table1.txt', TABLE1_FIRST, TABLE1_FIRST.replace('1(F)', '1(f)'),
                                 r"'1\(f\)' is not 0, 1, 0\(F\) or 1\(F\)"),
    'table1_output_x': ('analysis_table1.txt', TABLE1_FIRST, TABLE1_FIRST.replace('1(F)', 'x'),
                        r"'x' is not 0, 1, 0\(F\) or 1\(F\)"),
    'table1_input_2': ('analysis_table1.txt', TABLE1_FIRST, '2' + TABLE1_FIRST[1:],
                       r"input '2' is not 0 or 1"),
    'table2_distance_x': ('analysis_table2.txt', TABLE2_LAST, TABLE2_LAST[:-1] + 'x',
                          r"error distance 'x' is not a whole number"),
    'table1_same_inputs': ('analysis_table1.txt', TABLE1_SECOND, TABLE1_FIRST,
                           r'input combination of row 2 appears twice'),
    'table1_caption': ('analysis_table1.txt',
                       'Table 1 Truth table for the conventional MA and its Approximations 1-4 [9]',
                       'Table 1 Truth table for the conventional MA', r'the first line is not the caption'),
    'table1_heading': ('analysis_table1.txt', tabs('A', 'B', 'Cin', 'Sum', 'Cout', 'Sum1', 'Cout1', 'Sum2',
                                                   'Cout2', 'Sum3', 'Cout3'),
                       tabs('A', 'B', 'Cin', 'Sum', 'Cout', 'Sum 1', 'Cout1', 'Sum2', 'Cout2', 'Sum3', 'Cout3'),
                       r"heading 'A \| B \| Cin \| Sum \| Cout \| Sum 1 .*' is not the one read"),
    'table3_heading': ('analysis_table3.txt', tabs('X', 'Y', 'Cin', 'Sum', 'Cout', 'InXA1', '', 'InAX2', '',
                                                   'InAX3', ''),
                       tabs('X', 'Y', 'Cin', 'Sum', 'Cout', 'InXA1', '', 'InXA2', '', 'InXA3', ''),
                       r'heading .* is not the one read'),
    'table4_carry_leading_tab': ('analysis_table4.txt', CARRY_ROW, '\t' + CARRY_ROW,
                                 r'Table 4 row 5\): 12 cells where the reading has 11'),
    'table4_carry_first_cell_dropped': ('analysis_table4.txt', CARRY_ROW, CARRY_ROW[1:],
                                        r'Table 4 row 5\): 10 cells where the reading has 11'),
    'table4_number_for_dash': ('analysis_table4.txt', TRANSISTOR_ROW,
                               TRANSISTOR_ROW.replace('15\t-', '15\t7'),
                               r"cell 5 reads '7', the reading a dash"),
    'table4_dash_for_number': ('analysis_table4.txt', DISTANCE_ROW,
                               DISTANCE_ROW.replace('distance\t3', 'distance\t-'),
                               r"cell 1 reads '-', the reading a number"),
    'table4_heading': ('analysis_table4.txt', TABLE4_HEADING, TABLE4_HEADING.replace('AMA1 [1]', 'AMA1 [9]'),
                       r"cell 1 reads 'AMA1 \[9\]', the reading 'AMA1 \[1\]'"),
    'table4_row_over': ('analysis_table4.txt', DISTANCE_ROW, DISTANCE_ROW + '\n' + DISTANCE_ROW,
                        r'Table 4 has 8 rows, the reading 7'),
    'reading_unknown_holds': ('table4_reading.csv', '2,1,value,,AMA1,transistors',
                              '2,1,number,,AMA1,transistors',
                              r"holds 'number' is not text, value, dash or none"),
    'reading_heading_missing': ('table4_reading.csv', 'row,cell,holds,text,design,metric', None,
                                r"heading is not 'row,cell,holds,text,design,metric'"),
    'reading_two_entries': ('table4_reading.csv', '4,,none,,AXA3,sum_errors',
                            '4,,none,,AXA3,sum_errors\n4,,none,,AMA1,sum_errors',
                            r'AMA1 has 2 entries for sum_errors, expected 1'),
    'reading_no_entry': ('table4_reading.csv', '4,,none,,AXA3,sum_errors', None,
                         r'AXA3 has 0 entries for sum_errors, expected 1'),
    'statements_heading_missing': ('text_reading.csv', 'design,metric,quote', None,
                                   r"heading is not 'design,metric,quote'"),
}

# Quotes of the text, edited so that they appear no longer or twice
TEXT_CASES = {
    'quote_changed': ('The total error distance in the AXA1 is 4.', 'The total error distance in the AXA1 is 5.',
                      r"the quote 'The total error distance in the AXA1 is 4\.' appears 0 times"),
    'quote_twice': ('AXA2 has the error distance of 4.', 'AXA2 has the error distance of 4. '
                    'AXA2 has the error distance of 4.',
                    r"the quote 'AXA2 has the error distance of 4\.' appears 2 times"),
}


def input_path(inputs, name):
    return inputs / name if name.endswith('.csv') else inputs / 'published' / name


def assert_failed(run, pattern):
    assert run.result.returncode != 0, run.result.stdout
    assert run.result.stderr.startswith('tables: '), run.result.stderr
    assert re.search(pattern, run.result.stderr), run.result.stderr
    assert not run.out.exists() and not run.doc.exists()


@pytest.mark.parametrize('name', FIXTURE_NAMES)
def test_missing_fixture_fails(tmp_path, inputs, name):
    (inputs / 'published' / name).unlink()
    assert_failed(run_copy(tmp_path, inputs), rf'fixture \S*{re.escape(name)} is missing')


@pytest.mark.parametrize('name', ['table4_reading.csv', 'text_reading.csv'])
def test_missing_reading_fails(tmp_path, inputs, name):
    (inputs / name).unlink()
    assert_failed(run_copy(tmp_path, inputs), rf'{re.escape(name)} is missing')


@pytest.mark.parametrize('case', LINE_CASES)
def test_garbled_line_fails(tmp_path, inputs, case):
    name, old, new, pattern = LINE_CASES[case]
    replace_line(input_path(inputs, name), old, new)
    assert_failed(run_copy(tmp_path, inputs), pattern)


@pytest.mark.parametrize('case', TEXT_CASES)
def test_quote_not_found_once_fails(tmp_path, inputs, case):
    old, new, pattern = TEXT_CASES[case]
    replace(inputs / 'published' / 'analysis_error_text.txt', old, new)
    assert_failed(run_copy(tmp_path, inputs), pattern)


# ----------------------------------------------------------------------
# Compressor table failures
# ----------------------------------------------------------------------

def edit_compressor(inputs, change):
    """Applies change to the list of the 96 value fields of the compressor text."""
    path = inputs / 'published' / 'compressor_table1.txt'
    fields = path.read_text(encoding='utf-8').rstrip('\n').split(NBSP)
    values = fields[-96:]
    assert all(field.strip() in ('0', '1') for field in values)
    change(values)
    path.write_text(NBSP.join(fields[:-96] + values) + '\n', encoding='utf-8')


def set_field(values, index, value):
    values[index] = values[index].replace(values[index].strip(), value)


COMPRESSOR_CASES = {
    'value_over': (lambda values: values.append(' 0 '), r'97 values after the heading, expected 96'),
    'value_short': (lambda values: values.pop(), r'95 values after the heading, expected 96'),
    'value_2': (lambda values: set_field(values, 95, '2'), r"row 16: '2' is not 0 or 1"),
    'same_inputs': (lambda values: set_field(values, 9, '0'), r'input combination of row 2 appears twice'),
}


@pytest.mark.parametrize('case', COMPRESSOR_CASES)
def test_garbled_compressor_fails(tmp_path, inputs, case):
    change, pattern = COMPRESSOR_CASES[case]
    edit_compressor(inputs, change)
    assert_failed(run_copy(tmp_path, inputs), pattern)


def test_compressor_heading_changed_fails(tmp_path, inputs):
    replace(inputs / 'published' / 'compressor_table1.txt', 'S u m', 'S u n')
    assert_failed(run_copy(tmp_path, inputs), r"the heading 'X4 X3 X2 X1 Carry Sum' appears 0 times")


def test_unchanged_copy_runs(tmp_path, inputs):
    edit_compressor(inputs, lambda values: None)
    run_copy(tmp_path, inputs).succeeded()


# ----------------------------------------------------------------------
# Garbles of the text reading
# ----------------------------------------------------------------------

@pytest.mark.parametrize('old, new', [
    ('AMA1,sum_errors,', 'AMA1,sum_error,'),
    ('AMA1,sum_errors,', 'AMA 1,sum_errors,'),
])
def test_unknown_statement_fails(tmp_path, inputs, old, new):
    replace(inputs / 'text_reading.csv', old, new)
    assert_failed(run_copy(tmp_path, inputs), r'text_reading\.csv')


def test_two_statements_of_one_figure_fail(tmp_path, inputs):
    with open(inputs / 'text_reading.csv', 'a', encoding='utf-8') as file:
        file.write('AMA1,sum_errors,"there are {3} errors in the sum 2"\n')
    assert_failed(run_copy(tmp_path, inputs), r'text_reading\.csv')


# ----------------------------------------------------------------------
# Error figures
# ----------------------------------------------------------------------

def read_expected():
    lines = [line for line in (CASES / 'expected_figures.csv').read_text(encoding='utf-8').splitlines()
             if not line.startswith('#')]
    return {(row['design'], row['metric']): row['value'] for row in csv.DictReader(lines)}


def recomputed(run):
    rows = csv.DictReader(run.text('error_figures.csv').splitlines())
    assert rows.fieldnames == ['design', 'metric', 'source', 'value']
    return {(row['design'], row['metric']): row['value'] for row in rows if row['source'] == 'recomputed'}


def figure_misses(expected, figures):
    return sorted((key, value, figures.get(key)) for key, value in expected.items() if figures.get(key) != value)


def test_error_figures_match_the_hand_counts(committed):
    expected = read_expected()
    assert {design for design, _ in expected} == {'AMA1', 'AMA2', 'AMA3', 'AXA1', 'AXA2', 'AXA3',
                                                  'InXA1', 'InXA2', 'InXA3', 'Compressor'}
    assert figure_misses(expected, recomputed(committed)) == []


def test_figure_comparison_finds_a_changed_or_missing_value(committed):
    figures = recomputed(committed)
    expected = {('AMA1', 'sum_errors'): '2', ('AMA9', 'sum_errors'): '3'}
    assert figure_misses(expected, figures) == [(('AMA1', 'sum_errors'), '2', '3'),
                                                (('AMA9', 'sum_errors'), '3', None)]


def test_compressor_rows_of_the_document(committed):
    table = rst_tables(sections(committed.text('doc'))[6])[1]
    assert table[0] == ['Row', 'X4 X3 X2 X1', 'Exact', 'Approximate', 'Distance']
    assert len(table) == 17
    published = {tuple(row[:4]): row[5] + 2 * row[4] for row in compressor_rows()}
    for number, bits, exact, approximate, distance in table[1:]:
        x4, x3, x2, x1 = map(int, bits.split())
        assert int(exact) == x1 + x2 + x3 + 2 * x4, number
        assert int(approximate) == published[(x4, x3, x2, x1)], number
        assert int(distance) == 2 * x4, number
    assert sum(int(row[4]) for row in table[1:]) == 16


# ----------------------------------------------------------------------
# Planted disagreements
# ----------------------------------------------------------------------

def carry_row(run, design):
    return table_row(rst_tables(sections(run.text('doc'))[3])[0], design)


def test_table4_disagreement_is_printed(tmp_path, inputs, committed):
    assert carry_row(committed, 'InXA1')['Differs'] == 'none'

    replace_line(inputs / 'published' / 'analysis_table4.txt', CARRY_ROW, CARRY_ROW[:-5] + '3\t0\t0')
    run = run_copy(tmp_path, inputs).succeeded()
    row = carry_row(run, 'InXA1')
    assert (row['Recomputed'], row['Table 4'], row['Differs']) == ('2', '3', 'Table 4')
    assert 'tables: InXA1 carry_errors: Table 4 gives 3, recomputed 2' in run.result.stdout


MARK_CASES = {
    'mark_removed': ('analysis_table1.txt', TABLE1_FIRST, TABLE1_FIRST.replace('1(F)', '1'),
                     'Table 1, AMA1 S, row 1: not marked but differs from the accurate value'),
    'mark_added': ('analysis_table1.txt', TABLE1_LAST, TABLE1_LAST[:-1] + '1(F)',
                   'Table 1, AMA3 CO, row 8: marked (F) but equal to the accurate value'),
    'table3_mark_added': ('analysis_table3.txt', TABLE3_LAST, TABLE3_LAST[:-1] + '1(F)',
                          'Table 3, InXA3 CO, row 8: marked (F) but equal to the accurate value'),
}


@pytest.mark.parametrize('case', MARK_CASES)
def test_wrong_mark_is_noted(tmp_path, inputs, committed, case):
    name, old, new, note = MARK_CASES[case]
    assert note not in committed.text('doc')

    replace_line(inputs / 'published' / name, old, new)
    run = run_copy(tmp_path, inputs).succeeded()
    assert f'tables: {note}\n' in run.result.stdout
    assert f'* {note}\n' in sections(run.text('doc'))[9]


def test_removed_mark_shows_in_the_mark_count(tmp_path, inputs):
    replace_line(inputs / 'published' / 'analysis_table1.txt', TABLE1_FIRST, TABLE1_FIRST.replace('1(F)', '1'))
    run = run_copy(tmp_path, inputs).succeeded()
    row = table_row(rst_tables(sections(run.text('doc'))[2])[0], 'AMA1')
    assert (row['Recomputed'], row['(F)'], row['Differs']) == ('3', '2', 'Table 4, (F) marks')


def test_mark_in_table2_fails(tmp_path, inputs):
    replace_line(inputs / 'published' / 'analysis_table2.txt', TABLE2_LAST, TABLE2_LAST[:-3] + '1(F)\t0')
    assert_failed(run_copy(tmp_path, inputs), 'carries a mark in a table that marks no errors')


# ----------------------------------------------------------------------
# Derived functions
# ----------------------------------------------------------------------
DERIVED_CELLS = {'bo_fa_1', 'bo_fa_ama1_1', 'bo_fa_ama2_1', 'bo_fa_ama3_1', 'bo_fa_inxa3_1', 'bo_cmp42a_1'}


@pytest.fixture(scope='module')
def derived(committed):
    cells = read_functions(committed.out / 'cell_functions.tcl')
    assert set(cells) == DERIVED_CELLS
    return cells


@pytest.fixture(scope='module')
def simulated(derived, tmp_path_factory):
    return simulate(derived, tmp_path_factory.mktemp('verilog'))


def test_derived_functions_give_the_published_rows(simulated):
    assert mismatches(simulated, published_rows()) == []


def test_changed_expression_is_caught(derived, tmp_path):
    cells = {name: (inputs, dict(outputs)) for name, (inputs, outputs) in derived.items()}
    cells['bo_fa_ama1_1'][1]['S'] = '!CI & (!A | !B)'
    cells['bo_cmp42a_1'][1]['S'] = 'X1 ^ X2 ^ X4'
    found = mismatches(simulate(cells, tmp_path), published_rows())
    assert ('bo_fa_ama1_1', (0, 0, 1)) in found and ('bo_fa_ama1_1', (0, 1, 0)) in found
    assert {name for name, _ in found} == {'bo_fa_ama1_1', 'bo_cmp42a_1'}


def test_full_adder_adds(simulated):
    rows = simulated['bo_fa_1']
    assert sorted(rows) == list(itertools.product((0, 1), repeat=3))
    for (a, b, ci), values in rows.items():
        assert values == {'S': a ^ b ^ ci, 'CO': (a & b) | (a & ci) | (b & ci)}, (a, b, ci)


# ----------------------------------------------------------------------
# Repeatable outputs
# ----------------------------------------------------------------------
OUTPUTS = ['cell_functions.tcl', 'error_figures.csv', 'doc']


def test_second_run_gives_equal_bytes(tmp_path, committed):
    second = Run(tmp_path).succeeded()
    for name in OUTPUTS:
        assert committed.text(name) == second.text(name), name


def test_outputs_name_no_path_date_or_host(committed):
    today = datetime.date.today()
    for name in OUTPUTS:
        text = committed.text(name)
        assert str(ROOT) not in text and str(committed.out.parent) not in text, name
        assert not re.search(r'(?<![\w.])/[A-Za-z]+/', text), name
        assert today.isoformat() not in text and not re.search(rf'\b{today.year}\b', text), name
        assert not re.search(rf'\b{re.escape(socket.gethostname())}\b', text), name


def test_committed_document_is_current(committed):
    assert COMMITTED_DOC.is_file(), 'doc/error_figures.rst is missing; it is the output of tables.tcl'
    assert COMMITTED_DOC.read_text(encoding='utf-8') == committed.text('doc')


# ----------------------------------------------------------------------
# Clean clone
# ----------------------------------------------------------------------
SHARED = re.compile(r'\.\./shared|shared/references')


def shared_names(paths):
    found = []
    for path in paths:
        for number, line in enumerate(path.read_text(encoding='utf-8', errors='replace').splitlines(), 1):
            if SHARED.search(line):
                found.append(f'{path.name}:{number}')
    return found


def test_build_and_ci_name_no_reference_folder():
    ci_files = [path for path in (ROOT / '.ci').rglob('*') if path.is_file()]
    assert ci_files and (ROOT / 'Makefile').is_file()
    assert shared_names([ROOT / 'Makefile', *ci_files]) == []


def test_reference_folder_name_is_found(tmp_path):
    path = tmp_path / 'Makefile'
    path.write_text('models:\n\tcp ../shared/references/x.txt tests\n'
                    'FIXTURES = $(HOME)/shared/references\nREVIEW = tests/cases/review/shared_event.sp\n')
    assert shared_names([path]) == ['Makefile:2', 'Makefile:3']


# ----------------------------------------------------------------------
# Written functions
# ----------------------------------------------------------------------

def written_rows(name):
    assert BUILT_FUNCTIONS.is_file(), f'{BUILT_FUNCTIONS} is missing; make models writes it'
    script = (f'source {{{ROOT / "models" / "functions.tcl"}}}\n'
              f'set cell [functions::cell {name}]\n'
              'set inputs [dict get $cell inputs]\n'
              'for {set row 0} {$row < (1 << [llength $inputs])} {incr row} {\n'
              '    set values {}\n'
              '    set shift [llength $inputs]\n'
              '    foreach pin $inputs {\n'
              '        incr shift -1\n'
              '        dict set values $pin [expr {($row >> $shift) & 1}]\n'
              '    }\n'
              '    set line $values\n'
              '    dict for {pin text} [dict get $cell outputs] {\n'
              '        lappend line $pin [functions::evaluate $text $values]\n'
              '    }\n'
              '    puts $line\n'
              '}\n')
    result = subprocess.run(['tclsh'], input=script, capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode == 0, result.stderr
    rows = []
    for line in result.stdout.splitlines():
        words = line.split()
        rows.append({pin: int(value) for pin, value in zip(words[::2], words[1::2])})
    return rows


def sum_misses(rows, inputs, weights):
    return [row for row in rows
            if sum(row[pin] for pin in inputs) != sum(weight * row[pin] for pin, weight in weights.items())]


CMP42_INPUTS = ['X1', 'X2', 'X3', 'X4', 'CI']
CMP42_WEIGHTS = {'S': 1, 'C': 2, 'CO': 2}


def test_exact_compressor_adds_its_five_inputs():
    rows = written_rows('bo_cmp42_1')
    assert len(rows) == 32
    assert sum_misses(rows, CMP42_INPUTS, CMP42_WEIGHTS) == []


def test_half_adder_adds_its_two_inputs():
    rows = written_rows('bo_ha_1')
    assert len(rows) == 4
    assert sum_misses(rows, ['A', 'B'], {'S': 1, 'CO': 2}) == []


def test_sum_check_finds_a_flipped_output():
    rows = written_rows('bo_cmp42_1')
    rows[5] = dict(rows[5], S=1 - rows[5]['S'])
    assert sum_misses(rows, CMP42_INPUTS, CMP42_WEIGHTS) == [rows[5]]
