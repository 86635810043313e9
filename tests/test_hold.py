import pytest

from checkercell.measure import hold
from checkercell.measure.tables import MeasureError
from waveforms import write_table

VDD = 1.8
PERIOD = 1e-6
EDGE = 1e-9
SPACING = 1e-9
VOLTS_PER_CODE = 1e-3
BENCH_CODES = [0, 255, 0, 64, 192, 64, 63, 191, 63, 127, 128, 127]


def clock(moment: float) -> float:
    """High from the start and for the first half of every period, 1 ns edges."""
    phase = moment % PERIOD
    if moment >= PERIOD and phase < EDGE:
        return VDD * phase / EDGE
    if phase < PERIOD / 2:
        return VDD
    if phase < PERIOD / 2 + EDGE:
        return VDD * (1 - (phase - PERIOD / 2) / EDGE)
    return 0.0


def run(codes: list[int], bumps: list[tuple[int, float, float]]) -> tuple[dict, dict]:
    """The two tables of the bench. IOUT takes each new code 2 ns after its rising edge, and each bump
    (period, centre in that period, height in LSB) adds a triangle 20 ns wide at its foot."""
    times = [index * SPACING for index in range(round(len(codes) * PERIOD / SPACING) + 1)]
    output = []
    for moment in times:
        step = min(int((moment - 2e-9) // PERIOD), len(codes) - 1) if moment > 2e-9 else 0
        value = codes[step] * VOLTS_PER_CODE
        for period, centre, height in bumps:
            value += height * VOLTS_PER_CODE * max(0.0, 1 - abs(moment - period * PERIOD - centre) / 10e-9)
        output.append(value)
    waveform = {"time": times, "v(clk)": [clock(moment) for moment in times], "v(iout)": output}
    settled = {"edge": [float(edge) for edge in range(len(codes))], "code": [float(code) for code in codes],
               "iout": [code * VOLTS_PER_CODE for code in codes]}
    return waveform, settled


# HELD OUTPUT
def test_still_output_moves_nothing():
    values = hold.figures(*run(BENCH_CODES, []))
    assert values["hold_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["hold_127_128_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_bump_while_clock_is_low_counts():
    # 2.5 LSB at 700 ns of period 1, while 255 is held and 0 arrives
    values = hold.figures(*run(BENCH_CODES, [(1, 700e-9, -2.5)]))
    assert values["hold_255_0_lsb"] == pytest.approx(2.5)
    assert values["hold_lsb"] == pytest.approx(2.5)
    assert values["hold_0_255_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3.0, 1.5), (1.5, 3.0)])
def test_worst_change_in_both_orders(first, second):
    values = hold.figures(*run(BENCH_CODES, [(3, 800e-9, first), (9, 600e-9, second)]))
    assert values["hold_64_192_lsb"] == pytest.approx(first)
    assert values["hold_127_128_lsb"] == pytest.approx(second)
    assert values["hold_lsb"] == pytest.approx(max(first, second))


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_repeated_change_keeps_its_worst(first, second):
    codes = [0, 255, 0, 255, 0]
    values = hold.figures(*run(codes, [(0, 700e-9, first), (2, 700e-9, second)]))
    assert values["hold_0_255_lsb"] == pytest.approx(max(first, second))


def test_window_runs_from_falling_to_rising_edge():
    # bumps centred 20 ns before the falling edge and 20 ns after the rising edge fall outside; a bump centred
    # 8 ns before the rising edge is inside with its peak
    outside = hold.figures(*run(BENCH_CODES, [(4, 480e-9, 5.0), (5, 20e-9, 5.0)]))
    assert outside["hold_lsb"] == pytest.approx(0.0, abs=1e-9)
    inside = hold.figures(*run(BENCH_CODES, [(4, 992e-9, 0.6)]))
    assert inside["hold_192_64_lsb"] == pytest.approx(0.6)


def test_lsb_comes_from_codes_0_and_255():
    # the settled values are scaled by 2: a bump of 2 mV is then 1 LSB
    waveform, settled = run(BENCH_CODES, [(6, 700e-9, 2.0)])
    waveform["v(iout)"] = [2 * value for value in waveform["v(iout)"]]
    settled["iout"] = [2 * value for value in settled["iout"]]
    assert hold.figures(waveform, settled)["hold_63_191_lsb"] == pytest.approx(2.0)


# BAD TABLES
def test_without_full_scale_fails():
    codes = [0, 64, 192, 64]
    with pytest.raises(MeasureError, match="must hold codes 0 and 255"):
        hold.figures(*run(codes, []))


def test_run_shorter_than_the_list_fails():
    waveform, settled = run(BENCH_CODES, [])
    cut = round(6.5 * PERIOD / SPACING)
    waveform = {name: column[:cut] for name, column in waveform.items()}
    with pytest.raises(MeasureError, match="lists 11 changes, the run holds 6 rising CLK edges"):
        hold.figures(waveform, settled)


@pytest.mark.parametrize("text, message", [
    (None, "hold_dc.txt is missing"),
    ("edge code iout\n0 0 0\n1 255\n", "line 3 is not 3 numbers"),
    ("edge code iout\n0 0 0\n2 255 0.255\n1 0 0\n", "must list the edges 0, 1, 2 ... in order"),
])
def test_bad_dc_table_fails(tmp_path, capsys, text, message):
    waveform, _ = run(BENCH_CODES, [])
    write_table(tmp_path / "hold.txt", waveform)
    if text is not None:
        (tmp_path / "hold_dc.txt").write_text(text)
    assert hold.main(["--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_wrong_columns_fail():
    waveform, settled = run(BENCH_CODES, [])
    waveform["v(out)"] = waveform.pop("v(iout)")
    with pytest.raises(MeasureError, match="hold.txt must hold time, v"):
        hold.figures(waveform, settled)


def test_command_prints_every_change(tmp_path, capsys):
    waveform, settled = run(BENCH_CODES, [(0, 900e-9, 4.0)])
    write_table(tmp_path / "hold.txt", waveform)
    write_table(tmp_path / "hold_dc.txt", settled)
    assert hold.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hold_lsb"]) == pytest.approx(4.0)
    assert len(printed) == 1 + len({(old, new) for old, new in zip(BENCH_CODES, BENCH_CODES[1:])})
