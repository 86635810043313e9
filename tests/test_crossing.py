from pathlib import Path

import pytest

from checkercell.measure import crossing
from checkercell.measure.crossing import MeasureError
from waveforms import write_table

VDD = 1.8
STEP = 0.05e-9


def ramp(time: float, start: float, duration: float, low: float, high: float) -> float:
    """A linear edge from low to high between start and start + duration."""
    if time <= start:
        return low
    if time >= start + duration:
        return high
    return low + (high - low) * (time - start) / duration


def gates(edges: list[tuple[float, float, float]]) -> dict[str, list[float]]:
    """Two gate waveforms. Each edge is (start, fall time, rise time): at its start the gate that is
    high falls and the gate that is low rises. The first gate starts high."""
    times = [index * STEP for index in range(int(200e-9 / STEP))]
    first, second = [], []
    for time in times:
        high = True
        value_first, value_second = VDD, 0.0
        for start, fall, rise in edges:
            if time < start:
                break
            if high:
                value_first, value_second = ramp(time, start, fall, VDD, 0.0), ramp(time, start, rise, 0.0, VDD)
            else:
                value_first, value_second = ramp(time, start, rise, 0.0, VDD), ramp(time, start, fall, VDD, 0.0)
            high = not high
        first.append(value_first)
        second.append(value_second)
    return {"time": times, "v(xdut.sw)": first, "v(xdut.swb)": second}


def sweep(knee: float, full: float = 80e-9) -> dict[str, list[float]]:
    """Current that holds full up to knee and falls linearly to zero 0.5 V later."""
    gate = [index * 1e-3 for index in range(1801)]
    current = [full if value <= knee else max(0.0, full * (1 - (value - knee) / 0.5)) for value in gate]
    return {"v-sweep": gate, "i(volimit)": current}


# CROSSING VOLTAGE
def test_fast_fall_slow_rise_crosses_low():
    # fall 1 ns against rise 9 ns: the crossing sits at VDD / 10 in both directions
    table = gates([(20e-9, 1e-9, 9e-9), (120e-9, 1e-9, 9e-9)])
    assert crossing.crossing_voltage(table) == pytest.approx(VDD / 10, abs=2e-3)


def test_worse_direction_is_taken_in_both_orders():
    # one edge at VDD / 10, the other at VDD / 5; the higher is reported whichever comes first
    for edges in ([(20e-9, 1e-9, 9e-9), (120e-9, 1e-9, 4e-9)], [(20e-9, 1e-9, 4e-9), (120e-9, 1e-9, 9e-9)]):
        assert crossing.crossing_voltage(gates(edges)) == pytest.approx(VDD / 5, abs=2e-3)


def test_swapped_edges_cross_high():
    # break before make: the falling gate is the slow one
    table = gates([(20e-9, 9e-9, 1e-9), (120e-9, 9e-9, 1e-9)])
    assert crossing.crossing_voltage(table) == pytest.approx(0.9 * VDD, abs=2e-3)


def test_one_direction_only_fails():
    with pytest.raises(MeasureError, match="never cross with the first gate on its rise"):
        crossing.crossing_voltage(gates([(20e-9, 1e-9, 9e-9)]))


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="never cross"):
        crossing.crossing_voltage(gates([]))


def test_directions_are_named_by_the_first_gate():
    found = crossing.crossings([0.0, 1.0, 2.0, 3.0], [1.0, 0.0, 0.0, 1.0], [0.0, 1.0, 1.0, 0.0])
    assert [(moment, voltage, direction) for moment, voltage, direction in found] == [
        (0.5, 0.5, "fall"), (2.5, 0.5, "rise")]


# GATE LIMIT
def test_gate_limit_at_the_99_percent_point():
    # 1 percent of the current is lost 5 mV past the knee
    assert crossing.gate_limit(sweep(0.5)) == pytest.approx(0.505, abs=1e-6)


def test_gate_limit_refuses_a_pair_that_never_turns_off():
    # a current that holds to the end of the sweep means the gates were not swept through the pair
    with pytest.raises(MeasureError, match="still passes 99% at the end of the gate sweep"):
        crossing.gate_limit(sweep(2.0))


def test_gate_limit_sums_both_outputs():
    table = sweep(0.5, 40e-9)
    table["i(volimitb)"] = list(table["i(volimit)"])
    assert crossing.gate_limit(table) == pytest.approx(0.505, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda table: table["v-sweep"].__setitem__(0, 0.1), "must rise from 0 V"),
    (lambda table: table["i(volimit)"].__setitem__(0, 0.0), "passes 0 A with both gates at 0 V"),
    (lambda table: table.pop("i(volimit)"), "at least one current"),
])
def test_gate_limit_refuses_a_bad_sweep(change, message):
    table = sweep(0.5)
    change(table)
    with pytest.raises(MeasureError, match=message):
        crossing.gate_limit(table)


# MARGIN AND WORST CELL
def test_margin_just_past_the_limit_is_negative():
    assert crossing.margin_mv(0.300, 0.301) == pytest.approx(-1.0)
    assert crossing.margin_mv(0.301, 0.300) == pytest.approx(1.0)


def test_worst_cell_in_both_orders():
    figures = {1: {"margin_mv": 300.0}, 2: {"margin_mv": -2.0}, 4: {"margin_mv": 150.0}}
    assert crossing.worst(figures) == 2
    assert crossing.worst(dict(reversed(list(figures.items())))) == 2
    assert crossing.worst({4: {"margin_mv": 5.0}, 1: {"margin_mv": 4.0}}) == 1
    assert crossing.worst({1: {"margin_mv": 4.0}, 4: {"margin_mv": 5.0}}) == 1


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError, match="no cell"):
        crossing.worst({})


# FILES AND COMMAND
def test_command_prints_the_figures(tmp_path, capsys):
    write_table(tmp_path / "crossing_tran.txt", gates([(20e-9, 1e-9, 9e-9), (120e-9, 1e-9, 9e-9)]))
    write_table(tmp_path / "crossing_dc.txt", sweep(0.5))
    assert crossing.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vcross_v"]) == pytest.approx(0.18, abs=2e-3)
    assert float(printed["vlimit_v"]) == pytest.approx(0.505, abs=1e-6)
    assert float(printed["margin_mv"]) == pytest.approx(325.0, abs=2.0)


def test_command_prints_every_weight_and_the_worst(tmp_path, capsys):
    for weight, knee in ((1, 0.7), (2, 0.4), (4, 0.6)):
        write_table(tmp_path / f"crossing_tran_{weight}.txt", gates([(20e-9, 1e-9, 9e-9), (120e-9, 1e-9, 9e-9)]))
        write_table(tmp_path / f"crossing_dc_{weight}.txt", sweep(knee))
    assert crossing.main(["--folder", str(tmp_path), "--weights", "1", "2", "4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vlimit_1_v"]) == pytest.approx(0.705, abs=1e-6)
    assert float(printed["margin_2_mv"]) == pytest.approx(225.0, abs=2.0)
    assert float(printed["margin_mv"]) == pytest.approx(225.0, abs=2.0)


def test_command_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert crossing.main([]) == 2
    assert "no run folder" in capsys.readouterr().err


@pytest.mark.parametrize("name, text, message", [
    ("missing", None, "is missing"),
    ("empty", "", "is empty"),
    ("no_header", "0 1.8 0\n1e-9 1.7 0.1\n", "no header"),
    ("garbled", "time v(a) v(b)\n0 1.8 0\n1e-9 1.7\n", "line 3 is not 3 numbers"),
    ("not_a_number", "time v(a) v(b)\n0 1.8 0\n1e-9 1.7 nan\n", "line 3 is not 3 numbers"),
    ("one_point", "time v(a) v(b)\n0 1.8 0\n", "fewer than two points"),
])
def test_bad_files_fail(tmp_path, capsys, name, text, message):
    if text is not None:
        (tmp_path / "crossing_tran.txt").write_text(text)
    write_table(tmp_path / "crossing_dc.txt", sweep(0.5))
    with pytest.raises(MeasureError, match=message):
        crossing.read_table(tmp_path / "crossing_tran.txt")
    assert crossing.main(["--folder", str(tmp_path)]) == 1
    assert message.split()[0] in capsys.readouterr().err


def test_recorded_ngspice_output_is_read():
    # written by ngspice's wrdata with wr_singlescale and wr_vecnames (see the case's own header line)
    table = crossing.read_table(Path(__file__).parent / "cases" / "crossing" / "crossing_dc.txt")
    assert list(table) == ["v-sweep", "i(volimit)"]
    assert crossing.gate_limit(table) > 0
