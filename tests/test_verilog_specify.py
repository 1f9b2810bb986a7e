# ==========================================================================
# test_verilog_specify.py
# Tests of the Verilog models and their specify paths
# ==========================================================================

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
import liberty as reader  # noqa: E402

SCRIPT = ROOT / "models" / "make_verilog.tcl"
CASES = ROOT / "tests" / "cases" / "verilog"
CASE = CASES / "two_cells.lib"
BUILT_LIBERTY = ROOT / "build" / "lib" / "bo_stdcell_typ_1p20V_25C.lib"
BUILT_VERILOG = ROOT / "build" / "verilog"

# %.4f in ns rounds by at most 0.05 ps
TOLERANCE = 0.00005 + 1e-9


def run(liberty, folder, *cells):
    return subprocess.run(["tclsh", str(SCRIPT), str(liberty), str(folder), *cells],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


# --------------------------------------------------------------------------
# Liberty timing groups
# --------------------------------------------------------------------------
SENSE = {"positive_unate": "+", "negative_unate": "-"}


def middle(timing, kind):
    table = reader.table(timing, kind)
    return table.values[len(table.index_1) // 2][len(table.index_2) // 2]


def read_liberty(path):
    """Timing groups of every cell: cell -> list of group dicts."""
    cells = {}
    for cell in reader.children(reader.read_liberty(path), "cell"):
        groups = cells.setdefault(cell.name, [])
        for pin in reader.children(cell, "pin"):
            for timing in reader.children(pin, "timing"):
                sdf_cond = timing.attributes.get("sdf_cond")
                groups.append({
                    "pin": reader.text(timing, "related_pin"),
                    "output": pin.name,
                    "polarity": SENSE[reader.text(timing, "timing_sense")],
                    "condition": sdf_cond[0] if sdf_cond else None,
                    "rise": middle(timing, "cell_rise"),
                    "fall": middle(timing, "cell_fall"),
                })
    return cells


# --------------------------------------------------------------------------
# Verilog reader
# --------------------------------------------------------------------------
PATH = re.compile(r"^(?:if \((?P<condition>.*)\)\s+)?\((?P<pin>\w+) (?P<polarity>[+-])=> "
                  r"(?P<output>\w+)\)\s*= \((?P<rise>\S+), (?P<fall>\S+)\);$")


def read_verilog(path):
    lines = Path(path).read_text().splitlines()
    module = re.fullmatch(r"module (\w+) \((.*)\);", next(line for line in lines if line.startswith("module")))
    assigns = dict(re.fullmatch(r"\s*assign (\w+)\s*= (.*);", line).groups()
                   for line in lines if line.strip().startswith("assign"))
    body = lines[lines.index("    specify") + 1:lines.index("    endspecify")]
    paths = []
    for line in body:
        match = PATH.match(line.strip())
        assert match, f"{path}: unparsed specify line '{line}'"
        path_fields = match.groupdict()
        path_fields["rise"] = float(path_fields["rise"])
        path_fields["fall"] = float(path_fields["fall"])
        paths.append(path_fields)
    return {"name": module.group(1), "ports": module.group(2).split(", "), "assigns": assigns,
            "banner": lines[2], "paths": paths}


def read_functions():
    """Ports and truth tables of every cell that models/functions.tcl serves."""
    script = ("source models/functions.tcl\n"
              "foreach name [functions::names] {\n"
              "    set cell [functions::cell $name]\n"
              "    set inputs [dict get $cell inputs]\n"
              "    puts \"$name\\tports\\t[dict get $cell ports]\"\n"
              "    puts \"$name\\tinputs\\t$inputs\"\n"
              "    for {set row 0} {$row < (1 << [llength $inputs])} {incr row} {\n"
              "        set values {}\n"
              "        set bits {}\n"
              "        foreach pin $inputs {\n"
              "            set bit [expr {($row >> ([llength $inputs] - 1 - [llength $bits])) & 1}]\n"
              "            lappend bits $bit\n"
              "            dict set values $pin $bit\n"
              "        }\n"
              "        dict for {output expression} [dict get $cell outputs] {\n"
              "            puts \"$name\\trow\\t[join $bits {}] $output [functions::evaluate $expression $values]\"\n"
              "        }\n"
              "    }\n"
              "}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode == 0, result.stderr
    cells = {}
    for line in result.stdout.splitlines():
        name, key, text = line.split("\t")
        cell = cells.setdefault(name, {"table": {}})
        if key == "row":
            bits, output, value = text.split()
            cell["table"][(bits, output)] = value
        else:
            cell[key] = text.split()
    return cells


def simulate(model, name, ports, inputs, outputs, folder):
    """Outputs of a model in every input row, from an iverilog run."""
    bench = folder / f"tb_{name}.v"
    connections = ", ".join(f".{port}({port})" for port in ports)
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"    reg {pin};" for pin in inputs]
    lines += [f"    wire {pin};" for pin in outputs]
    lines += [f"    {name} dut ({connections});", "    integer row;", "    initial begin",
              f"        for (row = 0; row < {1 << len(inputs)}; row = row + 1) begin"]
    lines += [f"            {pin} = row[{len(inputs) - 1 - index}];" for index, pin in enumerate(inputs)]
    lines += ["            #10;"]
    lines += [f'            $display("%b {pin} %b", row[{len(inputs) - 1}:0], {pin});' for pin in outputs]
    lines += ["        end", "    end", "endmodule"]
    bench.write_text("\n".join(lines) + "\n")
    binary = folder / f"tb_{name}.vvp"
    result = subprocess.run(["iverilog", "-o", str(binary), str(bench), str(model)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    table = {}
    for line in result.stdout.splitlines():
        bits, output, value = line.split()
        table[(bits, output)] = value
    assert len(table) == len(outputs) << len(inputs), f"{name}: simulation printed {len(table)} values"
    return table


# --------------------------------------------------------------------------
# Check of a Liberty file against its models
# --------------------------------------------------------------------------
def check_pair(liberty, verilog_dir):
    with tempfile.TemporaryDirectory(prefix="truth_") as work:
        check_models(Path(liberty), Path(verilog_dir), Path(work))


def check_models(liberty, verilog_dir, work):
    assert liberty.is_file(), f"Liberty file {liberty} is missing"
    models = sorted(Path(verilog_dir).glob("*.v"))
    assert models, f"no Verilog models in {verilog_dir}"
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    cells = read_liberty(liberty)
    functions = read_functions()
    assert sorted(cells) == sorted(model.stem for model in models), "cells of Liberty and models differ"

    for model in models:
        verilog = read_verilog(model)
        expected = functions[model.stem]
        assert verilog["name"] == model.stem
        assert verilog["banner"] == f"// Generated by models/make_verilog.tcl from {liberty.name}"
        assert verilog["ports"] == expected["ports"]
        outputs = sorted({output for _, output in expected["table"]})
        assert sorted(verilog["assigns"]) == outputs
        assert simulate(model, model.stem, expected["ports"], expected["inputs"], outputs, work) \
            == expected["table"], f"{model.name}: function differs from models/functions.tcl"

        groups = cells[model.stem]
        assert groups, f"{model.stem} has no timing groups"
        used = [0] * len(groups)
        for path in verilog["paths"]:
            matches = [index for index, group in enumerate(groups)
                       if (group["pin"], group["output"], group["polarity"], group["condition"])
                       == (path["pin"], path["output"], path["polarity"], path["condition"])]
            assert len(matches) == 1, f"{model.name}: path {path} matches {len(matches)} groups"
            group = groups[matches[0]]
            assert abs(path["rise"] - group["rise"]) <= TOLERANCE, f"{model.name}: rise of {path}"
            assert abs(path["fall"] - group["fall"]) <= TOLERANCE, f"{model.name}: fall of {path}"
            used[matches[0]] += 1
        assert used == [1] * len(groups), f"{model.name}: groups without exactly one path"

        result = subprocess.run(["iverilog", "-o", "/dev/null", str(model)],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr


# --------------------------------------------------------------------------
# Case library
# --------------------------------------------------------------------------
def test_case_models(tmp_path):
    result = run(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    check_pair(CASE, tmp_path)


def test_case_values_are_distinct():
    rows = re.findall(r'^ +"([^"]*)",? \\$', CASE.read_text(), flags=re.M)
    values = [value for row in rows for value in row.split(", ")]
    assert len(values) == 36 * 25 + 16 * 15
    assert len(set(values)) == len(values)
    assert any(group["condition"] is None for group in read_liberty(CASE)["bo_maj3_1"])


def test_rebuild_gives_same_bytes(tmp_path):
    for folder in ("first", "second"):
        assert run(CASE, tmp_path / folder).returncode == 0
    models = sorted((tmp_path / "first").glob("*.v"))
    assert [model.name for model in models] == ["bo_fa_1.v", "bo_maj3_1.v"]
    for model in models:
        assert model.read_bytes() == (tmp_path / "second" / model.name).read_bytes()
        assert str(ROOT) not in model.read_text()


def test_single_cell(tmp_path):
    assert run(CASE, tmp_path, "bo_maj3_1").returncode == 0
    assert [model.name for model in tmp_path.iterdir()] == ["bo_maj3_1.v"]


# --------------------------------------------------------------------------
# Check against wrong models
# --------------------------------------------------------------------------
def replaced(old, new):
    def edit(text):
        assert text.count(old) == 1
        return text.replace(old, new)
    return edit


WRONG_MODELS = {
    "swapped rise and fall": replaced("(0.1221, 0.3221)", "(0.3221, 0.1221)"),
    "neighbour point":       replaced("(0.1221, 0.3221)", "(0.1321, 0.3221)"),
    "swapped sense":         replaced("(A +=> S)", "(A -=> S)"),
    "changed function":      replaced("A ^ B ^ CI;", "A ^ B | CI;"),
    "dropped path":          lambda text: "".join(line for line in text.splitlines(keepends=True)
                                                  if "(A +=> S)" not in line),
}


@pytest.mark.parametrize("edit", WRONG_MODELS.values(), ids=WRONG_MODELS.keys())
def test_check_finds_wrong_model(tmp_path, edit):
    assert run(CASE, tmp_path).returncode == 0
    model = tmp_path / "bo_fa_1.v"
    text = model.read_text()
    model.write_text(edit(text))
    assert model.read_text() != text
    with pytest.raises(AssertionError):
        check_pair(CASE, tmp_path)


# --------------------------------------------------------------------------
# Failing inputs
# --------------------------------------------------------------------------
def table_block(text, cell, name):
    start = text.index(f"cell ({cell})")
    match = re.compile(rf"^( *){name} \(\w+\) \{{\n.*?\n\1\}}\n", re.M | re.S).search(text, start)
    return match.group(0)


def even_axis(text, axis):
    block = table_block(text, "bo_maj3_1", "cell_rise")
    lines = block.splitlines(keepends=True)
    if axis == "index_1":
        lines[1] = lines[1].replace('");', ', 2.5074");')
        lines.insert(5, lines[4])
    else:
        lines[2] = lines[2].replace(', 0.18");', '");')
        lines[4:7] = [re.sub(r', [\d.]+"', '"', line) for line in lines[4:7]]
    return text.replace(block, "".join(lines), 1)


def first_group_line(text, line, new):
    assert line in text
    return text.replace(line, new, 1)


BROKEN = {
    "truncated":         (lambda text: text[:text.index("\n", len(text) // 2) + 1], "ends inside a group"),
    "open string":       (lambda text: text.replace('"0.12007,', '0.12007,', 1), "without a closing quote"),
    "stray text":        (lambda text: text.replace("  cell (bo_maj3_1)", "  ? cell (bo_maj3_1)", 1),
                          "expected ':' or '(' after ?, found 'cell'"),
    "unknown cell":      (lambda text: text.replace("cell (bo_maj3_1)", "cell (bo_maj3_2)"),
                          "no cell bo_maj3_2"),
    "no related_pin":    (lambda text: first_group_line(text, '        related_pin : "A";\n', ""),
                          "has no related_pin"),
    "no timing_sense":   (lambda text: first_group_line(text, "timing_sense : positive_unate;\n", "\n"),
                          "has no timing_sense"),
    "no cell_rise":      (lambda text: text.replace(table_block(text, "bo_fa_1", "cell_rise"), "", 1),
                          "has no cell_rise"),
    "no cell_fall":      (lambda text: text.replace(table_block(text, "bo_fa_1", "cell_fall"), "", 1),
                          "has no cell_fall"),
    "short row":         (lambda text: text.replace("0.12007, 0.12107, ", "0.12107, ", 1),
                          "row 2 holds 4 values, index_2 has 5"),
    "long row":          (lambda text: text.replace("0.12007, ", "0.12007, 0.12057, ", 1),
                          "row 2 holds 6 values, index_2 has 5"),
    "missing row":       (lambda text: text.replace('"0.12007, 0.12107, 0.12207, 0.12307, 0.12407", \\\n', "", 1),
                          "4 rows of values, index_1 has 5 points"),
    "non-numeric value": (lambda text: text.replace("0.12207", "0.12x07", 1), "value '0.12x07' is not a number"),
    "empty value":       (lambda text: text.replace("0.12207, ", ", ", 1), "value '' is not a number"),
    "unknown pin":       (lambda text: first_group_line(text, 'related_pin : "A";', 'related_pin : "Q";'),
                          "related_pin Q is not an input of bo_fa_1"),
    "unknown output":    (lambda text: text.replace("pin (S)", "pin (Z)", 1),
                          "pin Z holds a timing group but is not an output"),
    "non_unate":         (lambda text: first_group_line(text, "timing_sense : positive_unate;",
                                                        "timing_sense : non_unate;"),
                          "timing_sense non_unate has no single"),
    "even index_1":      (lambda text: even_axis(text, "index_1"), "index_1 has 4 points, so the table has no middle"),
    "even index_2":      (lambda text: even_axis(text, "index_2"), "index_2 has 4 points, so the table has no middle"),
}


@pytest.mark.parametrize("edit, message", BROKEN.values(), ids=BROKEN.keys())
def test_broken_liberty_fails(tmp_path, edit, message):
    text = CASE.read_text()
    broken = edit(text)
    assert broken != text
    liberty = tmp_path / "broken.lib"
    liberty.write_text(broken)
    result = run(liberty, tmp_path / "out")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_liberty_fails(tmp_path):
    result = run(tmp_path / "none.lib", tmp_path / "out")
    assert result.returncode != 0
    assert "none.lib is missing" in result.stderr


def test_unknown_cell_argument_fails(tmp_path):
    result = run(CASE, tmp_path / "out", "bo_nokit_1")
    assert result.returncode != 0
    assert "no cell bo_nokit_1" in result.stderr


def test_cell_missing_from_liberty_fails(tmp_path):
    result = run(CASE, tmp_path / "out", "bo_ha_1")
    assert result.returncode != 0
    assert "cell bo_ha_1 is not in" in result.stderr


def test_same_function_in_other_words_passes(tmp_path):
    assert run(CASE, tmp_path).returncode == 0
    model = tmp_path / "bo_fa_1.v"
    model.write_text(replaced("A ^ B ^ CI;", "(A ^ B) ^ CI;")(model.read_text()))
    check_pair(CASE, tmp_path)


def test_check_fails_without_models(tmp_path):
    with pytest.raises(AssertionError, match="no Verilog models"):
        check_pair(CASE, tmp_path)


# --------------------------------------------------------------------------
# Built library
# --------------------------------------------------------------------------
@pytest.mark.built
def test_built_models():
    check_pair(BUILT_LIBERTY, BUILT_VERILOG)
