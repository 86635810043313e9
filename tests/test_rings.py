import importlib
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from checkercell.checks import rings
from checkercell.kits import KITS

ROOT = Path(__file__).resolve().parents[1]
DBU = 0.001
ROWS, COLUMNS = 4, 5
PITCH_X, PITCH_Y = 3000, 2500       # slot pitch in database units
SLOT = 2000                         # slot footprint
MARGIN, BAND = 1000, 1000           # from the slots to the ring, ring width
CUTS = {"licon": ("licon.size", "licon.space"), "mcon": ("mcon.size", "mcon.space"), "cont": ("Cnt.a", "Cnt.b")}


def kit_of(name: str):
    return importlib.import_module(f"checkercell.kits.{name}")


CONTACTS = [(name, contact) for name in KITS for contact in kit_of(name).RING_CHECK["contacts"]]
CONDUCTORS = [(name, layer) for name in KITS for layer in kit_of(name).RING_CHECK["conductors"]]


def units(value: float) -> int:
    return round(value / DBU)


# SYNTHETIC MATRIX
def default_kinds() -> dict[tuple[int, int], str]:
    kinds = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            outer = row in (0, ROWS - 1) or column in (0, COLUMNS - 1)
            kinds[row, column] = "dummy_source" if outer else "current_cell"
    kinds[1, 2] = "source_piece_1_0"
    return kinds


def side(start: int, end: int, pitch: int, size: int, gap: int | None) -> list[int]:
    """Cut centres along one side, corner to corner, with one opening of the given space in the middle."""
    if gap is not None:
        middle = (start + end) // 2
        return side(start, middle, pitch, size, None) + side(middle + size + gap, end, pitch, size, None)
    return list(range(start, end, pitch)) + [end]


def draw_ring(layout: db.Layout, cell: db.Cell, kit, gap: float | None, gap_layer: str | None) -> None:
    outer_x = 2 * BAND + 2 * MARGIN + (COLUMNS - 1) * PITCH_X + SLOT
    outer_y = 2 * BAND + 2 * MARGIN + (ROWS - 1) * PITCH_Y + SLOT
    for name in kit.RING_CHECK["conductors"]:
        shapes = cell.shapes(layout.layer(*kit.LAYERS[name]))
        shapes.insert(db.Box(0, 0, outer_x, BAND))
        shapes.insert(db.Box(0, outer_y - BAND, outer_x, outer_y))
        shapes.insert(db.Box(0, 0, BAND, outer_y))
        shapes.insert(db.Box(outer_x - BAND, 0, outer_x, outer_y))

    left, bottom, right, top = BAND // 2, BAND // 2, outer_x - BAND // 2, outer_y - BAND // 2
    for name in kit.RING_CHECK["contacts"]:
        size, space = (units(kit.RULES[rule]) for rule in CUTS[name])
        opening = units(gap) if name == gap_layer else None
        centres = [(x, bottom) for x in side(left, right, size + space, size, opening)]
        centres += [(x, top) for x in side(left, right, size + space, size, None)]
        centres += [(left, y) for y in side(bottom, top, size + space, size, None)]
        centres += [(right, y) for y in side(bottom, top, size + space, size, None)]
        shapes = cell.shapes(layout.layer(*kit.LAYERS[name]))
        for x, y in centres:
            shapes.insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def build(name: str, kinds: dict | None = None, gap: float | None = None, gap_layer: str | None = None):
    kit = kit_of(name)
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("unary_matrix")
    footprint = layout.layer(*kit.LAYERS["boundary"])
    cells = {}
    for (row, column), cell_name in (kinds or default_kinds()).items():
        if cell_name not in cells:
            cells[cell_name] = layout.create_cell(cell_name)
            cells[cell_name].shapes(footprint).insert(db.Box(0, 0, SLOT, SLOT))
        top.insert(db.CellInstArray(cells[cell_name].cell_index(), db.Trans(column * PITCH_X, row * PITCH_Y)))

    ring = layout.create_cell("guard_ring")
    draw_ring(layout, ring, kit, gap, gap_layer)
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans(-BAND - MARGIN, -BAND - MARGIN)))

    # ignored by the check
    steering = layout.create_cell("lsb_cell")
    steering.shapes(footprint).insert(db.Box(0, 0, SLOT, SLOT))
    top.insert(db.CellInstArray(steering.cell_index(), db.Trans(COLUMNS * PITCH_X + 7000, 1234)))
    metal = kit.RING_CHECK["conductors"][-1]
    top.shapes(layout.layer(*kit.LAYERS[metal])).insert(db.Box(-5000, 100, 20000, 300))
    return layout, top, ring


def write(layout: db.Layout, path):
    layout.write(str(path))
    return path


def run(name: str, path, capsys) -> tuple[int, str, str]:
    code = rings.main([name, str(path)])
    output = capsys.readouterr()
    return code, output.out, output.err


def instance_of(top: db.Cell, cell_name: str, origin: tuple[int, int] | None = None) -> db.Instance:
    for instance in top.each_inst():
        if instance.cell.name == cell_name and (origin is None or (instance.trans.disp.x, instance.trans.disp.y) == origin):
            return instance
    raise LookupError(cell_name)


# CLEAN MATRIX
@pytest.mark.parametrize("name", KITS)
def test_clean_matrix_passes(name, tmp_path, capsys):
    layout, _, _ = build(name)
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 0, err
    assert "rings: passed" in out
    assert "ok: dummy ring: 4 x 5 slots" in out
    kit = kit_of(name)
    for layer in (*kit.RING_CHECK["conductors"], *kit.RING_CHECK["contacts"]):
        assert f"ok: {layer} of guard_ring" in out


def test_module_entry_passes_and_fails(tmp_path):
    layout, _, _ = build("sky130")
    path = write(layout, tmp_path / "matrix.gds")
    command = [sys.executable, "-m", "checkercell.checks.rings"]
    passed = subprocess.run([*command, "sky130", str(path)], capture_output=True, text=True, cwd=ROOT)
    assert passed.returncode == 0, passed.stderr
    failed = subprocess.run([*command, "sky130", str(tmp_path / "none.gds")], capture_output=True, text=True, cwd=ROOT)
    assert failed.returncode != 0
    assert "does not exist" in failed.stderr


# CONTACT GAPS
@pytest.mark.parametrize("name, contact", CONTACTS)
@pytest.mark.parametrize("steps, passes", [(-1, True), (0, True), (1, False)])
def test_contact_gap_against_the_limit(name, contact, steps, passes, tmp_path, capsys):
    kit = kit_of(name)
    gap = kit.RING_CHECK["gap"] + steps * kit.RULES["grid"]
    layout, _, _ = build(name, gap=gap, gap_layer=contact)
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    if passes:
        assert code == 0, err
    else:
        assert code == 1
        assert f"error: {contact} cuts of guard_ring leave a gap wider than {kit.RING_CHECK['gap']:.3f} um" in err
        assert err.count("error:") == 1


# GUARD RING
@pytest.mark.parametrize("name, layer", CONDUCTORS)
def test_ring_cut_on_one_layer_fails(name, layer, tmp_path, capsys):
    layout, _, ring = build(name)
    index = layout.find_layer(*kit_of(name).LAYERS[layer])
    remaining = db.Region(ring.shapes(index)) - db.Region(db.Box(5000, -1, 5100, BAND + 1))
    ring.shapes(index).clear()
    ring.shapes(index).insert(remaining)
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    assert f"error: {layer} of guard_ring is open" in err


@pytest.mark.parametrize("name", KITS)
def test_ring_closed_by_a_corner_only_fails(name, tmp_path, capsys):
    layout, _, ring = build(name)
    layer = kit_of(name).RING_CHECK["conductors"][-1]
    index = layout.find_layer(*kit_of(name).LAYERS[layer])
    remaining = db.Region(ring.shapes(index)) - db.Region(db.Box(0, 0, BAND, BAND))
    ring.shapes(index).clear()
    ring.shapes(index).insert(remaining)
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    assert f"error: {layer} of guard_ring is open" in err


@pytest.mark.parametrize("name", KITS)
def test_slot_outside_the_ring_fails(name, tmp_path, capsys):
    layout, top, _ = build(name)
    instance_of(top, "guard_ring").transform(db.Trans(PITCH_X, 0))
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    for layer in kit_of(name).RING_CHECK["conductors"]:
        assert f"slots outside the {layer} loop of guard_ring (4): dummy_source at (0.000, 0.000) um" in err


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("second", ["polygon", "hole", "instance"])
def test_two_rings_fail(name, second, tmp_path, capsys):
    layout, top, ring = build(name)
    kit = kit_of(name)
    outer = ring.bbox()
    if second == "instance":
        top.insert(db.CellInstArray(ring.cell_index(), db.Trans(-BAND - MARGIN, -BAND - MARGIN)))
    for layer in kit.RING_CHECK["conductors"]:
        shapes = ring.shapes(layout.find_layer(*kit.LAYERS[layer]))
        if second == "polygon":
            inner = outer.enlarged(2 * BAND, 2 * BAND)
            shapes.insert(db.Polygon(inner.enlarged(BAND, BAND)).insert_hole(inner))
        elif second == "hole":
            shapes.insert(db.Box(0, outer.center().y - 100, outer.right, outer.center().y + 100))
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    expected = {"polygon": "of guard_ring is 2 separate polygons", "hole": "of guard_ring has 2 holes",
                "instance": "unary_matrix has 2 guard_ring instances"}
    assert expected[second] in err


@pytest.mark.parametrize("name, contact", CONTACTS)
def test_cut_off_the_ring_fails(name, contact, tmp_path, capsys):
    layout, _, ring = build(name)
    kit = kit_of(name)
    ring.shapes(layout.find_layer(*kit.LAYERS[contact])).insert(db.Box(3 * BAND, 3 * BAND, 3 * BAND + 200, 3 * BAND + 200))
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    for layer in kit.RING_CHECK["contacts"][contact]:
        assert f"error: {contact} cuts of guard_ring outside its {layer} (1)" in err


@pytest.mark.parametrize("name", KITS)
def test_missing_guard_ring_instance_fails(name, tmp_path, capsys):
    layout, top, _ = build(name)
    instance_of(top, "guard_ring").delete()
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    assert "unary_matrix has no guard_ring instance" in err


@pytest.mark.parametrize("name, layer", [("sky130", "met1"), ("sky130", "licon"), ("sg13g2", "activ"), ("sg13g2", "cont")])
def test_missing_layer_fails(name, layer, tmp_path, capsys):
    layout, _, _ = build(name)
    number, datatype = kit_of(name).LAYERS[layer]
    layout.delete_layer(layout.find_layer(number, datatype))
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    assert f"guard_ring has no shapes on {layer} ({number}/{datatype})" in err


# DUMMY RING
@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("row, column", [(0, 0), (ROWS - 1, COLUMNS - 1), (0, 2), (ROWS - 1, 1), (1, 0), (2, COLUMNS - 1)])
def test_missing_dummy_fails(name, row, column, tmp_path, capsys):
    layout, top, _ = build(name)
    instance_of(top, "dummy_source", (column * PITCH_X, row * PITCH_Y)).delete()
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    assert f"error: no dummy_source at row {row}, column {column} of the dummy ring" in err


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("moved, place", [("source_piece_1_0", (0, 2)), ("current_cell", (ROWS - 1, 3)),
                                          ("current_cell", (2, 0)), ("current_cell", (1, COLUMNS - 1))])
def test_active_slot_on_the_ring_fails(name, moved, place, tmp_path, capsys):
    kinds = default_kinds()
    kinds[place] = moved
    if moved.startswith("source_piece"):
        kinds[1, 2] = "dummy_source"
    layout, _, _ = build(name, kinds)
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    assert f"error: {moved} at row {place[0]}, column {place[1]} lies on the dummy ring" in err


@pytest.mark.parametrize("name", KITS)
def test_hole_in_the_grid_fails(name, tmp_path, capsys):
    layout, top, _ = build(name)
    instance_of(top, "current_cell", (3 * PITCH_X, 2 * PITCH_Y)).delete()
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    assert "no slot at row 2, column 3: the grid has a hole beside the source_piece_1_0 at row 1, column 2" in err


@pytest.mark.parametrize("name", KITS)
def test_two_slots_on_one_place_fail(name, tmp_path, capsys):
    layout, top, _ = build(name)
    top.insert(db.CellInstArray(layout.cell("current_cell").cell_index(), db.Trans(PITCH_X, PITCH_Y)))
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    assert "error: 2 slots share row 1, column 1: current_cell, current_cell" in err


@pytest.mark.parametrize("name", KITS)
def test_slot_off_the_pitch_fails(name, tmp_path, capsys):
    layout, top, _ = build(name)
    instance_of(top, "current_cell", (PITCH_X, 2 * PITCH_Y)).transform(db.Trans(500, 0))
    code, out, err = run(name, write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    assert "error: current_cell at (3.500, 5.000) um is off the slot pitch of 3.000 x 2.500 um" in err
    assert err.count("error:") == 1


# UNREADABLE INPUTS
@pytest.mark.parametrize("kept", ["half", "all but the end record"])
def test_truncated_gds_fails(kept, tmp_path, capsys):
    layout, _, _ = build("sg13g2")
    path = write(layout, tmp_path / "matrix.gds")
    size = path.stat().st_size
    path.write_bytes(path.read_bytes()[:size // 2 if kept == "half" else size - 4])
    code, out, err = run("sg13g2", path, capsys)
    assert code == 1
    assert "cannot be read as GDS" in err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "matrix.gds"
    path.write_text("not a stream\n")
    code, out, err = run("sky130", path, capsys)
    assert code == 1
    assert "cannot be read as GDS" in err


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run("sky130", tmp_path / "none.gds", capsys)
    assert code == 1
    assert f"error: {tmp_path / 'none.gds'} does not exist" in err


def test_missing_top_cell_fails(tmp_path, capsys):
    layout, top, _ = build("sky130")
    top.name = "trimdac8"
    code, out, err = run("sky130", write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    assert "has no cell unary_matrix" in err


def test_unknown_kit_fails(tmp_path, capsys):
    layout, _, _ = build("sky130")
    code, out, err = run("nokit", write(layout, tmp_path / "matrix.gds"), capsys)
    assert code == 1
    assert "error: kit 'nokit' is not supported, choose one of sky130, sg13g2" in err
