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

# Expected geometry, written out rather than derived, so a change to the kit sizing shows here:
# width, segment length, segments, cascode width and length, and the trimmed length of the segment at VDD.
SOURCES = {
    "sky130": {8: (1.0, 16.0, 2, 1.0, 1.0, 16.0), 4: (1.0, 16.0, 4, 1.0, 1.0, 14.9),
               2: (1.0, 16.0, 8, 1.0, 1.0, 12.7), 1: (1.0, 16.0, 16, 1.0, 1.0, 8.6)},
    "sg13g2": {8: (1.0, 20.0, 1, 0.5, 1.0, 20.0), 4: (1.0, 20.0, 2, 0.5, 1.0, 20.48),
               2: (1.0, 20.0, 4, 0.5, 1.0, 21.2), 1: (1.0, 20.0, 8, 0.5, 1.0, 22.6)},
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
    width, length, count, cascode_width, cascode_length, first_length = SOURCES[kit][weight]
    name = cells.source_name(weight)
    text = export.spice_text(cells.build(DacConfig(kit=kit, **TRIMDAC8))[name])
    assert f".SUBCKT {name}\n+ VDD VSS VBP VBC D" in text

    devices = parse_devices(text)
    assert len(devices) == count + 1
    assert {device["model"] for device in devices} == {DEVICE[kit]}

    # series stack from VDD down to the cascode
    upper = "VDD"
    for index, device in enumerate(devices[:-1]):
        drain, gate, source, bulk = device["nodes"]
        assert (gate, source, bulk) == ("VBP", upper, "VDD")
        assert to_um(device["w"], kit) == pytest.approx(width)
        assert to_um(device["l"], kit) == pytest.approx(first_length if index == 0 else length)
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
        # the untrimmed stack is exactly weight / 8 of the unary W / L; the trim moves it by at most 10 percent
        untrimmed = geometry.source.length * geometry.source.count
        assert (geometry.source.width / untrimmed) / (unary.width / (unary.length * unary.count)) == pytest.approx(weight / 8)
        trimmed = geometry.source_length / untrimmed
        assert trimmed == 1.0 if weight == 8 else 0.9 < trimmed < 1.1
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


# STEERING AND BIAS CELLS
PORTS = {
    "switch_buffer": "VDD VSS A Y",
    "local_latch": "VDD VSS CLK DIN Q QB",
    "current_cell": "VDD VSS VBP VBC CLK DIN IOUT IOUTB",
    "lsb_cell": "VDD VSS CLK DIN1 DIN2 DIN4 D1 D2 D4 IOUT IOUTB",
    "bias_mirror": "VDD VSS IREF VBC",
    "thermometer_decoder": "VDD VSS D3 D4 D5 D6 D7 " + " ".join(f"T{index}" for index in range(31)),
    "dummy_source": "VDD VSS",
    "guard_ring": "VSS",
    "unary_matrix": "VDD VSS VBP VBC CLK " + " ".join(f"T{index}" for index in range(31)) + " DIN1 DIN2 DIN4 IOUT IOUTB",
    "trimdac8": "VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 D7 IOUT IOUTB",
    "inv": "VDD VSS A Y",
    "nand2": "VDD VSS A B Y",
    "nor2": "VDD VSS A B Y",
    "nand3": "VDD VSS A B C Y",
    "nor3": "VDD VSS A B C Y",
    "aoi21": "VDD VSS A1 A2 B Y",
    "oai21": "VDD VSS A1 A2 B Y",
}
# Devices after flattening, written out: source stack and cascode, pair, latch of 12, two buffers of
# three devices on SKY130 and two on SG13G2.
DEVICES = {
    "sky130": {"switch_buffer": 3, "local_latch": 12, "current_cell": 23, "lsb_cell": 60, "bias_mirror": 21,
               "thermometer_decoder": 190, "dummy_source": 3, "guard_ring": 0, "unary_matrix": 909,
               "trimdac8": 1132},
    "sg13g2": {"switch_buffer": 2, "local_latch": 12, "current_cell": 20, "lsb_cell": 54, "bias_mirror": 8,
               "thermometer_decoder": 190, "dummy_source": 2, "guard_ring": 0, "unary_matrix": 761,
               "trimdac8": 971},
}
GATE_DEVICES = {"inv": 2, "nand2": 4, "nor2": 4, "nand3": 6, "nor3": 6, "aoi21": 6, "oai21": 6}


def subcircuits(text: str) -> dict[str, list[tuple[str, list[str], str]]]:
    """Each subcircuit's instances as (name, nodes, model or subcircuit)."""
    found = {}
    for block in re.findall(r"\.SUBCKT (\w+)\n(.*?)\.ENDS", text, re.S):
        name, body = block
        instances = []
        for chunk in re.split(r"\n(?=x)", body):
            lines = [line[1:].strip() if line.startswith("+") else line.strip() for line in chunk.splitlines()]
            lines = [line for line in lines if line and not line.startswith("*")]
            if lines and lines[0].startswith("x"):
                instances.append((lines[0], lines[1].split(), lines[2]))
        found[name] = instances
    return found


def device_count(table: dict, name: str) -> int:
    return sum(device_count(table, model) if model in table else 1 for _, _, model in table[name])


@pytest.fixture(scope="module", params=kits.KITS)
def built(request):
    modules = cells.build(DacConfig(kit=request.param, **TRIMDAC8))
    return request.param, {name: export.spice_text(module) for name, module in modules.items()}


def test_cell_set_of_the_default_configuration(built):
    kit, texts = built
    assert sorted(texts) == sorted(["unit_source", "unit_source_4", "unit_source_2", "unit_source_1", "switch_pair",
                                    *PORTS])


# The SKY130 buffer's pull-up is gated by the other switch gate, B.
GATED_PORTS = {"sky130": {"switch_buffer": "VDD VSS A B Y"}, "sg13g2": {}}


@pytest.mark.parametrize("name", PORTS)
def test_ports_and_device_counts(built, name):
    kit, texts = built
    ports = GATED_PORTS[kit].get(name, PORTS[name])
    assert f".SUBCKT {name}\n+ {ports} \n" in texts[name]
    expected = GATE_DEVICES[name] if name in GATE_DEVICES else DEVICES[kit][name]
    assert device_count(subcircuits(texts[name]), name) == expected


def test_buffer_rises_late(built):
    kit, texts = built
    module = kits.load(kit)
    devices = {device["name"]: device for device in parse_devices(texts["switch_buffer"])}
    up, down = devices["xmup"], devices["xmdown"]
    assert down["nodes"] == ["Y", "A", "VSS", "VSS"] and down["model"] != DEVICE[kit]
    assert up["model"] == DEVICE[kit]
    assert to_um(up["l"], kit) == pytest.approx(module.BUFFER_PULL_UP.length)
    assert to_um(down["w"], kit) == pytest.approx(module.BUFFER_PULL_DOWN.width)
    if kit == "sky130":
        # the pull-up hangs from a PMOS on B, so Y rises only while the other switch gate is low
        gate = devices["xmgate"]
        assert gate["nodes"] == ["u", "B", "VDD", "VDD"] and gate["model"] == DEVICE[kit]
        assert up["nodes"] == ["Y", "A", "u", "VDD"]
    else:
        # strength as W / L: the pull-down is many times the pull-up
        assert up["nodes"] == ["Y", "A", "VDD", "VDD"]
        strength = lambda device: to_um(device["w"], kit) / to_um(device["l"], kit)
        assert strength(down) > 10 * strength(up)


def test_set_bit_steers_to_iout(built):
    # Q high drives SW low through the inverting buffer, and SW is the gate of the switch to IOUT.
    kit, texts = built
    table = subcircuits(texts["current_cell"])
    instances = {name: (nodes, model) for name, nodes, model in table["current_cell"]}
    assert instances["xlatch"] == (["VDD", "VSS", "CLK", "DIN", "Q", "QB"], "local_latch")
    if kit == "sky130":
        assert instances["xbuf"] == (["VDD", "VSS", "Q", "SWB", "SW"], "switch_buffer")
        assert instances["xbufb"] == (["VDD", "VSS", "QB", "SW", "SWB"], "switch_buffer")
    else:
        assert instances["xbuf"] == (["VDD", "VSS", "Q", "SW"], "switch_buffer")
        assert instances["xbufb"] == (["VDD", "VSS", "QB", "SWB"], "switch_buffer")
    assert instances["xpair"] == (["VDD", "VSS", "D", "SW", "SWB", "IOUT", "IOUTB"], "switch_pair")
    assert instances["xsrc"] == (["VDD", "VSS", "VBP", "VBC", "D"], "unit_source")
    latch = {name: nodes for name, nodes, _ in table["local_latch"]}
    assert latch["xmpout"][:3] == ["Q", "QB", "VDD"] and latch["xmnout"][:3] == ["Q", "QB", "VSS"]


def test_latch_is_transparent_while_clk_is_high(built):
    # the input stage conducts with CLK high (NMOS gate CLK, PMOS gate CLKB), the feedback with CLK low
    kit, texts = built
    latch = {name: nodes for name, nodes, _ in subcircuits(texts["local_latch"])["local_latch"]}
    assert latch["xmninclk"][1] == "CLK" and latch["xmpinclk"][1] == "CLKB"
    assert latch["xmnfbclk"][1] == "CLKB" and latch["xmpfbclk"][1] == "CLK"
    assert latch["xmnclk"][:2] == ["CLKB", "CLK"]


def test_lsb_cell_takes_each_binary_node_d(built):
    kit, texts = built
    table = subcircuits(texts["lsb_cell"])
    pairs = {name: nodes for name, nodes, model in table["lsb_cell"] if model == "switch_pair"}
    assert pairs == {f"xpair{weight}": ["VDD", "VSS", f"D{weight}", f"SW{weight}", f"SWB{weight}", "IOUT", "IOUTB"]
                     for weight in (1, 2, 4)}


def test_bias_mirror_reference_and_cascode_branch(built):
    kit, texts = built
    module = kits.load(kit)
    table = subcircuits(texts["bias_mirror"])
    instances = {name: (nodes, model) for name, nodes, model in table["bias_mirror"]}
    # the reference is a unary source with drain and gate on IREF
    assert instances["xref"] == (["VDD", "VSS", "IREF", "VBC", "IREF"], "unit_source")
    # the copy has no cascode, so it conducts whatever VBC does
    copy = [nodes for name, (nodes, _) in instances.items() if name.startswith("xmcopy")]
    copies = module.UNARY_SOURCE.count * module.BIAS_COPY_STACKS
    assert len(copy) == copies and copy[-1][0] == "VBN" and all(n[1] == "IREF" for n in copy)
    assert instances["xmndiode"][0] == ["VBN", "VBN", "VSS", "VSS"]
    assert instances["xmnsink"][0] == ["VBC", "VBN", "VSS", "VSS"]
    diode = [nodes for name, (nodes, _) in instances.items() if name.startswith("xmvbc")]
    assert len(diode) == module.CASCODE_BIAS.count and diode[-1][0] == "VBC" and all(n[1] == "VBC" for n in diode)
    assert instances["xmcapbp"][0] == ["VDD", "IREF", "VDD", "VDD"]
    assert instances["xmcapbc"][0] == ["VDD", "VBC", "VDD", "VDD"]
    dummies = {name: nodes for name, (nodes, model) in instances.items() if name.startswith("xdummy")}
    if module.DUMMIES_SHORTED:
        assert dummies == {}
    else:
        assert dummies == {f"xdummy{side}": ["VDD", "VSS", "VDD", "VDD", "VDD"] for side in ("left", "right")}


def test_unknown_binary_split_fails_validation():
    with pytest.raises(pydantic.ValidationError, match="binary_bits"):
        cells.LsbParams(kit="sky130", unit_current=LSB, binary_bits=4)


# DECODER
LOGIC = {
    "inv": lambda a: not a,
    "nand2": lambda a, b: not (a and b),
    "nor2": lambda a, b: not (a or b),
    "nand3": lambda a, b, c: not (a and b and c),
    "nor3": lambda a, b, c: not (a or b or c),
    "aoi21": lambda a1, a2, b: not ((a1 and a2) or b),
    "oai21": lambda a1, a2, b: not ((a1 or a2) and b),
}


def switch_level(devices: list[tuple[str, list[str], str]], levels: dict[str, bool], nmos: str) -> bool | None:
    """Y of a static gate: True if only a PMOS path reaches it from VDD, False if only an NMOS path from VSS."""
    def reaches(rail: str, polarity_on: bool, is_n: bool) -> bool:
        seen, frontier = {rail}, [rail]
        while frontier:
            node = frontier.pop()
            for _, (drain, gate, source, _), model in devices:
                if (model == nmos) != is_n or levels[gate] != polarity_on:
                    continue
                for near, far in ((drain, source), (source, drain)):
                    if near == node and far not in seen:
                        seen.add(far)
                        frontier.append(far)
        return "Y" in seen
    up, down = reaches("VDD", False, False), reaches("VSS", True, True)
    return up if up != down else None


@pytest.mark.parametrize("function", LOGIC)
def test_gate_transistors_compute_their_function(built, function):
    kit, texts = built
    devices = [(device["name"], device["nodes"], device["model"]) for device in parse_devices(texts[function])]
    inputs = list(cells.GATES[function])
    nmos = kits.load(kit).NMOS
    for values in range(2 ** len(inputs)):
        levels = {name: bool(values >> bit & 1) for bit, name in enumerate(inputs)}
        assert switch_level(devices, levels, nmos) == LOGIC[function](*levels.values()), (function, levels)


def evaluate_decoder(texts: dict[str, str], code: int) -> list[bool]:
    instances = subcircuits(texts["thermometer_decoder"])["thermometer_decoder"]
    levels = {f"D{bit}": bool(code >> (bit - 3) & 1) for bit in range(3, 8)}
    pending = list(instances)
    while pending:
        for instance in list(pending):
            name, nodes, model = instance
            inputs = nodes[2:-1]
            if all(node in levels for node in inputs):
                levels[nodes[-1]] = LOGIC[model](*(levels[node] for node in inputs))
                pending.remove(instance)
    return [levels[f"T{index}"] for index in range(31)]


def test_decoder_lines_for_every_upper_code(built):
    kit, texts = built
    for code in range(32):
        assert evaluate_decoder(texts, code) == [code > index for index in range(31)], code


def test_matrix_holds_every_cell_once(built):
    kit, texts = built
    table = subcircuits(texts["unary_matrix"])
    models = [model for _, _, model in table["unary_matrix"]]
    assert models.count("current_cell") == 31
    assert models.count("dummy_source") == 35
    assert sorted(model for model in models if model.startswith("unit_source")) == [
        "unit_source_1", "unit_source_2", "unit_source_4"]
    assert models.count("lsb_cell") == 1
    lines = sorted(nodes[5] for _, nodes, model in table["unary_matrix"] if model == "current_cell")
    assert lines == sorted(f"T{index}" for index in range(31))


def test_block_within_the_simulation_ceiling(built):
    # the plan holds the simulated SKY130 netlist to 1,200 devices, and SG13G2 to the same
    kit, texts = built
    assert device_count(subcircuits(texts["trimdac8"]), "trimdac8") <= 1200
