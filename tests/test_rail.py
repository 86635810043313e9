import importlib
from pathlib import Path

import klayout.db as db
import pytest

from checkercell import kits
from checkercell.model import rail

CASES = Path(__file__).parent / "cases" / "rail"
DBU = 0.001
RAIL_LAYER = {"sky130": "met2", "sg13g2": "metal3"}     # the row tracks of each kit's matrix
WIDTH, PITCH, TAPS = 320, 8810, 8                       # database units


# PAPER
def test_paper_drop_against_the_sum_by_hand():
    # 64 + 63 + ... + 1 = 64 x 65 / 2 = 2080 cell currents over one pitch each
    by_hand = 294e-6 * 2080 * 0.0048
    assert by_hand == pytest.approx(2.935296e-3)
    drop = rail.ladder_drop(rail.PAPER_CURRENT, rail.PAPER_RESISTANCE, rail.PAPER_CELLS)
    assert drop == pytest.approx(by_hand, rel=1e-12)
    assert abs(drop - 3e-3) < 0.1e-3


def test_ladder_of_one_and_of_none():
    assert rail.ladder_drop(1e-3, 2.0, 1) == pytest.approx(2e-3)
    with pytest.raises(rail.RailError):
        rail.ladder_drop(1e-3, 2.0, 0)


# NETWORK
def test_network_by_hand():
    network = rail.read_network(CASES / "ladder.res.ext")
    assert network.terminals() == ["VDD", "far_0/", "near_0/"]
    assert network.resistance("near_0/") == pytest.approx(3.0)
    assert network.resistance("far_0/") == pytest.approx(4.0)
    # 1 mA at each: 2 mA through the first ohm, then 1 mA through 2 and 3 ohm
    drop = network.voltages({"near_0/": 1e-3, "far_0/": 1e-3})
    assert drop["near_0/"] == pytest.approx(4e-3)
    assert drop["far_0/"] == pytest.approx(5e-3)


def test_current_at_an_unknown_terminal_fails():
    network = rail.read_network(CASES / "ladder.res.ext")
    with pytest.raises(rail.RailError, match="no terminal"):
        network.voltages({"absent_0/": 1e-3})


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(rail.RailError, match="did not run"):
        rail.read_network(tmp_path / "unary_matrix.res.ext")
    with pytest.raises(rail.RailError, match="did not run"):
        rail.read_uses(tmp_path / "unary_matrix.ext")


@pytest.mark.parametrize("case, message", [("garbled", "line 5 is not"), ("negative", "no positive resistance")])
def test_unparsed_output_fails(case, message):
    with pytest.raises(rail.RailError, match=message):
        rail.read_network(CASES / f"{case}.res.ext")


def test_file_without_scale_line_fails(tmp_path):
    path = tmp_path / "headless.res.ext"
    path.write_text((CASES / "ladder.res.ext").read_text().split("\n", 1)[1])
    with pytest.raises(rail.RailError, match="scale"):
        rail.read_network(path)


@pytest.mark.parametrize("case", ["empty_net", "other_net"])
def test_empty_net_fails(case):
    with pytest.raises(rail.RailError, match="net is empty"):
        rail.read_network(CASES / f"{case}.res.ext")


# PICKS
def test_farthest_in_both_orders():
    assert rail.farthest({(1, 1): 20.0, (6, 8): 32.0}) == (6, 8)
    assert rail.farthest({(6, 8): 32.0, (1, 1): 20.0}) == (6, 8)
    assert rail.farthest({(1, 1): 32.0, (6, 8): 20.0}) == (1, 1)
    with pytest.raises(rail.RailError):
        rail.farthest({})


@pytest.mark.parametrize("case, expected", [("gm_high_first", (7.8, "fast_cold")),
                                            ("gm_high_last", (7.4, "slow_cold"))])
def test_gm_over_id_takes_the_highest(case, expected):
    assert rail.gm_over_id(CASES / f"{case}.json") == expected


def test_gm_over_id_missing_or_absent_fails(tmp_path):
    with pytest.raises(rail.RailError, match="no gm_over_id"):
        rail.gm_over_id(CASES / "gm_missing.json")
    with pytest.raises(rail.RailError, match="missing"):
        rail.gm_over_id(tmp_path / "unit_source_nokit.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corners": ')
    with pytest.raises(rail.RailError, match="not JSON"):
        rail.gm_over_id(garbled)


def test_thermometer_inl_by_hand():
    # levels 0, 1, 1, 1, 0 against an endpoint line at 0
    assert rail.thermometer_inl([1.0, 0.0, 0.0, -1.0]) == pytest.approx(1.0)
    # a constant error is a gain error only
    assert rail.thermometer_inl([0.25] * 31) == pytest.approx(0.0, abs=1e-12)


# SHEET RESISTANCE
def test_sheet_resistance_of_the_default_style():
    assert rail.sheet_resistance(CASES / "variants.tech", 2) == pytest.approx(0.088)
    assert rail.sheet_resistance(CASES / "variants.tech", 1) == pytest.approx(0.110)


def test_sheet_resistance_missing_fails(tmp_path):
    with pytest.raises(rail.RailError, match="default extraction style"):
        rail.sheet_resistance(CASES / "variants.tech", 3)
    with pytest.raises(rail.RailError, match="missing"):
        rail.sheet_resistance(tmp_path / "nokit.tech", 2)


def test_wrong_kit_fails():
    with pytest.raises(rail.RailError):
        rail.magic_files("nokit")
    assert rail.main(["nokit"]) == 1


# MAGIC ON A PLAIN RAIL
def plain_rail(kit: str, path: Path) -> tuple[float, float]:
    """A rail fed by a port at its left end and tapped by one small cell at every pitch, as a row track
    feeds the slots. Returns the length from the port to the last tap and the width, in um."""
    module = importlib.import_module(f"checkercell.kits.{kit}")
    name = RAIL_LAYER[kit]
    metal, pin, label = (module.LAYERS[name + suffix] for suffix in ("", "_pin", "_label"))
    layout = db.Layout()
    layout.dbu = DBU
    top, tap = layout.create_cell("rail"), layout.create_cell("tap")
    for cell in (top, tap):
        cell.shapes(layout.layer(*metal)).insert(db.Box(0, 0, WIDTH, WIDTH))
        cell.shapes(layout.layer(*pin)).insert(db.Box(0, 0, WIDTH, WIDTH))
        cell.shapes(layout.layer(*label)).insert(db.Text("VDD", db.Trans(WIDTH // 2, WIDTH // 2)))
    length = TAPS * PITCH
    top.shapes(layout.layer(*metal)).insert(db.Box(0, 0, length + WIDTH, WIDTH))
    for index in range(1, TAPS + 1):
        top.insert(db.CellInstArray(tap.cell_index(), db.Trans(index * PITCH, 0)))
    layout.write(str(path))
    return length * DBU, WIDTH * DBU


@pytest.mark.parametrize("kit", kits.installed())
def test_extracted_rail_against_sheet_times_squares(kit, tmp_path):
    length, width = plain_rail(kit, tmp_path / "rail.gds")
    result = rail.extract(tmp_path / "rail.gds", "rail", kit, tmp_path / "magic")
    network = rail.read_network(result)
    uses = rail.read_uses(tmp_path / "magic" / "rail.ext")
    taps = sorted(uses, key=lambda instance: uses[instance][1])
    assert len(taps) == TAPS

    _, tech = rail.magic_files(kit)
    sheet = rail.sheet_resistance(tech, int(RAIL_LAYER[kit][-1]))
    by_hand = sheet * length / width
    extracted = network.resistance(taps[-1] + "/")
    assert extracted == pytest.approx(by_hand, rel=0.3)
    per_pitch = (extracted - network.resistance(taps[0] + "/")) / (TAPS - 1)
    assert per_pitch == pytest.approx(sheet * PITCH / WIDTH, rel=0.3)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rail.RailError, match="missing"):
        rail.extract(tmp_path / "absent.gds", "rail", kits.installed()[0], tmp_path / "magic")
    assert rail.main([kits.installed()[0], "--gds", str(tmp_path / "absent.gds"),
                      "--folder", str(tmp_path / "magic")]) == 1


def test_missing_magic_fails(tmp_path):
    kit = kits.installed()[0]
    plain_rail(kit, tmp_path / "rail.gds")
    with pytest.raises(rail.RailError, match="not installed"):
        rail.extract(tmp_path / "rail.gds", "rail", kit, tmp_path / "magic", magic="nomagic")


def test_missing_cell_fails(tmp_path):
    kit = kits.installed()[0]
    plain_rail(kit, tmp_path / "rail.gds")
    with pytest.raises(rail.RailError, match="Magic failed"):
        rail.extract(tmp_path / "rail.gds", "unary_matrix", kit, tmp_path / "magic")
    assert "holds no cell unary_matrix" in (tmp_path / "magic" / "magic.log").read_text()


def test_garbled_use_line_fails(tmp_path):
    path = tmp_path / "unary_matrix.ext"
    path.write_text("use current_cell current_cell_0 1 0 x 0 1 0\n")
    with pytest.raises(rail.RailError, match="use line"):
        rail.read_uses(path)
