import subprocess
from pathlib import Path

import pytest

from checkercell.measure import power
from checkercell.measure.tables import MeasureError, read_table
from waveforms import pwl, write_table

CASES = Path(__file__).parent / "cases" / "power"
VDD = 1.8
PERIOD = 1e-6
EDGE = 1e-9
STEP = 0.5e-9
START, STOP = PERIOD + EDGE / 2, 5 * PERIOD + EDGE / 2     # first and fifth rising CLK edge


def clock(moment: float) -> float:
    """The bench's CLK: high from the start and for the first half of each later period, 1 ns edges."""
    if moment < PERIOD / 2:
        return VDD
    points = [(0.0, 0.0), (EDGE, VDD), (PERIOD / 2, VDD), (PERIOD / 2 + EDGE, 0.0), (PERIOD, 0.0)]
    return pwl(points, moment % PERIOD)


def window(inside: float, outside: float, last: float | None = None) -> list[tuple[float, float]]:
    """A current that runs from inside to last (inside by default) between the first and the fifth
    rising CLK edge and holds outside elsewhere, changing in the last sample before each end."""
    return [(0.0, outside), (START - STEP, outside), (START, inside),
            (STOP, inside if last is None else last), (STOP + STEP, outside)]


def table(supply, outputs=None, reference=None, returned=None, stop: float = 6e-6) -> dict[str, list[float]]:
    times = [index * STEP for index in range(round(stop / STEP) + 1)]
    parts = {"supply": supply, "outputs": outputs or [(0.0, 0.0)],
             "reference": reference or [(0.0, 0.0)], "returned": returned or [(0.0, 0.0)]}
    columns = {"time": times, "v(clk)": [clock(moment) for moment in times], "v(vdd)": [VDD] * len(times)}
    columns.update({name: [pwl(points, moment) for moment in times] for name, points in parts.items()})
    return columns


# MEAN POWER
def test_constant_current():
    # 2 uA from 1.8 V is 3.6 uW
    assert power.figures(table([(0.0, 2e-6)]))["total_uw"] == pytest.approx(3.6)


def test_only_the_four_cycles_count():
    # a ramp from 0 to 2 uA in the window and 5 uA outside: 1 uA, 1.8 uW, where the whole run would give
    # 4.2 uW, four cycles from the start 3.26 uW and the first two cycles 0.9 uW. The static part is
    # the returned current at the start of the run.
    values = power.figures(table(window(0.0, 5e-6, 2e-6), window(0.6e-6, 3e-6), [(0.0, 0.08e-6)],
                                 window(0.32e-6, 0.2e-6)))
    assert values["total_uw"] == pytest.approx(1.8)
    assert values["array_uw"] == pytest.approx(1.08)
    assert values["reference_uw"] == pytest.approx(0.144)
    assert values["returned_uw"] == pytest.approx(0.576)
    assert values["returned_static_uw"] == pytest.approx(0.36)
    assert values["switching_uw"] == pytest.approx(0.216)


def test_window_starts_at_the_edge_crossing():
    # the 50 percent point of the first rising CLK edge lies half an edge past the period
    columns = table([(0.0, 1e-6)])
    edges = power.rising_edges(columns["time"], columns["v(clk)"], VDD)
    assert edges[:5] == pytest.approx([START + index * PERIOD for index in range(5)], abs=1e-15)


def test_fewer_than_five_rising_edges_fail():
    # a run that ends at 4.6 us holds the edges at 1, 2, 3 and 4 us only
    with pytest.raises(MeasureError, match="holds 4 rising CLK edges, 5 are needed"):
        power.figures(table([(0.0, 1e-6)], stop=4.6e-6))


def test_vdd_that_moves_fails():
    columns = table([(0.0, 1e-6)])
    columns["v(vdd)"][3000] = 1.01 * VDD
    with pytest.raises(MeasureError, match="VDD must be a constant positive voltage"):
        power.figures(columns)


@pytest.mark.parametrize("change", [
    lambda columns: columns.pop("returned"),
    lambda columns: columns.update({"extra": columns.pop("returned")}),
    lambda columns: columns.update({"supply": columns.pop("supply")}),
])
def test_wrong_columns_fail(change):
    columns = table([(0.0, 1e-6)])
    change(columns)
    with pytest.raises(MeasureError, match="power.txt must hold time, v"):
        power.figures(columns)


# RESISTOR BENCH IN NGSPICE
def test_resistor_bench(tmp_path, capsys):
    # 1.8 V across 10k and 40k to the outputs, 1meg to the reference and 200k to VSS: V^2 / R of each
    deck = CASES / "resistor.sp"
    (tmp_path / deck.name).write_text(deck.read_text())
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert power.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = {"array_uw": VDD ** 2 * (1 / 10e3 + 1 / 40e3) * 1e6, "reference_uw": VDD ** 2 / 1e6 * 1e6,
                "returned_uw": VDD ** 2 / 200e3 * 1e6}
    expected["total_uw"] = sum(expected.values())
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-3)
    assert float(printed["switching_uw"]) == pytest.approx(0.0, abs=1e-3 * expected["returned_uw"])


# FILES AND COMMAND
@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("", "is empty"),
    (" ".join(power.COLUMNS) + "\n0 1.8 1.8 1e-6 0 0 0\n1e-9 1.8 1.8 1e-6 0\n", "line 3 is not 7 numbers"),
])
def test_bad_files_fail(tmp_path, capsys, text, message):
    if text is not None:
        (tmp_path / "power.txt").write_text(text)
    assert power.main(["--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_command_prints_the_window_mean(tmp_path, capsys):
    # 1 uA in the window at 1.8 V
    write_table(tmp_path / "power.txt", table(window(1e-6, 5e-6)))
    assert power.main(["--folder", str(tmp_path)]) == 0
    assert "total_uw = 1.8\n" in capsys.readouterr().out


def test_recorded_header_is_read():
    # three lines of a sky130 run of benches/power.sp: the columns pass, and the run is too short
    columns = read_table(CASES / "power.txt")
    assert tuple(columns) == power.COLUMNS
    with pytest.raises(MeasureError, match="holds 0 rising CLK edges"):
        power.figures(columns)
