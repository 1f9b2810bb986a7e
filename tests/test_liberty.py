# ======================================================================
# test_liberty.py  Tests of the shared Liberty reader
# ======================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / 'tests' / 'cases' / 'sizing' / 'small.lib'

sys.path.insert(0, str(ROOT / 'checks'))
import liberty as reader  # noqa: E402
from liberty import LibertyError  # noqa: E402


def edited(tmp_path, old=None, new=None):
    text = SMALL.read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / 'small.lib'
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def test_small_library_is_read():
    library = reader.read_liberty(SMALL)
    assert library.name == 'small'
    assert [cell.name for cell in reader.children(library, 'cell')] == ['demo_nand2', 'demo_inv']
    assert library.attributes['time_unit'] == ('1ns', 4)
    assert library.attributes['capacitive_load_unit'] == ([['1', 'pf']], 5)
    nand = reader.only(library, 'cell', 'demo_nand2')
    assert reader.number(nand, 'cell_leakage_power') == 25.0
    assert len(reader.descendants(nand, 'cell_rise')) == 1


def test_group_keeps_every_argument(tmp_path):
    path = edited(tmp_path, '  cell (demo_inv) {', '  cell (demo_inv) {\n    pin (A, B) {\n    }')
    pin = reader.only(reader.only(reader.read_liberty(path), 'cell', 'demo_inv'), 'pin')
    assert (pin.arguments, pin.name, pin.line) == (['A', 'B'], 'A,B', 61)


def test_continued_string_and_bus_subscript(tmp_path):
    path = edited(tmp_path, '  cell (demo_inv) {',
                  '  cell (demo_inv) {\n    table : "L : H ,\\\n      H : L";\n'
                  '    pin (D[3:0]) {\n    }')
    cell = reader.only(reader.read_liberty(path), 'cell', 'demo_inv')
    assert reader.text(cell, 'table') == 'L : H ,\\\n      H : L'
    assert reader.only(cell, 'pin').name == 'D[3:0]'
    assert cell.groups[0].line == 63


def test_table_at_its_own_points():
    nand = reader.only(reader.read_liberty(SMALL), 'cell', 'demo_nand2')
    timing = reader.descendants(nand, 'timing')[0]
    table = reader.table(timing, 'cell_rise')
    assert (table.index_1, table.index_2) == ([0.01, 0.1], [0.001, 0.02, 0.05])
    assert reader.at(table, 0.1, 0.05, 'cell_rise') == 0.023
    with pytest.raises(LibertyError, match='0.05 is not a point of index_1'):
        reader.at(table, 0.05, 0.02, 'cell_rise')


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

@pytest.mark.parametrize('old, new, message', [
    ('  cell (demo_inv) {', '  ? cell (demo_inv) {', r"line 60: unparsed text '\?'"),
    ('  time_unit : "1ns";', '  time_unit : "1ns;', 'line 4: string without a closing quote'),
    ('/* small.lib', '/ * small.lib', r"line 1: unparsed text '/'"),
    ('  nom_voltage : 1.2;', '  nom_voltage : 1.2;\n  /* open comment', 'line 18: comment without an end'),
    ('  nom_voltage : 1.2;', '  nom_voltage 1.2;', r"line 17: '1.2' where : or \( should follow nom_voltage"),
    ('  nom_voltage : 1.2;', '  nom_voltage : ;', 'line 17: nom_voltage has no value'),
    ('  nom_voltage : 1.2;', '  nom_voltage : 1.2;\n  nom_voltage : 1.08;',
     'line 18: nom_voltage is given again in library small, first at line 17'),
    ('  capacitive_load_unit (1,pf);', '  capacitive_load_unit (1,pf;',
     "line 5: ';' inside the arguments of capacitive_load_unit"),
    ('when : "A&!Y";\n    }\n  }\n}', 'when : "A&!Y";\n    }\n  }\n}\n}', 'line 67: closing brace without a group'),
])
def test_garbled_text_fails(tmp_path, old, new, message):
    with pytest.raises(LibertyError, match=message) as error:
        reader.read_liberty(edited(tmp_path, old, new))
    assert 'small.lib' in str(error.value)


def test_unclosed_group_fails(tmp_path):
    path = edited(tmp_path, 'when : "A&!Y";\n    }\n  }\n}', 'when : "A&!Y";\n    }\n  }')
    with pytest.raises(LibertyError, match='group library of line 3 is not closed'):
        reader.read_liberty(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match=f'Liberty file {tmp_path / "absent.lib"} is missing'):
        reader.read_liberty(tmp_path / 'absent.lib')


def test_binary_file_fails(tmp_path):
    path = tmp_path / 'binary.lib'
    path.write_bytes(b'library (x) {\n\xff\xfe\n}\n')
    with pytest.raises(LibertyError, match='not a text file'):
        reader.read_liberty(path)


@pytest.mark.parametrize('count', [0, 2])
def test_library_count_other_than_one_fails(tmp_path, count):
    path = tmp_path / 'libraries.lib'
    path.write_text('library (one) {\n}\n' * count)
    with pytest.raises(LibertyError, match=f'holds {count} library groups, not one'):
        reader.read_liberty(path)


@pytest.mark.parametrize('word', ['twenty', '2.5.1', 'inf', 'nan', '""'])
def test_number_that_is_not_a_number_fails(tmp_path, word):
    path = edited(tmp_path, 'cell_leakage_power : 25;', f'cell_leakage_power : {word};')
    cell = reader.only(reader.read_liberty(path), 'cell', 'demo_nand2')
    with pytest.raises(LibertyError, match=r"line 19: '.*' is not a number \(cell demo_nand2\)"):
        reader.number(cell, 'cell_leakage_power')


@pytest.mark.parametrize('old, new, message', [
    ('"0.011, 0.012, 0.013"', '"0.011, , 0.013"', "line 44: '' is not a number"),
    ('"0.011, 0.012, 0.013"', '"0.011, 0.012"', 'row 0 holds 2 values against 3 of index_2'),
    ('"0.021, 0.022, 0.023" \\', '"0.021, 0.022, 0.023", "0.031, 0.032, 0.033" \\',
     '3 rows against 2 values of index_1'),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    nand = reader.only(reader.read_liberty(edited(tmp_path, old, new)), 'cell', 'demo_nand2')
    with pytest.raises(LibertyError, match=message):
        reader.table(reader.descendants(nand, 'timing')[0], 'cell_rise')


def test_missing_attribute_and_group_are_named():
    nand = reader.only(reader.read_liberty(SMALL), 'cell', 'demo_nand2')
    with pytest.raises(LibertyError, match=r'line 18: cell demo_nand2: has no area'):
        reader.text(nand, 'area')
    with pytest.raises(LibertyError, match=r'cell demo_nand2: has no pin A'):
        reader.only(nand, 'pin', 'A')
    with pytest.raises(LibertyError, match=r'cell demo_nand2: has 4 groups leakage_power'):
        reader.only(nand, 'leakage_power')


# ----------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------

@pytest.mark.parametrize('expression, values, result', [
    ('A&B|C', {'A': 0, 'B': 1, 'C': 1}, True),
    ('A&(B|C)', {'A': 0, 'B': 1, 'C': 1}, False),
    ("A'^B", {'A': 1, 'B': 1}, True),
    ('!(A*B)+C', {'A': 1, 'B': 1, 'C': 0}, False),
])
def test_expression_precedence(expression, values, result):
    assert reader.evaluate(expression, values, 'case') is result


@pytest.mark.parametrize('expression, message', [
    ('A&D', 'names D, which is not among A, B'),
    ('(A&B', 'unbalanced parentheses'),
    ('A&', 'cannot read'),
    ('A B', 'cannot read'),
])
def test_garbled_expression_fails(expression, message):
    with pytest.raises(LibertyError, match=message):
        reader.evaluate(expression, {'A': 1, 'B': 0}, 'case')
