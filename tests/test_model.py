import json
import math

import numpy as np
import pytest

from checkercell.model import allowance, field, linearity, study
from checkercell.model.field import Field
from checkercell.model.linearity import ModelError


# INL ARITHMETIC
def test_single_step_error_by_hand():
    # four cells of 2 LSB, the third 50 % high: full scale 9 units over 8 LSB, so one LSB is 0.5625 units
    currents = [1.0, 1.0, 1.5, 1.0]
    assert linearity.inl(currents, 2) == pytest.approx([0, -2 / 9, -4 / 9, 2 / 9, 0])
    assert linearity.dnl(currents, 2) == pytest.approx([-2 / 9, -2 / 9, 2 / 3, -2 / 9])
    assert linearity.worst_inl(currents, 2) == pytest.approx(4 / 9)


def test_bow_by_hand():
    # currents rising by 0.1 a cell and averaging 1: the outputs sag below the end-point line
    currents = [0.85, 0.95, 1.05, 1.15]
    assert linearity.inl(currents, 1) == pytest.approx([0, -0.15, -0.2, -0.15, 0])
    assert linearity.dnl(currents, 1) == pytest.approx([-0.15, -0.05, 0.05, 0.15])


def test_scale_of_currents_does_not_matter():
    currents = np.array([1.0, 1.02, 0.97, 1.01])
    assert linearity.inl(80e-9 * currents, 8) == pytest.approx(linearity.inl(currents, 8))


def test_rows_of_draws_are_independent():
    both = linearity.inl([[1.0, 1.0, 1.5, 1.0], [0.85, 0.95, 1.05, 1.15]], 2)
    assert both[0] == pytest.approx(linearity.inl([1.0, 1.0, 1.5, 1.0], 2))
    assert both[1] == pytest.approx(linearity.inl([0.85, 0.95, 1.05, 1.15], 2))


@pytest.mark.parametrize("values", [[0.1, -0.4], [-0.4, 0.1]])
def test_worst_takes_the_greatest_magnitude_in_either_order(values):
    assert linearity.worst(values) == pytest.approx(0.4)


@pytest.mark.parametrize("currents", [[], [1.0, math.nan], [1.0, math.inf], [1.0, -1.0], [0.0, 0.0]])
def test_garbled_currents_fail(currents):
    with pytest.raises(ModelError):
        linearity.inl(currents, 8)


def test_a_cell_of_no_weight_fails():
    with pytest.raises(ModelError):
        linearity.inl([1.0, 1.0], 0)


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        linearity.worst([])


# FIELDS
def test_right_side_down_falls_from_the_feed():
    errors = field.graded(Field("right_down", 0.005), 2, 64)
    assert errors[:, 0] == pytest.approx([0, 0])
    assert errors[:, -1] == pytest.approx([-0.005, -0.005])
    assert np.all(np.diff(errors[0]) < 0)
    # a line fed from one end drops fastest near the feed
    assert errors[0, 0] - errors[0, 10] > errors[0, 50] - errors[0, 60]


def test_left_side_down_is_the_mirror_image():
    right = field.graded(Field("right_down", 0.005), 2, 64)
    left = field.graded(Field("left_down", 0.005), 2, 64)
    assert left == pytest.approx(right[:, ::-1])


def test_bowl_is_symmetrical():
    errors = field.graded(Field("bowl", 0.005), 6, 8)
    assert errors == pytest.approx(errors[::-1, ::-1])
    assert errors == pytest.approx(errors[:, ::-1])
    assert errors[2:4, 3:5].max() > errors[:, 0].max()


@pytest.mark.parametrize("direction", field.DIRECTIONS)
def test_linear_gradient_spans_end_to_end(direction):
    errors = field.linear(direction, 0.05, 6, 8)
    assert errors.max() - errors.min() == pytest.approx(0.05)
    assert errors.max() == pytest.approx(0.025)


def test_linear_gradient_directions():
    assert field.linear("rows", 0.05, 6, 8)[0] == pytest.approx(np.linspace(-0.025, 0.025, 8))
    assert field.linear("columns", 0.05, 6, 8)[:, 0] == pytest.approx(np.linspace(-0.025, 0.025, 6))
    diagonal = field.linear("diagonal", 0.05, 6, 8)
    assert diagonal[0, 1] == pytest.approx(diagonal[1, 0])


@pytest.mark.parametrize("arguments", [("sideways", 0.05, 6, 8), ("columns", 0.05, 1, 8), ("rows", 0.05, 6, 1)])
def test_bad_gradient_fails(arguments):
    with pytest.raises(ModelError):
        field.linear(*arguments)


def test_unknown_shape_fails():
    with pytest.raises(ModelError):
        Field("tilted", 0.005)


def test_draws_repeat_with_the_seed():
    chosen = Field("none", 0.0, 0.008, 0.006, 0.125, seed=7)
    assert np.array_equal(field.draw(chosen, 2, 64, 5), field.draw(chosen, 2, 64, 5))
    assert not np.array_equal(field.draw(chosen, 2, 64, 5), field.draw(Field("none", 0.0, 0.008, 0.006, 0.125, 8), 2, 64, 5))


def test_random_parts_have_their_sigmas():
    white = field.draw(Field("none", 0.0, 0.01, 0.0, seed=1), 2, 64, 2000)
    assert white.std() == pytest.approx(0.01, rel=0.02)
    smooth = field.draw(Field("none", 0.0, 0.0, 0.01, 0.125, seed=2), 2, 64, 2000)
    assert smooth.std() == pytest.approx(0.01, rel=0.05)
    near = np.corrcoef(smooth[:, 0, 10], smooth[:, 0, 11])[0, 1]
    far = np.corrcoef(smooth[:, 0, 10], smooth[:, 0, 50])[0, 1]
    assert near > 0.9 and abs(far) < 0.1


def test_slot_errors_follow_the_positions():
    grid = np.arange(12.0).reshape(3, 4)
    assert field.slot_errors(grid, [(2, 3), (0, 0), (1, 2)]) == pytest.approx([11, 0, 6])


@pytest.mark.parametrize("positions", [[(3, 0)], [(0, -1)], [], [(1, 2, 3)]])
def test_slot_outside_the_grid_fails(positions):
    with pytest.raises(ModelError):
        field.slot_errors(np.zeros((3, 4)), positions)


# DISTRIBUTIONS
def test_distributions_lean_the_way_they_are_named():
    right = field.graded(study.DISTRIBUTIONS["a"].field, 2, 64)
    left = field.graded(study.DISTRIBUTIONS["c"].field, 2, 64)
    assert right[0, -1] < right[0, 0] and left[0, 0] < left[0, -1]
    assert -right.min() * study.WEIGHT == pytest.approx(0.04)
    assert study.DISTRIBUTIONS["b"].field.shape == "bowl"
    assert len({item.field.seed for item in study.DISTRIBUTIONS.values()}) == len(study.DISTRIBUTIONS)


def test_apart_in_both_orders():
    low, high = np.full(50, 0.3) + np.linspace(0, 0.01, 50), np.full(50, 0.6)
    assert study.apart(low, high) and not study.apart(high, low)
    assert study.ranking({"symmetric": high, "segmented_antisymmetric": low}) == "S < C"
    assert study.ranking({"segmented_antisymmetric": low, "symmetric": high}) == "S < C"
    assert study.ranking({"symmetric": low, "segmented_antisymmetric": low.copy()}) in ("C = S", "S = C")


# STUDY AND NOTE
def note(tmp_path, text):
    path = tmp_path / "sequences.md"
    path.write_text(text)
    return path


def test_study_writes_between_the_markers(tmp_path, capsys):
    path = note(tmp_path, f"# Head\n\nKept.\n\n{study.BEGIN}\nstale line\n{study.END}\n\nTail.\n")
    assert study.main(["--note", str(path), "--draws", "200"]) == 0
    text = path.read_text()
    assert text.startswith("# Head\n\nKept.\n\n" + study.BEGIN) and text.endswith(study.END + "\n\nTail.\n")
    assert "stale line" not in text
    for part in ("The paper's array", "trimdac8 as built", "Unit-mismatch allowance", "6.125 %", "sg13g2"):
        assert part in text
    assert capsys.readouterr().out.startswith(study.BEGIN)

    # a second run leaves the note as it was
    assert study.main(["--note", str(path), "--draws", "200"]) == 0
    assert path.read_text() == text


@pytest.mark.parametrize("text", ["no markers\n", f"{study.BEGIN}\n", f"{study.END}\n{study.BEGIN}\n",
                                  f"{study.BEGIN}\n{study.BEGIN}\n{study.END}\n"])
def test_study_fails_without_its_markers(tmp_path, text):
    path = note(tmp_path, text)
    assert study.main(["--note", str(path), "--draws", "200"]) == 1
    assert path.read_text() == text


def test_study_fails_without_its_note(tmp_path):
    assert study.main(["--note", str(tmp_path / "missing.md"), "--draws", "200"]) == 1


def test_study_takes_at_least_200_draws(tmp_path):
    assert study.main(["--note", str(note(tmp_path, f"{study.BEGIN}\n{study.END}\n")), "--draws", "199"]) == 1


def test_orders_of_the_paper_array_hold_127_distinct_cells():
    found, _ = study.arrays()
    for array in found:
        for order in array.orders.values():
            assert len(set(order)) == len(order) in (31, 127)


# ALLOWANCE
def test_closed_forms():
    assert allowance.unit(8) == pytest.approx(0.0625)
    assert allowance.carry((1, 2, 4), 8) == pytest.approx(0.5 / 15)
    assert allowance.unit_endpoint(8, 1023) == pytest.approx(0.0625 / (1 - 0.5 / 1023))
    assert allowance.unit(8) < allowance.unit_endpoint(8, 1023) < allowance.unit_endpoint(8, 255)


def dac(unary, binary=None):
    unary = np.array([unary], dtype=float)
    binary = binary or {1: 1.0, 2: 2.0, 4: 4.0}
    return allowance.codes(unary, {weight: np.array([value]) for weight, value in binary.items()})


def test_nominal_dac_is_a_staircase():
    assert dac([8.0] * 31)[0] == pytest.approx(np.arange(256))
    assert allowance.worst_dnl(dac([8.0] * 31))[0] == pytest.approx(0)


def test_unit_allowance_meets_the_limit_with_the_end_point_lsb():
    error = allowance.unit_endpoint(8, 255)
    low = [8.0] * 31
    low[12] = 8 * (1 - error)
    assert allowance.worst_dnl(dac(low))[0] == pytest.approx(0.5, abs=1e-9)
    low[12] = 8 * (1 - 1.01 * error)
    assert allowance.worst_dnl(dac(low))[0] > 0.5
    high = [8.0] * 31
    high[12] = 8 * (1 + error)
    assert allowance.worst_dnl(dac(high))[0] < 0.5


def test_carry_allowance_meets_the_limit():
    error = allowance.carry((1, 2, 4), 8)
    unary = [8.0] * 31
    unary[0] = 8 * (1 + error)
    outputs = dac(unary, {1: 1 - error, 2: 2 * (1 - error), 4: 4 * (1 - error)})[0]
    assert outputs[8] - outputs[7] - 1 == pytest.approx(0.5)


@pytest.mark.parametrize("position", [3, 27])
def test_worst_dnl_finds_the_step_early_or_late(position):
    unary = [8.0] * 31
    unary[position] = 8.4
    unary[30 - position] = 7.8
    # the high source makes a step of 1.4 LSB, and full scale is 255.2 LSB
    assert allowance.worst_dnl(dac(unary))[0] == pytest.approx(1.4 * 255 / 255.2 - 1)


def test_binary_weights_must_be_binary():
    with pytest.raises(ModelError):
        allowance.codes(np.ones((1, 3)), {1: np.ones(1), 4: np.ones(1)})


def test_carry_sigma_by_hand():
    assert allowance.carry_sigma({8: 0.01, 4: 0.01, 2: 0.01, 1: 0.01}) == pytest.approx(math.sqrt(85) * 0.01)


def test_sample_repeats_with_its_seed_and_is_zero_without_mismatch():
    sigmas = {8: 0.007, 4: 0.0056, 2: 0.0036, 1: 0.0028}
    first = allowance.sample(sigmas, 31, 8, 50, 3)
    assert np.array_equal(first, allowance.sample(sigmas, 31, 8, 50, 3))
    assert allowance.sample({8: 0.0, 4: 0.0, 2: 0.0, 1: 0.0}, 31, 8, 5, 3) == pytest.approx(0)


def characterisation(folder, kit, content):
    path = folder / f"unit_source_{kit}.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return folder


def test_sigmas_read_the_characterisation(tmp_path):
    content = {"mismatch": {"weights": {"8": {"source_sigma_pct": 0.7}, "1": {"source_sigma_pct": 0.28}},
                            "unary_by_corner": {"tt": {"source_sigma_pct": 0.7}}}}
    found = allowance.sigmas("sky130", characterisation(tmp_path, "sky130", content))
    assert found == {"weights": {8: pytest.approx(0.007), 1: pytest.approx(0.0028)}, "corners": {"tt": pytest.approx(0.007)}}


@pytest.mark.parametrize("content", ["{not json", {"mismatch": {}},
                                     {"mismatch": {"weights": {"8": {"source_sigma_pct": -1}}, "unary_by_corner": {}}},
                                     {"mismatch": {"weights": {"8": {"source_sigma_pct": "x"}}, "unary_by_corner": {}}}])
def test_garbled_characterisation_fails(tmp_path, content):
    with pytest.raises(ModelError):
        allowance.sigmas("sky130", characterisation(tmp_path, "sky130", content))


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(ModelError):
        allowance.sigmas("nokit", tmp_path)
