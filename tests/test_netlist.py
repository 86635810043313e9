import re

import pytest

from checkercell import kits
from checkercell.netlist import cells, export
from checkercell.sizing import source_geometry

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
    module = cells.unit_source(cells.SourceParams(kit=kit, weight=weight))
    text = export.spice_text(module)
    name = cells.source_name(weight)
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
    text = export.spice_text(cells.switch_pair(cells.SwitchParams(kit=kit)))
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
    unary = source_geometry(module, 8).source
    assert unary.width >= 2 * module.MIN_WIDTH
    for weight in (8, 4, 2, 1):
        geometry = source_geometry(module, weight)
        assert geometry.source.width >= module.MIN_SOURCE_WIDTH
        ratio = (geometry.source.width / geometry.source_length) / (unary.width / source_geometry(module, 8).source_length)
        assert ratio == pytest.approx(weight / 8)
        if module.MAX_SEGMENT_LENGTH:
            assert geometry.source.length <= module.MAX_SEGMENT_LENGTH
    if kit == "sky130":
        assert unary.count + 1 == 3


def test_unknown_weight():
    with pytest.raises(ValueError, match="weight 3"):
        source_geometry(kits.load("sky130"), 3)


def test_build_rejects_unknown_kit(tmp_path, capsys):
    from checkercell import build

    assert build.main(["nokit", str(tmp_path)]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not (tmp_path / "netlist").exists()
