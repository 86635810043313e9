import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from checkercell import kits, sequence
from checkercell.config import TRIMDAC8
from checkercell.model import check, placement

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
WEIGHTS = (1, 2, 4)
FAULT = ROOT / "tests" / "faults" / "raster_gradient.patch"


def table_of(tmp_path, name: str) -> Path:
    return placement.write(sequence.place(31, WEIGHTS, name), 8, tmp_path / f"{name}.csv")


# REFERENCE
def reference(path: Path) -> dict[str, float]:
    """Worst INL of each direction, read from the table with csv and summed in plain loops."""
    rows = [row for row in csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#"))]
    grid_rows = 1 + max(int(row["row"]) for row in rows)
    grid_columns = 1 + max(int(row["column"]) for row in rows)
    active_rows, active_columns = grid_rows - 2, grid_columns - 2
    cells = sorted((int(row["thermometer_index"]), int(row["row"]) - 1, int(row["column"]) - 1)
                   for row in rows if row["cell"] == "current_cell")
    along = {
        "rows": lambda r, c: c / (active_columns - 1),
        "columns": lambda r, c: r / (active_rows - 1),
        "diagonal": lambda r, c: (r + c) / (active_rows - 1 + active_columns - 1),
    }
    found = {}
    for direction, position in along.items():
        currents = [1 + 0.05 * (position(r, c) - 0.5) for _, r, c in cells]
        lsb = sum(currents) / (8 * len(currents))
        total, worst = 0.0, 0.0
        for step, current in enumerate(currents, start=1):
            total += current
            value = total / lsb - 8 * step
            if abs(value) > abs(worst):
                worst = value
        found[direction] = worst
    return found


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "checkercell.model.check", *arguments], cwd=ROOT,
                          capture_output=True, text=True, check=False)


# FIGURES
def test_built_sequence_against_its_table(tmp_path):
    path = table_of(tmp_path, TRIMDAC8["sequence"])
    table = placement.read(path)
    assert (table.rows, table.columns, len(table.unary)) == (6, 8, 31)
    expected = reference(path)
    # along the rows the INL reaches the same magnitude with both signs, so magnitudes are compared
    for direction, (value, _) in check.figures(table).items():
        assert abs(value) == pytest.approx(abs(expected[direction]), abs=1e-9), direction


def test_raster_on_the_built_grid_against_its_table(tmp_path):
    path = table_of(tmp_path, "raster")
    expected = reference(path)
    found = check.figures(placement.read(path))
    assert {direction: value for direction, (value, _) in found.items()} == pytest.approx(expected, abs=1e-9)
    assert abs(found["columns"][0]) > 2 and abs(found["rows"][0]) < 0.5


def test_four_by_eight_by_hand():
    # rows of 8 cells at -2.5, -0.83, +0.83 and +2.5 %, the last row 7 cells, so the cells sum to 30.975 units
    found = check.figures(placement.read(CASES / "raster_4x8.csv"))
    total = 31 - 8 * 0.025 + 7 * 0.025
    assert found["columns"] == (pytest.approx((16 - 8 * 0.025 - 8 * 0.025 / 3) * 248 / total - 128, abs=1e-9), 16)
    # along the rows the fourth cell of the first row is the lowest
    assert found["rows"] == (pytest.approx((4 - 4 * 0.025 + 6 * 0.05 / 7) * 248 / total - 32, abs=1e-9), 4)
    assert found["rows"][0] == pytest.approx(-0.432, abs=1e-3)
    assert found["columns"][0] == pytest.approx(-2.032, abs=1e-3)


@pytest.mark.parametrize("kit", kits.KITS)
def test_raster_fails_along_the_columns(tmp_path, kit):
    result = run(kit, "--table", str(table_of(tmp_path, "raster")))
    assert result.returncode == 1
    assert "along the columns" in result.stderr and "sequence: failed" in result.stderr
    for direction in ("rows", "columns", "diagonal"):
        assert f"inl_{direction}_lsb = " in result.stdout


# LIMIT
def limit_span(path: Path) -> float:
    table = placement.read(path)
    found = check.figures(table)
    return check.SPAN * check.LIMIT / abs(found[check.worst(found)][0])


@pytest.mark.parametrize("name", ["raster", "symmetric"])
def test_gradient_just_under_and_just_over_the_limit(tmp_path, name):
    path = table_of(tmp_path, name)
    span = limit_span(path)
    under = run("sky130", "--table", str(path), "--span", f"{span * 0.99:.6f}")
    over = run("sky130", "--table", str(path), "--span", f"{span * 1.01:.6f}")
    assert under.returncode == 0 and "sequence: passed" in under.stdout, under.stderr
    assert over.returncode == 1 and "sequence: failed" in over.stderr


@pytest.mark.parametrize("found", [
    {"rows": (0.3, 4), "columns": (-0.6, 9), "diagonal": (0.1, 2)},
    {"diagonal": (0.1, 2), "columns": (-0.6, 9), "rows": (0.3, 4)},
])
def test_worst_direction_in_either_order(found):
    assert check.worst(found) == "columns"


@pytest.mark.parametrize("found", [{"rows": (0.2, 1), "columns": (-0.7, 3)}, {"rows": (-0.7, 3), "columns": (0.2, 1)}])
def test_worst_takes_the_magnitude(found):
    assert abs(found[check.worst(found)][0]) == 0.7


# MISSING AND GARBLED INPUT
def test_missing_table_fails(tmp_path):
    result = run("sky130", "--table", str(tmp_path / "placement.csv"))
    assert result.returncode == 1 and "not checked, failed" in result.stderr


def test_unknown_kit_fails(tmp_path):
    result = run("nokit", "--table", str(table_of(tmp_path, "raster")))
    assert result.returncode == 1 and "not checked, failed" in result.stderr


def garble(text: str, how: str) -> str:
    lines = text.splitlines()
    first = next(number for number, line in enumerate(lines) if ",current_cell," in line)
    if how == "header":
        lines[2] = lines[2].replace("thermometer_index", "index")
    elif how == "description":
        lines = lines[:1] + lines[2:]
    elif how == "index":
        fields = lines[first].split(",")
        lines[first] = ",".join(fields[:4] + ["zero"] + fields[5:])
    elif how == "duplicate index":
        second = next(number for number, line in enumerate(lines) if ",current_cell,1," in line)
        lines[second] = lines[second].replace(",current_cell,1,", ",current_cell,0,")
    elif how == "short row":
        lines[first] = lines[first].rsplit(",", 1)[0]
    elif how == "missing slot":
        del lines[first]
    elif how == "unknown cell":
        lines[first] = lines[first].replace("current_cell", "current_sell")
    elif how == "on the ring":
        lines[3] = "r0c0,0,0,current_cell,31,,"
    elif how == "no table":
        lines = lines[:2]
    elif how == "empty":
        lines = []
    return "\n".join(lines) + "\n"


GARBLES = ["header", "description", "index", "duplicate index", "short row", "missing slot", "unknown cell",
           "on the ring", "no table", "empty"]


@pytest.mark.parametrize("how", GARBLES)
def test_garbled_table_fails(tmp_path, how):
    path = tmp_path / "placement.csv"
    path.write_text(garble(placement.text(sequence.place(31, WEIGHTS, "symmetric"), 8), how))
    with pytest.raises(placement.TableError):
        placement.read(path)
    result = run("sky130", "--table", str(path))
    assert result.returncode == 1 and "not checked, failed" in result.stderr


def test_garbled_case_file_fails():
    result = run("sky130", "--table", str(CASES / "garbled_row.csv"))
    assert result.returncode == 1 and "line 5" in result.stderr


def test_table_reads_back_the_placer(tmp_path):
    placed = sequence.place(31, WEIGHTS, "segmented_antisymmetric")
    table = placement.read(placement.write(placed, 8, tmp_path / "placement.csv"))
    assert table.sequence == "segmented_antisymmetric" and table.unary_weight == 8
    assert table.unary == tuple((slot.row - 1, slot.column - 1) for slot in placed.unary())


# BUILD AND FAULT
def installed(kit: str) -> bool:
    return kit in kits.installed()


@pytest.mark.parametrize("kit", kits.KITS)
def test_build_writes_the_placers_table(tmp_path, kit):
    if not installed(kit):
        pytest.fail(f"kit {kit} is not installed")
    built = subprocess.run([sys.executable, "-m", "checkercell.build", kit, str(tmp_path), "--netlist-only"],
                           cwd=ROOT, capture_output=True, text=True, check=False)
    assert built.returncode == 0, built.stderr
    expected = placement.text(sequence.place(31, WEIGHTS, TRIMDAC8["sequence"]), 8)
    assert (tmp_path / "placement.csv").read_text() == expected


@pytest.mark.parametrize("kit", kits.KITS)
def test_raster_fault_fails_the_check(tmp_path, kit):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "checkercell", copy / "checkercell", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True, check=False)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    environment = dict(os.environ, PYTHONPATH=str(copy))
    built = subprocess.run([sys.executable, "-m", "checkercell.build", kit, str(tmp_path / "build"), "--netlist-only"],
                           cwd=copy, env=environment, capture_output=True, text=True, check=False)
    assert built.returncode == 0, built.stderr
    assert placement.read(tmp_path / "build" / "placement.csv").sequence == "raster"
    result = run(kit, "--table", str(tmp_path / "build" / "placement.csv"))
    assert result.returncode == 1 and "along the columns" in result.stderr
