import re
import subprocess
from pathlib import Path

import pytest

from checkercell.measure import compliance, linearity
from checkercell.measure.tables import MeasureError, read_table

BENCH = Path(__file__).resolve().parents[1] / "benches" / "linearity.sp"

UNIT = 10e-9


def ramp(errors: dict[int, float] | None = None, offset: float = 0.0) -> list[float]:
    """Currents of an ideal DAC, with errors in LSB added to single codes."""
    errors = errors or {}
    return [offset + (code + errors.get(code, 0.0)) * UNIT for code in range(256)]


def write_sweep(path, currents, codes=None):
    """A table as the bench writes it: sweep step, code and current, one line a step."""
    codes = list(range(len(currents))) if codes is None else codes
    lines = ["v-sweep v(cv) i(vout)"] + [f"{step:.10e} {code:.10e} {current:.10e}"
                                          for step, (code, current) in enumerate(zip(codes, currents))]
    path.write_text("\n".join(lines) + "\n")


def walk() -> list[int]:
    """The bench's order of codes: the binary part along a Gray code, backwards in every odd group of eight."""
    gray = [0, 1, 3, 2, 6, 7, 5, 4]
    return [8 * unary + gray[step if unary % 2 == 0 else 7 - step] for unary in range(32) for step in range(8)]


# LINEARITY
def test_ideal_ramp():
    values = linearity.figures(ramp(offset=1e-12))
    for name in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb"):
        assert values[name] == pytest.approx(0.0, abs=1e-9)
    assert values["full_scale_ua"] == pytest.approx(2.55 + 1e-6)
    assert values["monotonic"] == 1.0


def test_single_step_error():
    # every code from 128 up carries 0.3 LSB more: the end-point line tilts by 0.3 / 255 LSB a code
    currents = [code * UNIT + (0.3 * UNIT if code >= 128 else 0.0) for code in range(256)]
    values = linearity.figures(currents)
    lsb = 255.3 / 255
    assert values["dnl_max_lsb"] == pytest.approx(1.3 / lsb - 1)
    assert values["dnl_min_lsb"] == pytest.approx(1 / lsb - 1)
    assert values["inl_min_lsb"] == pytest.approx(127 / lsb - 127)
    assert values["inl_max_lsb"] == pytest.approx(128.3 / lsb - 128)


def test_bow():
    # a parabola of 0.8 LSB at mid-scale over the end-point line
    currents = [(code + 0.8 * 4 * code * (255 - code) / 255 ** 2) * UNIT for code in range(256)]
    values = linearity.figures(currents)
    assert values["inl_max_lsb"] == pytest.approx(0.8 * 4 * 127 * 128 / 255 ** 2)
    assert values["inl_min_lsb"] == pytest.approx(0.0, abs=1e-12)


def test_non_monotonic_step():
    values = linearity.figures(ramp({100: -1.2}))
    assert values["monotonic"] == 0.0
    assert values["dnl_min_lsb"] == pytest.approx(-1.2)
    assert values["dnl_max_lsb"] == pytest.approx(1.2)


@pytest.mark.parametrize("low, high", [(60, 200), (200, 60)])
def test_worst_in_both_orders(low, high):
    values = linearity.figures(ramp({low: -0.45, high: 0.3}))
    assert values["inl_min_lsb"] == pytest.approx(-0.45)
    assert values["inl_max_lsb"] == pytest.approx(0.3)
    assert values["dnl_min_lsb"] == pytest.approx(-0.45)
    assert values["dnl_max_lsb"] == pytest.approx(0.45)


@pytest.mark.parametrize("error, expected", [(0.501, 0.501), (0.499, 0.499)])
def test_dnl_either_side_of_half_an_lsb(error, expected):
    # a step raised at code 50 and lowered back at 51 keeps the end points, so the LSB stays exact
    assert linearity.figures(ramp({50: error}))["dnl_max_lsb"] == pytest.approx(expected)


def test_wrong_code_count_fails():
    with pytest.raises(MeasureError, match="expected 256 codes, got 255"):
        linearity.figures(ramp()[:255])


def test_flat_output_fails():
    with pytest.raises(MeasureError, match="is not above code 0"):
        linearity.figures([UNIT] * 256)


def test_command_reads_the_sweep(tmp_path, capsys):
    write_sweep(tmp_path / "linearity.txt", ramp({128: 0.25}))
    assert linearity.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.25, abs=1e-5)
    assert float(printed["monotonic"]) == 1.0


def test_walk_switches_one_cell_a_step():
    # the order itself: every code once, and each step moves one binary bit or the unary count alone
    order = walk()
    assert sorted(order) == list(range(256))
    for earlier, later in zip(order, order[1:]):
        binary = bin((earlier ^ later) & 7).count("1")
        unary = abs(later // 8 - earlier // 8)
        assert (binary, unary) in ((1, 0), (0, 1))


def test_command_sorts_the_walk_by_code(tmp_path, capsys):
    # the bench writes the codes in walk order; the figures must come out as for counting order
    currents = ramp({128: 0.25, 37: -0.1})
    order = walk()
    write_sweep(tmp_path / "linearity.txt", [currents[code] for code in order], order)
    assert linearity.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = linearity.figures(currents)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, abs=1e-5)


def test_bench_writes_the_code_it_drives(tmp_path):
    # the bench's own decode, run by ngspice without the block: at every step the written code must be
    # the one on D[7:0], every code must come once, and the order must be the walk
    deck = BENCH.read_text().replace("{vdd}", "1.8").replace("{rload}", "100k")
    deck = re.sub(r"^(xdut|asolver|\.model solver_bridge) .*$", "", deck, flags=re.M)
    deck = deck.replace("wrdata linearity.txt v(cv) i(vout)",
                        "wrdata bits.txt v(cv) " + " ".join(f"v(d{bit})" for bit in range(8)))
    deck = deck.replace("* LOADS", "* LOADS\nriout iout 0 1\nrioutb ioutb 0 1")
    (tmp_path / "bits.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "bits.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    table = read_table(tmp_path / "bits.txt")
    written = [round(code) for code in table["v(cv)"]]
    driven = [sum((1 << bit) for bit in range(8) if table[f"v(d{bit})"][step] > 0.9) for step in range(len(written))]
    assert written == driven
    assert written == walk()


@pytest.mark.parametrize("codes, message", [
    ([code + 0.5 for code in range(256)], "not a whole number"),
    (list(range(1, 257)), "each of the codes 0 to 255 once; missing [0]"),
    ([0] + list(range(255)), "holds code 0 twice"),
])
def test_command_refuses_a_wrong_sweep(tmp_path, capsys, codes, message):
    write_sweep(tmp_path / "linearity.txt", ramp(), codes)
    assert linearity.main(["--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("", "is empty"),
                                           ("v-sweep v(cv) i(vout)\n0 0 0\n1 1 x\n", "line 3"),
                                           ("v-sweep i(vout)\n0 0\n1 1e-8\n", "the sweep step, the code and one current")])
def test_command_fails_on_a_bad_file(tmp_path, capsys, text, message):
    if text is not None:
        (tmp_path / "linearity.txt").write_text(text)
    assert linearity.main(["--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


# COMPLIANCE
def test_drift_against_a_resistor():
    # a full-scale source of 2.55 uA in parallel with 1 / 20 MOhm loses 50 nA at 1 V: 5 LSB
    voltages = [step * 0.01 for step in range(101)]
    currents = [2.55e-6 - voltage / 20e6 for voltage in voltages]
    assert compliance.drift_lsb(voltages, currents, 1.0) == pytest.approx(5.0)


@pytest.mark.parametrize("bump", [0.3, -0.3])
def test_drift_takes_largest_and_least_in_either_sense(bump):
    voltages = [step * 0.1 for step in range(11)]
    currents = [2.55e-6] * 11
    currents[5] += bump * 1e-8
    assert compliance.drift_lsb(voltages, currents, 1.0) == pytest.approx(0.3)


def test_drift_just_past_half_an_lsb():
    voltages = [0.0, 0.5, 1.0]
    assert compliance.drift_lsb(voltages, [2.55e-6, 2.55e-6, 2.55e-6 - 0.501e-8], 1.0) == pytest.approx(0.501)


@pytest.mark.parametrize("voltages, currents, message", [
    ([0.1, 0.5], [1e-6, 1e-6], "must rise from 0 V"),
    ([0.0, 0.0], [1e-6, 1e-6], "must rise from 0 V"),
    ([0.0, 0.5], [0.0, 1e-6], "carries 0 A at 0 V"),
])
def test_drift_refuses_a_bad_sweep(voltages, currents, message):
    with pytest.raises(MeasureError, match=message):
        compliance.drift_lsb(voltages, currents, 0.5)


def test_drift_refuses_a_short_sweep():
    # a sweep that stops 10 mV short of the output range would leave its top end unjudged
    with pytest.raises(MeasureError, match="ends at 0.99 V, short of 1 V"):
        compliance.drift_lsb([0.0, 0.5, 0.99], [2.55e-6] * 3, 1.0)
    assert compliance.drift_lsb([0.0, 0.5, 1.0], [2.55e-6] * 3, 1.0) == 0.0


def test_compliance_command(tmp_path, capsys):
    lines = ["v-sweep current"] + [f"{step * 0.01:.4e} {2.55e-6 - step * 1e-11:.10e}" for step in range(101)]
    (tmp_path / "compliance.txt").write_text("\n".join(lines) + "\n")
    assert compliance.main(["--folder", str(tmp_path), "--top", "1.0"]) == 0
    assert capsys.readouterr().out.strip() == "fs_drift_lsb = 0.1"
    assert compliance.main(["--folder", str(tmp_path), "--top", "1.5"]) == 1
    (tmp_path / "compliance.txt").write_text("v-sweep a b\n0 1 2\n0.1 1 2\n")
    assert compliance.main(["--folder", str(tmp_path), "--top", "0.1"]) == 1


def test_compliance_command_needs_the_range(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VOUT_MAX", raising=False)
    (tmp_path / "compliance.txt").write_text("v-sweep current\n0 2.55e-6\n1 2.55e-6\n")
    assert compliance.main(["--folder", str(tmp_path)]) == 1
    assert "no top of the output range" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VOUT_MAX", "1.0")
    assert compliance.main(["--folder", str(tmp_path)]) == 0
