import math
from pathlib import Path

import pytest

from checkercell.measure import settling
from checkercell.measure.tables import MeasureError, read_table
from waveforms import pwl, write_table

CASES = Path(__file__).parent / "cases" / "settling"
VDD = 1.8
EDGE = 1e-9
SPACING = 0.5e-9
VOLTS_PER_CODE = 1e-3
BENCH_CODES = [64, 192, 192, 64, 64, 63, 191, 191, 63, 63]
LN256 = math.log(256)        # a 128 LSB step settles to 0.5 LSB after tau * ln(256)


def curve(points: list[tuple[float, float]]):
    """A function of time through (time, value) points, held flat past both ends."""
    return lambda moment: pwl(points, moment)


def exponential(tau: float):
    return lambda elapsed: math.exp(-elapsed / tau)


def run(codes: list[int], shapes: list, period: float = 1e-6) -> tuple[dict, dict]:
    """The two tables of the bench for a code at each rising CLK edge. shapes[step - 1] gives, against
    the time since the 50 percent point of that edge, the part of the step still to go; an edge that
    holds the code leaves the step before it going on."""
    targets = [code * VOLTS_PER_CODE for code in codes]
    starts = [step * period + EDGE / 2 for step in range(1, len(codes))]
    times = [index * SPACING for index in range(round((len(codes) - 0.5) * period / SPACING) + 5)]
    high = curve([(0.0, 0.0), (EDGE, VDD), (period / 2, VDD), (period / 2 + EDGE, 0.0), (period, 0.0)])
    clock, output = [], []
    for moment in times:
        clock.append(VDD if moment < period / 2 else high(moment % period))
        # the last step that changed the code goes on settling while the code is held
        steps = [step for step in range(1, len(codes))
                 if starts[step - 1] <= moment and codes[step] != codes[step - 1]]
        if not steps:
            output.append(targets[0])
        else:
            step = steps[-1]
            left = shapes[step - 1](moment - starts[step - 1])
            output.append(targets[step] - (targets[step] - targets[step - 1]) * left)
    waveform = {"time": times, "v(clk)": clock, "v(iout)": output}
    settled = {"edge": [float(edge) for edge in range(len(codes))], "code": [float(code) for code in codes],
               "iout": targets}
    return waveform, settled


def by_direction(codes: list[int], up: float, down: float, binary: float = 20e-9) -> list:
    """Exponential steps: the half-scale steps with tau up or down, every other step with tau binary."""
    shapes = []
    for earlier, later in zip(codes, codes[1:]):
        if {earlier, later} == {64, 192}:
            shapes.append(exponential(up if later > earlier else down))
        else:
            shapes.append(exponential(binary))
    return shapes


def command(folder, waveform, settled, capsys) -> dict[str, str]:
    write_table(folder / "settling.txt", waveform)
    write_table(folder / "settling_dc.txt", settled)
    assert settling.main(["--folder", str(folder)]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# IDEAL RC STEPS
def test_rc_steps_up_and_down():
    # tau 50 ns in every step: 50 ns * ln(256) = 277.26 ns, within one sample spacing of 0.5 ns
    values = settling.figures(*run(BENCH_CODES, [exponential(50e-9)] * 9))
    for name in ("settle_up_ns", "settle_down_ns", "binary_settle_up_ns", "binary_settle_down_ns"):
        assert values[name] == pytest.approx(50 * LN256, abs=0.5)


@pytest.mark.parametrize("codes", [BENCH_CODES, [192, 64, 64, 192, 192, 191, 63, 63, 191, 191]])
def test_worse_direction_in_both_orders(codes):
    # up with tau 40 ns gives 221.8 ns and down with 60 ns gives 332.7 ns, taken whichever comes first
    values = settling.figures(*run(codes, by_direction(codes, 40e-9, 60e-9)))
    assert values["settle_up_ns"] == pytest.approx(40 * LN256, abs=0.5)
    assert values["settle_down_ns"] == pytest.approx(60 * LN256, abs=0.5)
    assert values["settle_ns"] == values["settle_down_ns"]


def test_binary_pair_is_measured_apart():
    # half-scale steps with tau 50 ns (277.3 ns), the steps 63 to 191 and back with 70 ns (388.2 ns)
    values = settling.figures(*run(BENCH_CODES, by_direction(BENCH_CODES, 50e-9, 50e-9, binary=70e-9)))
    assert values["settle_ns"] == pytest.approx(50 * LN256, abs=0.5)
    assert values["binary_settle_ns"] == pytest.approx(70 * LN256, abs=0.5)


# BAND AND WINDOW
def test_entering_the_band_for_good_at_499_ns(tmp_path, capsys):
    # inside from 100 ns, out again at 300 ns, and back through the band edge at 1/256 of the step at 499 ns
    late = curve([(0.0, 1.0), (100e-9, 0.0), (300e-9, 0.0), (400e-9, 3 / 256), (499e-9, 1 / 256), (550e-9, 0.0)])
    shapes = by_direction(BENCH_CODES, 20e-9, 20e-9)
    shapes[0] = late
    printed = command(tmp_path, *run(BENCH_CODES, shapes), capsys)
    assert float(printed["settle_ns"]) == pytest.approx(499.0, abs=0.01)
    assert float(printed["settle_ns"]) < 500.0


@pytest.mark.parametrize("period, leave", [(1e-6, 950e-9), (2e-6, 1900e-9)])
def test_leaving_the_band_before_the_next_rising_edge(tmp_path, capsys, period, leave):
    # inside from 100 ns, then 3/256 of the step off from leave until past the next rising edge: unsettled
    wander = curve([(0.0, 1.0), (100e-9, 0.0), (leave - 50e-9, 0.0), (leave, 3 / 256)])
    shapes = by_direction(BENCH_CODES, 20e-9, 20e-9)
    shapes[2] = wander
    printed = command(tmp_path, *run(BENCH_CODES, shapes, period), capsys)
    assert printed["settle_ns"] == "1000"
    assert printed["settle_down_ns"] == "1000"


def test_excursion_after_the_falling_edge_counts():
    # in the band from 99.61 ns, then a kick at the falling edge: 3/256 of the
    # step at 560 ns falling to 0 at 660 ns meets the band edge of 1/256 at 560 + 100 * 2/3 = 626.67 ns
    kicked = curve([(0.0, 1.0), (100e-9, 0.0), (520e-9, 0.0), (560e-9, 3 / 256), (660e-9, 0.0)])
    shapes = by_direction(BENCH_CODES, 20e-9, 20e-9)
    shapes[0] = kicked
    values = settling.figures(*run(BENCH_CODES, shapes))
    assert values["settle_up_ns"] == pytest.approx(560 + 100 * 2 / 3, abs=0.01)


def test_excursion_after_the_next_rising_edge_is_ignored():
    # a straight fall over 100 ns meets the band at 255/256 of it, 99.61 ns; the held code is then moved
    # off the band just after the next rising edge, which belongs to the next window
    ramp = curve([(0.0, 1.0), (100e-9, 0.0)])
    shapes = by_direction(BENCH_CODES, 20e-9, 20e-9)
    shapes[0] = ramp
    waveform, settled = run(BENCH_CODES, shapes)
    for index, moment in enumerate(waveform["time"]):
        if 2e-6 + 20e-9 <= moment <= 2e-6 + 60e-9:
            waveform["v(iout)"][index] += 3 / 256 * 0.128
    values = settling.figures(waveform, settled)
    assert values["settle_up_ns"] == pytest.approx(100 * 255 / 256, abs=0.01)


# BAD TABLES
def test_one_direction_missing_fails():
    codes = [64, 192, 192, 63, 63, 191, 191, 63, 63]
    with pytest.raises(MeasureError, match="lacks a step 64 to 192 in both directions"):
        settling.figures(*run(codes, [exponential(20e-9)] * 8))


@pytest.mark.parametrize("codes, edge", [([64, 192, 64, 64, 63, 191, 191, 63, 63], 1),
                                         ([64, 192, 192, 64, 64, 63, 191, 191, 63], 8)])
def test_code_not_held_fails(codes, edge):
    # a measured step whose code changes at the next edge, or that is the last edge of the run
    with pytest.raises(MeasureError, match=f"edge {edge} is measured, so its code must be held"):
        settling.figures(*run(codes, [exponential(20e-9)] * (len(codes) - 1)))


def test_wrong_columns_fail():
    waveform, settled = run(BENCH_CODES, [exponential(20e-9)] * 9)
    waveform["v(out)"] = waveform.pop("v(iout)")
    with pytest.raises(MeasureError, match="settling.txt must hold time, v"):
        settling.figures(waveform, settled)


@pytest.mark.parametrize("text, message", [
    (None, "settling_dc.txt is missing"),
    ("edge code iout\n0 64 0.064\n1 192\n", "line 3 is not 3 numbers"),
    ("edge code iout\n0 64 0.064\n2 192 0.192\n1 192 0.192\n3 64 0.064\n4 64 0.064\n5 63 0.063\n"
     "6 191 0.191\n7 191 0.191\n8 63 0.063\n9 63 0.063\n",
     "must list the edges 0, 1, 2 ... in order"),
])
def test_bad_dc_table_fails(tmp_path, capsys, text, message):
    waveform, _ = run(BENCH_CODES, [exponential(20e-9)] * 9)
    write_table(tmp_path / "settling.txt", waveform)
    if text is not None:
        (tmp_path / "settling_dc.txt").write_text(text)
    assert settling.main(["--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_recorded_tables_are_read():
    # settling_dc.txt from a sky130 run of the bench, settling.txt in the form ngspice's wrdata writes
    settled = read_table(CASES / "settling_dc.txt")
    assert settled["code"] == [float(code) for code in BENCH_CODES]
    waveform = read_table(CASES / "settling.txt")
    with pytest.raises(MeasureError, match="lists 9 steps, the run holds 0 rising CLK edges"):
        settling.figures(waveform, settled)
