# ------------------------------------------------------------------------------
# test_model.py   Model fit, agreement and model runs
# ------------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402

KNOWN = {
    "VA_LEVEL_V": 0.75, "SENSE_GAIN": 1.9, "SENSE_CURVE": -2.0,
    "SENSE_TEMP": -1.2e-3, "SENSE_TEMP_CURVE": 4e-6, "SENSE_SUPPLY": 0.05, "SENSE_SUPPLY_CURVE": -0.2,
    "DROP_LEVEL_V": 1.15, "FOLLOWER_GAIN": 2.1, "FOLLOWER_CURVE": 1.5, "FOLLOWER_CUBIC": -8.0,
    "FOLLOWER_TEMP": 2e-3, "FOLLOWER_TEMP_CURVE": -3e-6, "FOLLOWER_SUPPLY": 0.9, "FOLLOWER_SUPPLY_CURVE": 0.3,
    "FREQ_LEVEL_MHZ": 190.0, "VCO_GAIN": 2.6, "VCO_CURVE": -1.1, "VCO_CUBIC": 3.0,
    "VCO_TEMP": -8e-4, "VCO_TEMP_CURVE": 2e-6, "VCO_SUPPLY": 0.4, "VCO_SUPPLY_CURVE": -0.6,
}


def chain(parameters, point, temp, vdd):
    """The model's equations, as ilivet_model.sv writes them."""
    p = parameters
    shift, warm, supply = point["shift"] * 1e-3, point["temp"] - temp, point["vdd"] - vdd
    va = (p["VA_LEVEL_V"] + p["SENSE_GAIN"] * shift + p["SENSE_CURVE"] * shift ** 2 + p["SENSE_TEMP"] * warm
          + p["SENSE_TEMP_CURVE"] * warm ** 2 + p["SENSE_SUPPLY"] * supply + p["SENSE_SUPPLY_CURVE"] * supply ** 2)
    step = va - p["VA_LEVEL_V"]
    drop = (p["DROP_LEVEL_V"] + p["FOLLOWER_GAIN"] * step + p["FOLLOWER_CURVE"] * step ** 2
            + p["FOLLOWER_CUBIC"] * step ** 3 + p["FOLLOWER_TEMP"] * warm + p["FOLLOWER_TEMP_CURVE"] * warm ** 2
            + p["FOLLOWER_SUPPLY"] * supply + p["FOLLOWER_SUPPLY_CURVE"] * supply ** 2)
    step = drop - p["DROP_LEVEL_V"]
    frequency = p["FREQ_LEVEL_MHZ"] * math.exp(
        p["VCO_GAIN"] * step + p["VCO_CURVE"] * step ** 2 + p["VCO_CUBIC"] * step ** 3 + p["VCO_TEMP"] * warm
        + p["VCO_TEMP_CURVE"] * warm ** 2 + p["VCO_SUPPLY"] * supply + p["VCO_SUPPLY_CURVE"] * supply ** 2)
    return va, drop, frequency


def synthetic(temp, vdd):
    results = [chain(KNOWN, point, temp, vdd) for point in model.fit_points(temp, vdd)]
    return [list(values) for values in zip(*results)]


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("temp, vdd", [(27, 1.8), (0, 1.62), (70, 1.98)])
def test_agreement_points_are_not_fit_points(temp, vdd):
    fitted = {(point["shift"], point["temp"], point["vdd"]) for point in model.fit_points(temp, vdd)}
    compared = [(point["shift"], point["temp"], point["vdd"]) for point in model.compare_points(temp, vdd)]
    assert not fitted & set(compared)
    assert {point[0] for point in compared} == {-30, 0, 30}
    assert {0, 70} <= {point[1] for point in compared} and {1.62, 1.98} <= {point[2] for point in compared}


def test_side_values_skip_the_corner_end():
    assert model.side_values(27, model.TEMPS_C) == [0, 70]
    assert model.side_values(0, model.TEMPS_C) == [35, 70]
    assert model.side_values(70, model.TEMPS_C) == [0, 35]
    assert model.side_values(1.98, model.SUPPLIES_V) == [1.62, 1.8]


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("temp, vdd", [(27, 1.8), (0, 1.62), (70, 1.98)])
def test_fit_recovers_known_parameters(temp, vdd):
    fitted = model.fit_model(temp, vdd, *synthetic(temp, vdd))
    assert fitted["TEMP_REF_C"] == temp and fitted["VDD_REF_V"] == vdd
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_fit_follows_a_doubled_gain_and_a_swapped_sign():
    changed = dict(KNOWN, SENSE_GAIN=2 * KNOWN["SENSE_GAIN"], VCO_GAIN=-KNOWN["VCO_GAIN"])
    results = [chain(changed, point, 27, 1.8) for point in model.fit_points(27, 1.8)]
    fitted = model.fit_model(27, 1.8, *[list(values) for values in zip(*results)])
    assert fitted["SENSE_GAIN"] == pytest.approx(3.8)
    assert fitted["VCO_GAIN"] == pytest.approx(-2.6)


def test_fit_refuses_short_or_bad_results():
    sense, drops, frequencies = synthetic(27, 1.8)
    with pytest.raises(measure.MeasureError):
        model.fit_model(27, 1.8, sense[:-1], drops, frequencies)
    with pytest.raises(measure.MeasureError):
        model.fit_model(27, 1.8, sense, drops, frequencies[:-1] + [0.0])
    with pytest.raises(measure.MeasureError):
        model.fit_model(27, 1.8, sense[:-1] + [math.nan], drops, frequencies)


def test_two_point_terms():
    assert model.two_point_terms([-10, 20], [-10 * 0.5 + 100 * 0.01, 20 * 0.5 + 400 * 0.01]) == pytest.approx((0.5, 0.01))
    for steps in ([0, 10], [10, 10]):
        with pytest.raises(measure.MeasureError):
            model.two_point_terms(steps, [1, 2])


def test_polynomial_needs_distinct_inputs():
    assert model.polynomial([0, 1, 2, 3], [1, 3, 5, 7], 1) == pytest.approx([1, 2])
    with pytest.raises(measure.MeasureError):
        model.polynomial([1, 1, 2, 2], [1, 2, 3, 4], 2)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_both_orders(order):
    model_mhz, core_mhz = [101.0, 190.0, 250.0][::order], [100.0, 200.0, 250.0][::order]
    error, index = model.worst_error(model_mhz, core_mhz)
    assert error == pytest.approx(5.0)
    assert core_mhz[index] == 200.0


def test_worst_error_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        model.worst_error([100.0], [100.0, 200.0])
    with pytest.raises(measure.MeasureError):
        model.worst_error([100.0], [0.0])


@pytest.mark.parametrize("low, high", [(700, 1300), (1300, 700)])
def test_counts_per_mv_in_either_direction(low, high):
    points = model.compare_points(27, 1.8)
    results = [{"count": 1000} for _ in points]
    results[0]["count"], results[2]["count"] = low, high
    assert model.counts_per_mv(points, results, 27, 1.8) == pytest.approx(10.0)


def test_counts_per_mv_needs_both_ends():
    points = model.compare_points(27, 1.8)[1:]
    with pytest.raises(measure.MeasureError):
        model.counts_per_mv(points, [{"count": 1000} for _ in points], 27, 1.8)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
GOOD = ("point 0 shift_mv -30 temp_c 27 vdd_v 1.8 va_v 0.69 psense_v 0.78 freq_mhz 202.6 count 1013 ovf 0\n"
        "point 1 shift_mv 30 temp_c 27 vdd_v 1.8 va_v 0.80 psense_v 0.51 freq_mhz 308.4 count 1542 ovf 0\n"
        "points = 2\n")


def test_parse_points():
    results = model.parse_points(GOOD, 2)
    assert [result["count"] for result in results] == [1013, 1542]
    assert results[1]["f_mhz"] == pytest.approx(308.4) and results[0]["shift"] == -30


@pytest.mark.parametrize("text", [
    GOOD.replace("points = 2", "points = 3"),
    GOOD.splitlines(True)[0] + "points = 2\n",
    GOOD.replace("point 1 ", "point 0 "),
    GOOD.replace("freq_mhz 308.4", "freq_mhz nan"),
    GOOD.replace("count 1542", "count 15x2"),
    GOOD.replace("points = 2\n", ""),
])
def test_parse_points_refuses_garbled_output(text):
    with pytest.raises(measure.MeasureError):
        model.parse_points(text, 2)


def test_fit_file_sets_every_parameter():
    text = model.fit_file({"TEMP_REF_C": 27, "SENSE_GAIN": 1.97}, "tt")
    assert "defparam ilivet_model_points.model.SENSE_GAIN = 1.97;" in text
    assert "defparam ilivet_model_points.model.TEMP_REF_C = 27;" in text
    assert text.splitlines()[1].startswith("// ilivet_fit.sv")


def test_model_counts_its_frequency(tmp_path):
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("Icarus Verilog is not installed")
    parameters = {"TEMP_REF_C": 27.0, "VDD_REF_V": 1.8, "FREQ_LEVEL_MHZ": 200.0, "VCO_TEMP": 0.01}
    points = [{"shift": 0, "temp": 27, "vdd": 1.8}, {"shift": 0, "temp": 27 + 100 * math.log(2), "vdd": 1.8}]
    results = model.run_model(parameters, "tt", points, tmp_path)
    assert results[0]["f_mhz"] == pytest.approx(200.0)
    assert abs(results[0]["count"] - 1000) <= 1
    assert results[1]["f_mhz"] == pytest.approx(400.0)
    assert abs(results[1]["count"] - 2000) <= 1


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------
import model_sweep  # noqa: E402


@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_of_a_straight_count(sign):
    shifts = list(range(-5, 6))
    slope, deviation, smallest = model_sweep.linearity(shifts, [1000 + sign * 10 * shift for shift in shifts])
    assert slope == pytest.approx(10 * sign)
    assert deviation == pytest.approx(0, abs=1e-9)
    assert smallest == pytest.approx(10)


def test_linearity_sees_a_count_that_turns_back():
    shifts = [-2, -1, 0, 1, 2]
    slope, deviation, smallest = model_sweep.linearity(shifts, [100, 90, 120, 130, 140])
    assert slope > 0 and smallest == -10
    assert deviation == pytest.approx(max(abs(c - (slope * s + 116)) for s, c in zip(shifts, [100, 90, 120, 130, 140])), rel=1e-6)


@pytest.mark.parametrize("shifts, counts", [([0, 1], [1, 2]), ([0, 2, 1], [1, 2, 3]), ([0, 1, 2], [5, 5, 5]),
                                            ([0, 1, 2], [1, 2])])
def test_linearity_refuses_bad_sweeps(shifts, counts):
    with pytest.raises(measure.MeasureError):
        model_sweep.linearity(shifts, counts)
