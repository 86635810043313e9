import re
from pathlib import Path

import pytest

import hdl21 as h
import pydantic

from checkercell import kits, sizing
from checkercell.config import TRIMDAC8, DacConfig
from checkercell.netlist import cells, export
from checkercell.sizing import SizingError, source_geometry

LSB = TRIMDAC8["unit_current"]
VIEWS = Path(__file__).resolve().parents[1] / "views"

# Expected geometry, written out rather than derived, so a change to the kit sizing shows here.
SOURCES = {
    "sky130": {8: (1.0, 16.0, 2, 1.0, 1.0), 4: (1.0, 16.0, 4, 1.0, 1.0),
               2: (1.0, 16.0, 8, 1.0, 1.0), 1: (1.0, 16.0, 16, 1.0, 1.0)},
    "sg13g2": {8: (1.0, 20.0, 1, 0.5, 1.0), 4: (1.0, 20.0, 2, 0.5, 1.0),
               2: (1.0, 20.0, 4, 0.5, 1.0), 1: (1.0, 20.0, 8, 0.5, 1.0)},
}
DEVICE = {"sky130": "sky130_fd_pr__pfet_01v8", "sg13g2": "sg13_lv_pmos"}
SCALE = {"sky130": 1.0, "sg13g2": 1e6}       # written unit to um


def parse_devices(text: str) -> list[dict]:
    """Instances of a vlsirtools SPICE netlist: name, nodes, model and sizes in um."""
    devices = []
    for block in re.split(r"\n(?=x)", text):
        lines = [line[1:].strip() if line.startswith("+") else line.strip() for line in block.splitlines()]
        if not lines or not lines[0].startswith("x"):
            continue
        name, nodes, model, parameters = lines[0], lines[1].split(), lines[2], " ".join(lines[3:])
        values = dict(re.findall(r"(\w+)='([^']*)'", parameters))
        devices.append({"name": name, "nodes": nodes, "model": model, "w": values["w"], "l": values["l"]})
    return devices


def to_um(value: str, kit: str) -> float:
    multiplier = {"u": 1e-6, "n": 1e-9}.get(value[-1], 1.0)
    number = float(value[:-1]) if value[-1] in "un" else float(value)
    return number * multiplier * SCALE[kit]


@pytest.mark.parametrize("kit", kits.KITS)
@pytest.mark.parametrize("weight", [8, 4, 2, 1])
def test_source_netlist(kit, weight):
    width, length, count, cascode_width, cascode_length = SOURCES[kit][weight]
    name = cells.source_name(weight)
    text = export.spice_text(cells.build(DacConfig(kit=kit, **TRIMDAC8))[name])
    assert f".SUBCKT {name}\n+ VDD VSS VBP VBC D" in text

    devices = parse_devices(text)
    assert len(devices) == count + 1
    assert {device["model"] for device in devices} == {DEVICE[kit]}

    # series stack from VDD down to the cascode
    upper = "VDD"
    for device in devices[:-1]:
        drain, gate, source, bulk = device["nodes"]
        assert (gate, source, bulk) == ("VBP", upper, "VDD")
        assert to_um(device["w"], kit) == pytest.approx(width)
        assert to_um(device["l"], kit) == pytest.approx(length)
        upper = drain
    drain, gate, source, bulk = devices[-1]["nodes"]
    assert (drain, gate, source, bulk) == ("D", "VBC", upper, "VDD")
    assert to_um(devices[-1]["w"], kit) == pytest.approx(cascode_width)
    assert to_um(devices[-1]["l"], kit) == pytest.approx(cascode_length)


@pytest.mark.parametrize("kit", kits.KITS)
def test_switch_netlist(kit):
    text = export.spice_text(cells.build(DacConfig(kit=kit, **TRIMDAC8))["switch_pair"])
    assert ".SUBCKT switch_pair\n+ VDD VSS D SW SWB IOUT IOUTB" in text
    devices = parse_devices(text)
    assert [device["nodes"] for device in devices] == [["IOUT", "SW", "D", "VDD"], ["IOUTB", "SWB", "D", "VDD"]]
    switch = kits.load(kit).SWITCH
    for device in devices:
        assert device["model"] == DEVICE[kit]
        assert to_um(device["w"], kit) == pytest.approx(switch.width)
        assert to_um(device["l"], kit) == pytest.approx(switch.length)


@pytest.mark.parametrize("kit", kits.KITS)
def test_sizing_rules(kit):
    module = kits.load(kit)
    unary = source_geometry(module, 8, LSB).source
    assert unary.width >= 2 * module.MIN_WIDTH
    for weight in (8, 4, 2, 1):
        geometry = source_geometry(module, weight, LSB)
        assert geometry.source.width >= module.MIN_SOURCE_WIDTH
        ratio = (geometry.source.width / geometry.source_length) / (unary.width / source_geometry(module, 8, LSB).source_length)
        assert ratio == pytest.approx(weight / 8)
        if module.MAX_SEGMENT_LENGTH:
            assert geometry.source.length <= module.MAX_SEGMENT_LENGTH
    if kit == "sky130":
        assert unary.count + 1 == 3


def test_unknown_weight():
    with pytest.raises(SizingError, match="weight 3"):
        source_geometry(kits.load("sky130"), 3, LSB)


# GENERATORS
@pytest.mark.parametrize("generator", [cells.unit_source, cells.switch_pair])
def test_cells_are_generators(generator):
    assert isinstance(generator, h.Generator)


@pytest.mark.parametrize("kit", kits.KITS)
def test_equal_parameters_give_one_module(kit):
    first = cells.unit_source(cells.SourceParams(kit=kit, unit_current=LSB, weight=4))
    assert cells.unit_source(cells.SourceParams(kit=kit, unit_current=LSB, weight=4)) is first
    assert cells.unit_source(cells.SourceParams(kit=kit, unit_current=LSB, weight=2)) is not first


def test_weight_of_three_fails_validation():
    with pytest.raises(pydantic.ValidationError, match=r"weight\n.*Input should be 8, 4, 2 or 1"):
        cells.SourceParams(kit="sky130", unit_current=LSB, weight=3)


@pytest.mark.parametrize("params", [cells.SourceParams, cells.CellParams])
def test_unknown_kit_fails_validation(params):
    with pytest.raises(pydantic.ValidationError, match=r"kit\n.*Input should be 'sky130' or 'sg13g2'"):
        params(kit="nokit", unit_current=LSB)


@pytest.mark.parametrize("kit", kits.KITS)
def test_generators_refuse_an_unstudied_current(kit):
    with pytest.raises(SizingError, match=f"unit current 20 nA has not been characterised on {kit}"):
        cells.unit_source(cells.SourceParams(kit=kit, unit_current=20e-9))
    with pytest.raises(SizingError, match="unit current 5 nA"):
        cells.switch_pair(cells.CellParams(kit=kit, unit_current=5e-9))


# CONFIGURATION TO CELL SET
@pytest.mark.parametrize("kit", kits.KITS)
def test_default_configuration_builds_the_committed_views(kit):
    built = cells.build(DacConfig(kit=kit, **TRIMDAC8))
    committed = sorted(path.stem for path in (VIEWS / kit).glob("*.spice"))
    assert sorted(built) == committed
    for name, module in built.items():
        text = export.HEADER.format(writer=export.WRITER) + export.spice_text(module)
        assert text == (VIEWS / kit / f"{name}.spice").read_text(), name


def test_weights_follow_the_split():
    assert sizing.weights(DacConfig(kit="sky130", **TRIMDAC8)) == (8, 4, 2, 1)
    nine_bits = DacConfig(kit="sky130", bits=9, unary_bits=6, binary_bits=3)
    assert sizing.weights(nine_bits) == (8, 4, 2, 1)


@pytest.mark.parametrize("unary, binary, weight", [(6, 2, 4), (4, 4, 16), (8, 0, 1)])
def test_split_without_a_sized_unary_source(unary, binary, weight):
    config = DacConfig(kit="sg13g2", bits=8, unary_bits=unary, binary_bits=binary)
    with pytest.raises(SizingError, match=f"split {unary}:{binary} needs unary sources of {weight} LSB"):
        cells.build(config)


@pytest.mark.parametrize("current", [9.99e-9, 10.01e-9, 20e-9])
def test_unit_current_other_than_studied(current):
    config = DacConfig(kit="sky130", **dict(TRIMDAC8, unit_current=current))
    with pytest.raises(SizingError, match="has not been characterised on sky130, the sources are sized for 10 nA only"):
        cells.build(config)


def test_build_rejects_unknown_kit(tmp_path, capsys):
    from checkercell import build

    assert build.main(["nokit", str(tmp_path)]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not (tmp_path / "netlist").exists()


@pytest.mark.parametrize("options, message", [
    (["--unit-current-na", "20"], "unit current 20 nA has not been characterised"),
    (["--split", "6:2"], "split 6:2 needs unary sources of 4 LSB"),
    (["--split", "5:2"], "split 5:2 does not add up to 8 bits"),
    (["--sequence", "spiral"], "unknown sequence 'spiral'"),
])
def test_build_refuses_before_writing(tmp_path, capsys, options, message):
    from checkercell import build

    assert build.main(["sky130", str(tmp_path), *options]) == 2
    assert message in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_build_split_is_parsed(tmp_path):
    from checkercell import build

    with pytest.raises(SystemExit):
        build.main(["sky130", str(tmp_path), "--split", "five"])
    assert build.parse(["sky130", str(tmp_path), "--split", "6:3", "--bits", "9"]).split == (6, 3)


@pytest.mark.parametrize("kit", kits.KITS)
def test_build_default_netlists_equal_views(tmp_path, kit):
    from checkercell import build

    assert build.main([kit, str(tmp_path), "--netlist-only"]) == 0
    for path in (VIEWS / kit).glob("*.spice"):
        assert (tmp_path / "netlist" / path.name).read_text() == path.read_text(), path.name
