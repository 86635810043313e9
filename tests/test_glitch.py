from pathlib import Path

import pytest

from checkercell.measure import glitch
from checkercell.measure.tables import MeasureError, read_table
from waveforms import write_table

CASES = Path(__file__).parent / "cases" / "glitch"
VDD = 1.8
PERIOD = 1e-6
EDGE = 1e-9
SPACING = 0.5e-9
START = PERIOD + EDGE / 2        # 50 percent point of the rising CLK edge
LOW, HIGH = 0.127, 0.128         # settled IOUT at codes 127 and 128


def clock(moment: float) -> float:
    """High from the start, low from 500 ns and high again from 1 us, 1 ns edges."""
    if moment < PERIOD / 2 or moment > PERIOD + EDGE:
        return VDD
    if moment < PERIOD / 2 + EDGE:
        return VDD * (1 - (moment - PERIOD / 2) / EDGE)
    if moment < PERIOD:
        return 0.0
    return VDD * (moment - PERIOD) / EDGE


def run(level: float, pulses: list[tuple[float, float, float]], stop: float = 1.7e-6) -> dict[str, list[float]]:
    """IOUT held at level with triangular pulses of (centre after START, half width, height) added."""
    times = [index * SPACING for index in range(round(stop / SPACING) + 1)]
    output = []
    for moment in times:
        value = level
        for centre, half, height in pulses:
            value += height * max(0.0, 1 - abs(moment - START - centre) / half)
        output.append(value)
    return {"time": times, "v(clk)": [clock(moment) for moment in times], "v(iout)": output}


def settled(edges=(0.0, 1.0)) -> dict[str, list[float]]:
    return {"edge": list(edges), "code": [127.0 + index for index in range(len(edges))],
            "iout": [LOW + index * (HIGH - LOW) for index in range(len(edges))]}


# AREA OUTSIDE THE BAND
def test_pulse_above_the_band():
    # 10 mV high and 20 ns wide on the upper edge: 0.5 * 10 mV * 20 ns = 100 pV*s
    values = glitch.figures(run(HIGH, [(100e-9, 10e-9, 10e-3)]), settled())
    assert values["above_pvs"] == pytest.approx(100.0)
    assert values["below_pvs"] == pytest.approx(0.0, abs=1e-9)
    assert values["impulse_pvs"] == pytest.approx(100.0)


def test_pulse_below_the_band():
    # the same pulse downwards from the lower edge: 100 pV*s below
    values = glitch.figures(run(LOW, [(100e-9, 10e-9, -10e-3)]), settled())
    assert values["below_pvs"] == pytest.approx(100.0)
    assert values["above_pvs"] == pytest.approx(0.0, abs=1e-9)


def test_dip_while_the_latches_hold():
    # a dip 4 mV deep and 40 ns wide at 300 ns before the rising edge, below the old value: 80 pV*s in
    # the hold window and nothing after the edge; the same dip after the edge counts as the glitch
    held = glitch.figures(run(LOW, [(-300e-9, 20e-9, -4e-3)]), settled())
    assert held["hold_pvs"] == pytest.approx(80.0)
    assert held["impulse_pvs"] == pytest.approx(0.0, abs=1e-9)
    after = glitch.figures(run(LOW, [(300e-9, 20e-9, -4e-3)]), settled())
    assert after["hold_pvs"] == pytest.approx(0.0, abs=1e-9)
    assert after["impulse_pvs"] == pytest.approx(80.0)


def test_no_falling_edge_fails():
    table = run(LOW, [])
    # low from the start: the rising edge has no falling edge before it
    table["v(clk)"] = [0.0 if moment < PERIOD else VDD for moment in table["time"]]
    with pytest.raises(MeasureError, match="no falling CLK edge before"):
        glitch.figures(table, settled())


def test_pulse_across_the_band():
    # 4 mV deep and 40 ns wide from the upper edge: 1 mV of it lies in the band, and the 3 mV below
    # the band form a triangle 30 ns wide, 0.5 * 3 mV * 30 ns = 45 pV*s
    values = glitch.figures(run(HIGH, [(100e-9, 20e-9, -4e-3)]), settled())
    assert values["below_pvs"] == pytest.approx(45.0)
    assert values["impulse_pvs"] == pytest.approx(45.0)


def test_only_the_window_counts():
    # 100 pV*s pulses 100 ns before the edge, at 200 ns, on the end of the window at 500 ns and at
    # 600 ns: the second counts whole and the third half, 150 pV*s
    pulses = [(centre, 10e-9, 10e-3) for centre in (-100e-9, 200e-9, 500e-9, 600e-9)]
    assert glitch.figures(run(HIGH, pulses), settled())["impulse_pvs"] == pytest.approx(150.0)


def test_window_past_the_run_fails():
    with pytest.raises(MeasureError, match="is not inside the run"):
        glitch.figures(run(HIGH, [], stop=1.4e-6), settled())


# FILES AND COMMAND
def test_command_prints_pvs(tmp_path, capsys):
    # 10 mV above for 20 ns, and 11 mV down from the upper edge for 22 ns, of which 10 mV for 20 ns lie
    # below the band: 1e-10 V*s each, printed as 100 pV*s each and 200 pV*s in all
    write_table(tmp_path / "glitch.txt", run(HIGH, [(100e-9, 10e-9, 10e-3), (300e-9, 11e-9, -11e-3)]))
    write_table(tmp_path / "glitch_dc.txt", settled())
    assert glitch.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["above_pvs"]) == pytest.approx(1e-10 * 1e12, rel=1e-6)
    assert float(printed["below_pvs"]) == pytest.approx(1e-10 * 1e12, rel=1e-6)
    assert float(printed["impulse_pvs"]) == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    (None, "glitch.txt is missing"),
    ("time v(clk) v(iout)\n0 1.8 0.127\n1e-9 1.8\n", "line 3 is not 3 numbers"),
])
def test_bad_waveform_fails(tmp_path, capsys, text, message):
    if text is not None:
        (tmp_path / "glitch.txt").write_text(text)
    write_table(tmp_path / "glitch_dc.txt", settled())
    assert glitch.main(["--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("edges", [(1.0, 2.0), (0.0, 1.0, 2.0), (1.0, 0.0)])
def test_wrong_edges_fail(tmp_path, capsys, edges):
    write_table(tmp_path / "glitch.txt", run(HIGH, []))
    write_table(tmp_path / "glitch_dc.txt", settled(edges))
    assert glitch.main(["--folder", str(tmp_path)]) == 1
    assert "for edges 0 and 1" in capsys.readouterr().err


def test_recorded_tables_are_read():
    # glitch_dc.txt from a sky130 run of the bench, glitch.txt in the form ngspice's wrdata writes
    values = read_table(CASES / "glitch_dc.txt")
    assert values["code"] == [127.0, 128.0]
    with pytest.raises(MeasureError, match="no rising CLK edge"):
        glitch.figures(read_table(CASES / "glitch.txt"), values)
