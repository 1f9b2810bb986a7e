# ==========================================================================
# test_template.py
# Tests of the kit template measurement
# ==========================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tech" / "measure_template.py"
TEMPLATE = ROOT / "tech" / "template.tcl"
CASES = ROOT / "tests" / "cases" / "template"

NAMES = [
    "cell_height", "site_width", "rail_width",
    "nwell_bottom", "nwell_top", "nwell_overhang",
    "psd_tap_bottom", "psd_tap_top", "psd_pmos_bottom", "psd_pmos_top",
    "tap_vss_bottom", "tap_vss_top", "tap_vdd_bottom", "tap_vdd_top",
    "tap_cut_size", "tap_cut_offset", "tap_cut_pitch",
]

NWELL = (31, 0)
CONT = (6, 0)


def kit_gds():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def edited_kit(tmp_path, edit):
    layout = db.Layout()
    layout.read(str(kit_gds()))
    edit(layout)
    path = tmp_path / "kit.gds"
    layout.write(str(path))
    return path


def shifted_template(tmp_path, name, offset):
    text = TEMPLATE.read_text()
    pattern = re.compile(rf"^(set template\({name}\)\s+)(\S+)$", re.MULTILINE)
    match = pattern.search(text)
    assert match, f"{name} is not in the template"
    value = float(match.group(2)) + offset
    path = tmp_path / "template.tcl"
    path.write_text(pattern.sub(lambda found: f"{found.group(1)}{value:.3f}", text))
    return path


def assert_error(result, *words):
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0]


# --------------------------------------------------------------------------
# Kit against template
# --------------------------------------------------------------------------

def test_kit_agrees_with_template():
    result = run("--compare", TEMPLATE)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert [line.split()[0] for line in lines[:-1]] == NAMES
    assert lines[-1] == f"template: {len(NAMES)} quantities agree"


def test_template_is_plain_set_lines():
    for line in TEMPLATE.read_text().splitlines():
        assert not line or line.startswith("#") or line.startswith("set template(")


@pytest.mark.parametrize("name", ["cell_height", "psd_tap_bottom"])
@pytest.mark.parametrize("offset", [0.003, -0.003])
def test_value_past_tolerance_fails(tmp_path, name, offset):
    result = run("--compare", shifted_template(tmp_path, name, offset))
    assert result.returncode == 1
    assert f"template: {name}:" in result.stderr
    assert "quantities agree" not in result.stdout


@pytest.mark.parametrize("name", ["cell_height", "psd_tap_bottom"])
@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_value_inside_tolerance_passes(tmp_path, name, offset):
    result = run("--compare", shifted_template(tmp_path, name, offset))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines()[-1] == f"template: {len(NAMES)} quantities agree"


# --------------------------------------------------------------------------
# Template files
# --------------------------------------------------------------------------

def test_name_missing_from_template_fails():
    result = run("--compare", CASES / "missing_name.tcl")
    assert result.returncode == 1
    assert "tap_cut_pitch: missing from the template" in result.stderr


def test_name_not_measured_fails():
    result = run("--compare", CASES / "extra_name.tcl")
    assert result.returncode == 1
    assert "row_pitch: in the template but not measured" in result.stderr


@pytest.mark.parametrize("case", ["garbled_name.tcl", "garbled_value.tcl"])
def test_garbled_template_line_fails(case):
    assert_error(run("--compare", CASES / case), f"{case}:8:", "cannot parse")


def test_missing_template_file_fails(tmp_path):
    assert_error(run("--compare", tmp_path / "none.tcl"), "cannot read template")


# --------------------------------------------------------------------------
# Kit GDS
# --------------------------------------------------------------------------

def test_missing_cell_fails(tmp_path):
    def drop_nand2(layout):
        layout.delete_cell(layout.cell("sg13g2_nand2_1").cell_index())

    assert_error(run("--gds", edited_kit(tmp_path, drop_nand2)), "sg13g2_nand2_1")


def test_truncated_gds_fails(tmp_path):
    path = tmp_path / "truncated.gds"
    data = kit_gds().read_bytes()
    path.write_bytes(data[:len(data) // 2])
    assert_error(run("--gds", path), "cannot read GDS")


def test_missing_gds_fails(tmp_path):
    assert_error(run("--gds", tmp_path / "none.gds"), "cannot read GDS")


def test_missing_layer_fails(tmp_path):
    def clear_fill_cuts(layout):
        layout.cell("sg13g2_fill_1").shapes(layout.layer(*CONT)).clear()

    assert_error(run("--gds", edited_kit(tmp_path, clear_fill_cuts)), "sg13g2_fill_1", "Cont")


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_1"])
def test_cells_that_disagree_fail(tmp_path, cell):
    def raise_nwell(layout):
        shapes = layout.cell(cell).shapes(layout.layer(*NWELL))
        boxes = [shape.bbox() for shape in shapes.each()]
        shapes.clear()
        for box in boxes:
            shapes.insert(db.Box(box.left, box.bottom, box.right, box.top + 5))

    assert_error(run("--gds", edited_kit(tmp_path, raise_nwell)), "nwell_top disagrees", cell)


def test_uneven_cut_pitch_fails(tmp_path):
    def move_one_cut(layout):
        shapes = layout.cell("sg13g2_nand2_1").shapes(layout.layer(*CONT))
        for shape in list(shapes.each()):
            if shape.bbox().left == 1120 and shape.bbox().bottom == -80:
                shape.transform(db.Trans(10, 0))

    assert_error(run("--gds", edited_kit(tmp_path, move_one_cut)), "sg13g2_nand2_1", "uneven pitch")
