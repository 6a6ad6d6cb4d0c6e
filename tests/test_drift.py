# ------------------------------------------------------------------------------
# test_drift.py   Supply and temperature benches at three offsets
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import supply  # noqa: E402
import temp  # noqa: E402


# ------------------------------------------------------------------------------
# Point plan
# ------------------------------------------------------------------------------
def test_plan_reuses_the_nominal_point_of_each_offset():
    sweeps = {-30: [1.62, 1.8, 1.98], 0: [1.62, 1.71, 1.8, 1.89, 1.98], 30: [1.62, 1.8, 1.98]}
    points, places = supply.plan(sweeps, "vdd", 1.8)
    assert points[:3] == [{"shift": -30, "vdd": 1.8}, {"shift": 0, "vdd": 1.8}, {"shift": 30, "vdd": 1.8}]
    assert len(points) == 3 + 2 + 4 + 2
    assert places[-30][1] == 0 and places[0][2] == 1 and places[30][1] == 2
    for shift, values in sweeps.items():
        assert [points[place] for place in places[shift]] == [{"shift": shift, "vdd": value} for value in values]


def test_plan_simulates_no_point_twice():
    for nominal in (0.0, 27.0, 70.0):
        points, places = supply.plan(temp.SWEEPS_C, "temp", nominal)
        keys = [(point["shift"], point["temp"]) for point in points]
        assert len(keys) == len(set(keys))
        assert all(len(places[shift]) == len(temp.SWEEPS_C[shift]) for shift in temp.SHIFTS_MV)


@pytest.mark.parametrize("nominal, count", [(27.0, 14), (0.0, 11), (70.0, 11)])
def test_plan_counts_at_the_corners(nominal, count):
    points, _ = supply.plan(temp.SWEEPS_C, "temp", nominal)
    assert len(points) == count


def test_plan_matches_a_value_read_from_text():
    # the corner's supply arrives as float("1.62")
    points, places = supply.plan({0: [1.62, 1.71]}, "vdd", float("1.62"))
    assert len(points) == 2 and places[0] == [0, 1]


def test_plan_keeps_offsets_apart():
    points, places = supply.plan({-30: [0.0, 70.0], 30: [0.0, 70.0]}, "temp", 0.0)
    assert len(points) == 4
    assert places == {-30: [0, 2], 30: [1, 3]}


# ------------------------------------------------------------------------------
# Worst offset
# ------------------------------------------------------------------------------
def test_worst_picks_the_largest_drift():
    assert supply.worst({-30: 2.1, 0: 3.4, 30: 1.0}) == 0
    assert supply.worst({-30: 5.0, 0: 3.4, 30: 1.0}) == -30
    assert supply.worst({-30: 1.0, 0: 3.4, 30: 7.5}) == 30


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        supply.worst({})


# ------------------------------------------------------------------------------
# Referral to threshold
# ------------------------------------------------------------------------------
def test_supply_referral():
    # 2e9 Hz/V and a PSENSE gain of -4 V/V: 1 MHz is 0.5 mV, and 40 mV more across the chain is -10 mV
    reference = {"f": 200e6, "psense": 1.0}
    points = [{"f": 200e6, "psense": 1.0}, {"f": 201e6, "psense": 1.14}]
    readings, chain = supply.referred(points, [1.8, 1.98], reference, 1.8, (2e9, -4.0))
    assert readings == pytest.approx([0.0, 0.5])
    assert chain == pytest.approx([0.0, 10.0])


def test_supply_referral_uses_one_gain_at_every_offset():
    # the same frequency step reads the same in mV whatever the offset's own frequency
    low = supply.referred([{"f": 150e6, "psense": 1.0}, {"f": 151e6, "psense": 1.0}], [1.8, 1.8],
                          {"f": 150e6, "psense": 1.0}, 1.8, (2e9, -4.0))[0]
    high = supply.referred([{"f": 250e6, "psense": 1.0}, {"f": 251e6, "psense": 1.0}], [1.8, 1.8],
                           {"f": 250e6, "psense": 1.0}, 1.8, (2e9, -4.0))[0]
    assert measure.spread(low) == pytest.approx(measure.spread(high))


def test_temperature_gains():
    results = [{"va": 0.86, "psense": 1.30, "f": 90e6}, {"va": 0.80, "psense": 1.20, "f": 100e6},
               {"va": 0.74, "psense": 1.06, "f": 112e6}]
    assert temp.gains(results) == pytest.approx((-2.0, -4.0, 22e6 / 0.06))


def test_offsets_sweep_the_ends_and_the_middle():
    assert supply.SWEEPS_V[0] == supply.SUPPLIES_V and temp.SWEEPS_C[0] == temp.TEMPS_C
    for shift in (-30, 30):
        assert supply.SWEEPS_V[shift] == [min(supply.SUPPLIES_V), 1.80, max(supply.SUPPLIES_V)]
        assert temp.SWEEPS_C[shift] == [min(temp.TEMPS_C), 35, max(temp.TEMPS_C)]


def test_supply_plan_counts():
    points, _ = supply.plan(supply.SWEEPS_V, "vdd", 1.8)
    assert len(points) == 3 + 4 + 2 + 2


def test_tags():
    assert [supply.bench.shift_tag(shift) for shift in supply.SHIFTS_MV] == ["m30", "0", "p30"]
