import copy
import importlib
import json
import math

import pytest

from checkercell import characterise, kits
from checkercell.characterise import CharacteriseError
from checkercell.sizing import WEIGHTS, source_geometry

LSB = 10e-9                 # A, the characterised unit current
CASES = characterise.ROOT / "tests" / "cases" / "characterise"

# Square-law K'/n in A/V2, the slope of sqrt(Id) against Vsg of the unary source between 80 and 320 nA at tt.
# A reading of the SKY130 model card at this bias gives about 60 uA/V2.
KPRIME_OVER_N = {"sky130": 59e-6, "sg13g2": 82e-6}


def kit_module(name):
    return importlib.import_module(f"checkercell.kits.{name}")


def results(name):
    path = characterise.RESULTS / f"unit_source_{name}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run {characterise.COMMAND}")
    return json.loads(path.read_text())


# PARSER
def test_good_log_gives_every_value_in_order():
    values = characterise.read_log(CASES / "corner_good.out", characterise.CORNER_NAMES)
    assert list(values) == list(characterise.CORNER_NAMES)
    assert values["compliance"] == pytest.approx(1.44105)
    assert values["current_8"] == pytest.approx(80.00779e-9)


@pytest.mark.parametrize("case, message", [
    ("corner_missing.out", "no value printed for compliance"),
    ("corner_garbled.out", "gm_over_id is not a number"),
    ("corner_error.out", "ngspice reported 'Error: measure  compliance"),
    ("empty.out", "the log is empty"),
])
def test_bad_log_raises(case, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_log(CASES / case, characterise.CORNER_NAMES)


def test_missing_log_raises(tmp_path):
    with pytest.raises(CharacteriseError, match="does not exist"):
        characterise.read_log(tmp_path / "corner.log", characterise.CORNER_NAMES)


@pytest.mark.parametrize("text", ["gm_over_id = nan\n", "gm_over_id = inf\n"])
def test_value_that_is_not_finite_raises(text):
    with pytest.raises(CharacteriseError, match="gm_over_id is"):
        characterise.parse_log(text, ["gm_over_id"])


def test_value_printed_twice_differently_raises():
    with pytest.raises(CharacteriseError, match="printed twice"):
        characterise.parse_log("compliance = 1.0\ncompliance = 1.1\n", ["compliance"])


def test_unknown_kit_fails(capsys):
    with pytest.raises(kits.KitError):
        kits.load("nokit")
    assert characterise.main(["--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


# MISMATCH ARITHMETIC
def test_pair_deviation_is_difference_over_mean():
    deviations = characterise.pair_deviations([101.0, 99.0, 50.0, 50.5])
    assert deviations == pytest.approx([0.02, -0.5 / 50.25])


@pytest.mark.parametrize("currents, message", [
    ([1.0, 1.0, 1.0], "cannot be paired"),
    ([1.0, 0.0], "no current"),
])
def test_bad_currents_raise(currents, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.pair_deviations(currents)


def test_mismatch_figures_of_known_pairs():
    # Twenty pairs at +2 and -2 percent in turn, so the sample sigma of a pair is 2 sqrt(20/19) percent.
    currents = [101.0, 99.0, 99.0, 101.0] * 10
    figures = characterise.mismatch_figures(8, [currents])
    assert figures["pairs"] == 20
    assert figures["pair_sigma_pct"] == pytest.approx(2.0 * math.sqrt(20 / 19))
    assert figures["source_sigma_pct"] == pytest.approx(figures["pair_sigma_pct"] / math.sqrt(2))
    assert figures["lsb_sigma_pct"] == pytest.approx(figures["source_sigma_pct"] * math.sqrt(8))


# PICKS
@pytest.mark.parametrize("top, bottom", [(0.30, 0.18), (0.18, 0.30)])
def test_least_overdrive_in_both_orders(top, bottom):
    assert characterise.least_overdrive({"overdrive_top_v": top, "overdrive_bottom_v": bottom}) == 0.18


@pytest.mark.parametrize("errors", [{"4": 2.0, "2": -3.0, "1": 1.0}, {"4": 1.0, "2": 2.0, "1": -3.0},
                                    {"4": -3.0, "2": 2.0, "1": 1.0}])
def test_worst_ratio_error_in_every_order(errors):
    assert characterise.worst_ratio_error(errors) == -3.0


# BUDGETS
def passing_inputs(name):
    kit = kit_module(name)
    geometry = {str(weight): {"source": {"width_um": 1.0}} for weight in WEIGHTS}
    mismatch = {"8": {"source_sigma_pct": 0.7}}
    corners = {name: {"overdrive_top_v": 0.25, "overdrive_bottom_v": 0.20, "compliance_v": 1.2, "drift_lsb": 0.1}
               for name in characterise.HEADROOM_CORNERS}
    for name in characterise.MISMATCH_CORNERS:
        corners.setdefault(name, {})["unary_sigma_pct"] = 0.7
    return kit, geometry, mismatch, corners, 0.6, 2


def verdicts(kit, geometry, mismatch, corners, vout_max, devices):
    rows = characterise.budget(kit, geometry, mismatch, corners, vout_max, devices)
    return {row["figure"]: row["met"] for row in rows}


@pytest.mark.parametrize("name", kits.KITS)
def test_passing_inputs_meet_every_budget(name):
    assert all(verdicts(*passing_inputs(name)).values())


@pytest.mark.parametrize("corner", characterise.MISMATCH_CORNERS)
@pytest.mark.parametrize("sigma, met", [(0.881, False), (0.879, True)])
def test_unary_sigma_limit_at_every_corner(corner, sigma, met):
    kit, geometry, mismatch, corners, vout_max, devices = passing_inputs("sg13g2")
    corners[corner]["unary_sigma_pct"] = sigma
    rows = {row["figure"]: row for row in characterise.budget(kit, geometry, mismatch, corners, vout_max, devices)}
    assert rows["unary_sigma"]["met"] is met
    assert rows["unary_sigma"]["corner"] == corner


@pytest.mark.parametrize("order", [("tt", "fast_cold"), ("fast_cold", "tt")])
def test_unary_sigma_takes_the_worst_corner_in_either_order(order):
    kit, geometry, mismatch, corners, vout_max, devices = passing_inputs("sky130")
    corners[order[0]]["unary_sigma_pct"] = 0.80
    corners[order[1]]["unary_sigma_pct"] = 0.95
    rows = {row["figure"]: row for row in characterise.budget(kit, geometry, mismatch, corners, vout_max, devices)}
    assert (rows["unary_sigma"]["value"], rows["unary_sigma"]["corner"]) == (0.95, order[1])


@pytest.mark.parametrize("missing", characterise.MISMATCH_CORNERS)
def test_budget_without_a_mismatch_corner_raises(missing):
    kit, geometry, mismatch, corners, vout_max, devices = passing_inputs("sky130")
    del corners[missing]["unary_sigma_pct"]
    with pytest.raises(CharacteriseError, match=f"no unary mismatch figure at corner {missing}"):
        characterise.budget(kit, geometry, mismatch, corners, vout_max, devices)


@pytest.mark.parametrize("corner", characterise.HEADROOM_CORNERS)
@pytest.mark.parametrize("top, bottom, met", [(0.149, 0.30, False), (0.30, 0.149, False), (0.151, 0.30, True)])
def test_overdrive_limit(corner, top, bottom, met):
    kit, geometry, mismatch, corners, vout_max, devices = passing_inputs("sky130")
    corners[corner].update(overdrive_top_v=top, overdrive_bottom_v=bottom)
    outcome = verdicts(kit, geometry, mismatch, corners, vout_max, devices)
    assert outcome[f"{corner}_overdrive"] is met
    assert all(outcome[f"{other}_overdrive"] for other in characterise.HEADROOM_CORNERS if other != corner)


@pytest.mark.parametrize("name, vout_max, compliance, met", [
    ("sky130", 1.0, 1.049, False), ("sky130", 1.0, 1.051, True),
    ("sg13g2", 0.6, 0.649, False), ("sg13g2", 0.6, 0.651, True),
])
@pytest.mark.parametrize("corner", characterise.HEADROOM_CORNERS)
def test_compliance_limit(corner, name, vout_max, compliance, met):
    kit, geometry, mismatch, corners, _, devices = passing_inputs(name)
    corners[corner]["compliance_v"] = compliance
    assert verdicts(kit, geometry, mismatch, corners, vout_max, devices)[f"{corner}_compliance"] is met


@pytest.mark.parametrize("name, width, met", [("sky130", 0.83, False), ("sky130", 0.84, True),
                                              ("sg13g2", 0.29, False), ("sg13g2", 0.30, True)])
def test_unary_width_limit(name, width, met):
    kit, geometry, mismatch, corners, vout_max, devices = passing_inputs(name)
    geometry["8"]["source"]["width_um"] = width
    assert verdicts(kit, geometry, mismatch, corners, vout_max, devices)["unary_width"] is met


@pytest.mark.parametrize("narrow", ["4", "1"])
@pytest.mark.parametrize("name, width, met", [("sky130", 0.41, False), ("sg13g2", 0.29, False),
                                              ("sg13g2", 0.30, True)])
def test_narrowest_source_in_either_slot(narrow, name, width, met):
    kit, geometry, mismatch, corners, vout_max, devices = passing_inputs(name)
    geometry[narrow]["source"]["width_um"] = width
    assert verdicts(kit, geometry, mismatch, corners, vout_max, devices)["narrowest_source_width"] is met


@pytest.mark.parametrize("devices, met", [(4, False), (3, True)])
def test_unary_device_limit(devices, met):
    kit, geometry, mismatch, corners, vout_max, _ = passing_inputs("sky130")
    assert verdicts(kit, geometry, mismatch, corners, vout_max, devices)["unary_devices"] is met


@pytest.mark.parametrize("missing", characterise.HEADROOM_CORNERS)
def test_budget_without_a_headroom_corner_raises(missing):
    kit, geometry, mismatch, corners, vout_max, devices = passing_inputs("sky130")
    del corners[missing]
    with pytest.raises(CharacteriseError, match=f"no figures for corner {missing}"):
        characterise.budget(kit, geometry, mismatch, corners, vout_max, devices)


@pytest.mark.parametrize("name", kits.KITS)
def test_crossings_take_the_lowest_supply(name):
    table = characterise.corners(kit_module(name))
    crossings = characterise.crossing_corners(table)
    lowest = table["slow_hot"]["vdd"]
    assert crossings["slow_cold"] == {"process": "ss", "vdd": lowest, "temp": table["fast_cold"]["temp"]}
    assert crossings["fast_hot_low_supply"] == {"process": "ff", "vdd": lowest, "temp": table["slow_hot"]["temp"]}


def test_crossings_pick_the_lowest_supply_in_either_order():
    table = {"slow_hot": {"process": "ss", "vdd": 1.0, "temp": 125},
             "fast_cold": {"process": "ff", "vdd": 1.3, "temp": -40}}
    swapped = {"slow_hot": dict(table["slow_hot"], vdd=1.3), "fast_cold": dict(table["fast_cold"], vdd=1.0)}
    for corners in (table, swapped):
        assert {crossing["vdd"] for crossing in characterise.crossing_corners(corners).values()} == {1.0}


# COMMITTED RESULTS AGAINST THE SIZES AND HAND CALCULATIONS
@pytest.mark.parametrize("name", kits.KITS)
def test_results_are_of_the_current_sizes(name):
    kit, data = kit_module(name), results(name)
    assert data["generated"].startswith(f"Generated by `{characterise.COMMAND}`")
    for weight in WEIGHTS:
        shape = source_geometry(kit, weight, LSB)
        for part in ("source", "cascode"):
            device = getattr(shape, part)
            assert data["geometry"][str(weight)][part] == {
                "width_um": device.width, "length_um": device.length, "segments": device.count}
        assert data["geometry"][str(weight)]["first_length_um"] == shape.first_length
    bias = kit.CASCODE_BIAS
    assert data["cascode_bias"] == {"width_um": bias.width, "length_um": bias.length, "segments": bias.count}
    assert data["mismatch"]["weights"]["8"]["pairs"] == characterise.PAIRS


def sigma_by_hand(kit, weight, gm_over_id):
    """Every term of the kit's mismatch model, each segment drawn on its own, so a stack averages them."""
    source = source_geometry(kit, weight, LSB).source
    area = source.width * source.length * source.count
    threshold = gm_over_id * kit.A_VT_MV_UM * 1e-3 / math.sqrt(area)
    factor = kit.A_BETA_PCT_UM * 1e-2 / math.sqrt(area)
    width = kit.WIDTH_SIGMA_UM / source.width / math.sqrt(source.count)
    length = kit.LENGTH_SIGMA_UM / source.length / math.sqrt(source.count)
    return 100 * math.sqrt(threshold ** 2 + factor ** 2 + width ** 2 + length ** 2)


@pytest.mark.parametrize("weight", WEIGHTS)
@pytest.mark.parametrize("name", kits.KITS)
def test_sigma_against_hand_calculation(name, weight):
    kit, data = kit_module(name), results(name)
    gm_over_id = data["corners"]["tt"]["gm_over_id"]
    simulated = data["mismatch"]["weights"][str(weight)]["source_sigma_pct"]
    assert simulated == pytest.approx(sigma_by_hand(kit, weight, gm_over_id), rel=0.25)


@pytest.mark.parametrize("name", kits.KITS)
def test_overdrive_against_square_law(name):
    kit, corner = kit_module(name), results(name)["corners"]["tt"]
    unary = kit.UNARY_SOURCE
    by_hand = math.sqrt(2 * characterise.REFERENCE_CURRENT * unary.length * unary.count
                        / (KPRIME_OVER_N[name] * unary.width))
    assert corner["overdrive_top_v"] == pytest.approx(by_hand, rel=0.15)
    assert corner["kprime_over_n_ua"] == pytest.approx(KPRIME_OVER_N[name] * 1e6, rel=0.05)


@pytest.mark.parametrize("name", kits.KITS)
def test_gm_over_id_and_vdsat_against_square_law(name):
    corner = results(name)["corners"]["tt"]
    assert corner["gm_over_id"] == pytest.approx(2 / corner["overdrive_top_v"], rel=0.2)
    assert corner["vdsat_top_v"] == pytest.approx(corner["overdrive_top_v"], rel=0.15)


@pytest.mark.parametrize("name", kits.KITS)
def test_compliance_against_cascode_edge(name):
    """The cascode leaves saturation at VDD - Vsd(stack) - Vdsat(cascode).

    At slow_hot the simulation runs past this edge by 40 to 75 mV, because the stack's own output resistance
    absorbs the start of the squeeze, and PSP's Vdsat of a cascode in weak inversion is generous.
    """
    corner = results(name)["corners"]["slow_hot"]
    edge = corner["vdd"] - corner["stack_vsd_v"] - corner["cascode_vdsat_v"]
    assert 0 <= corner["compliance_v"] - edge <= 0.1


@pytest.mark.parametrize("weight", [4, 2, 1])
@pytest.mark.parametrize("name", kits.KITS)
def test_ratio_against_square_law_with_own_threshold(name, weight):
    corner = results(name)["corners"]["tt"]
    vsg = corner["reference_vsg_v"]
    overdrive = vsg - corner["vth_v"][str(weight)]
    by_hand = weight / 8 * (overdrive / (vsg - corner["vth_v"]["8"])) ** 2
    assert corner["ratio"][str(weight)] == pytest.approx(by_hand, rel=0.12)


@pytest.mark.parametrize("name", kits.KITS)
def test_budget_rows_follow_the_figures(name):
    data = results(name)
    rows = {row["figure"]: row for row in data["budget"]}
    kit = kit_module(name)
    geometry = copy.deepcopy(data["geometry"])
    expected = verdicts(kit, geometry, data["mismatch"]["weights"], {**data["corners"], **data["crossings"]},
                        data["output_range_v"], data["unary_devices"])
    assert {figure: row["met"] for figure, row in rows.items()} == expected


# DIGITAL LEAKAGE
def leakage_values(low=1e-9, high=2e-9):
    values = {}
    for tag in (150, 250):
        values.update({f"leak_low_{tag}": low, f"leak_high_{tag}": high,
                       f"off_nmos_{tag}": low, f"off_pmos_{tag}": high})
    return values


def test_inverter_leakage_is_the_mean_of_both_inputs_in_na():
    figures = characterise.leakage_figures(kit_module("sky130"), leakage_values(1e-9, 3e-9))
    assert figures["0.15"]["inverter_na"] == pytest.approx(2.0)
    assert figures["0.25"]["input_high_na"] == pytest.approx(3.0)


@pytest.mark.parametrize("low, high", [(0.0, 1e-9), (1e-9, -1e-12)])
def test_inverter_without_leakage_raises(low, high):
    with pytest.raises(CharacteriseError, match="draws no supply current"):
        characterise.leakage_figures(kit_module("sky130"), leakage_values(low, high))


def test_inverter_with_a_missing_value_raises():
    values = leakage_values()
    del values["leak_high_250"]
    with pytest.raises(CharacteriseError, match="no leakage value for leak_high_250"):
        characterise.leakage_figures(kit_module("sky130"), values)


def leakage_results(name):
    path = characterise.RESULTS / f"inverter_leakage_{name}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run {characterise.COMMAND}")
    return json.loads(path.read_text())


@pytest.mark.parametrize("corner", ["fast_hot", "fast_cold"])
@pytest.mark.parametrize("name", kits.KITS)
def test_inverter_leakage_against_its_devices_alone(name, corner):
    """With its input low an inverter leaks through its NMOS, with its input high through its PMOS.

    The lone devices are a second simulation of each state. Gate leakage of the device that is on
    adds to the inverter, so the two agree only where channel leakage dominates, hot.
    """
    data = leakage_results(name)
    assert data["generated"].startswith(f"Generated by `{characterise.COMMAND}`")
    for figures in data["corners"][corner]["lengths"].values():
        mean = (figures["input_low_na"] + figures["input_high_na"]) / 2
        assert figures["inverter_na"] == pytest.approx(mean, rel=1e-5)
        if corner == "fast_hot":
            assert figures["input_low_na"] == pytest.approx(figures["nmos_off_na"], rel=0.2)
            assert figures["input_high_na"] == pytest.approx(figures["pmos_off_na"], rel=0.2)
        assert figures["inverter_na"] > 0


# DRIFT
@pytest.mark.parametrize("corner", characterise.HEADROOM_CORNERS)
@pytest.mark.parametrize("drift, met", [(0.501, False), (0.499, True)])
def test_drift_limit(corner, drift, met):
    kit, geometry, mismatch, corners, vout_max, devices = passing_inputs("sg13g2")
    corners[corner]["drift_lsb"] = drift
    assert verdicts(kit, geometry, mismatch, corners, vout_max, devices)[f"{corner}_drift"] is met


def test_drift_is_the_lost_share_of_full_scale():
    # 80 nA falling to 79.92 nA loses 0.1 percent, 0.255 LSB of a 255 LSB full scale
    assert characterise.drift_lsb(80e-9, 79.92e-9) == pytest.approx(0.255)
    assert characterise.drift_lsb(79.92e-9, 80e-9) == pytest.approx(-0.2553, rel=1e-3)


@pytest.mark.parametrize("zero, top", [(0.0, 80e-9), (80e-9, -1e-12)])
def test_drift_without_current_raises(zero, top):
    with pytest.raises(CharacteriseError, match="no current"):
        characterise.drift_lsb(zero, top)


@pytest.mark.parametrize("name", kits.KITS)
def test_drift_against_an_operating_point_of_its_own(name):
    data = results(name)
    for corner in {**data["corners"], **data["crossings"]}.values():
        # the sweep and the operating point converge separately, about 10 pA apart
        assert corner["current_top_na"] == pytest.approx(corner["current_top_op_na"], rel=2e-4)
        by_hand = (corner["current_zero_na"] - corner["current_top_op_na"]) / corner["current_zero_na"] * 255
        assert corner["drift_lsb"] == pytest.approx(by_hand, abs=0.03)


# STUDY BUDGETS OF THE COMMITTED SIZES
def budget_rows():
    for name in kits.KITS:
        path = characterise.RESULTS / f"unit_source_{name}.json"
        rows = json.loads(path.read_text())["budget"] if path.is_file() else [{"figure": "results file"}]
        for row in rows:
            yield pytest.param(name, row, id=f"{name}-{row['figure']}")


@pytest.mark.parametrize("name, row", list(budget_rows()))
def test_study_budget_met(name, row):
    assert "met" in row, f"{name}: no committed results, run {characterise.COMMAND}"
    assert row["met"], f"{name}: {row['figure']} = {row['value']} {row['unit']} misses {row.get('min', row.get('max'))}"
