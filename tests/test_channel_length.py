# ------------------------------------------------------------------------------
# test_channel_length.py   Known answers for the channel-length bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import channel_length  # noqa: E402
import measure  # noqa: E402

THERMAL_V = 0.02585


def subthreshold(gate_v, threshold_v, target_a, slope=1.4):
    """Exponential I-V that passes target_a at threshold_v exactly."""
    return target_a * np.exp((np.abs(gate_v) - threshold_v) / (slope * THERMAL_V))


# ------------------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------------------
def test_threshold_nfet_known():
    gate = np.arange(0, 1.8, 2e-3)
    assert channel_length.threshold(gate, subthreshold(gate, 0.5731, 2e-7), 2e-7) == pytest.approx(0.5731, abs=1e-6)


def test_threshold_pfet_signs():
    gate = -np.arange(0, 1.8, 2e-3)
    current = -subthreshold(gate, 0.9170, 1e-7)
    assert channel_length.threshold(gate, current, 1e-7) == pytest.approx(0.9170, abs=1e-6)


def test_threshold_follows_target():
    # a decade more current sits 1.4 x 59.5 mV higher
    gate = np.arange(0, 1.8, 2e-3)
    current = subthreshold(gate, 0.6, 1e-7)
    step = channel_length.threshold(gate, current, 1e-6) - channel_length.threshold(gate, current, 1e-7)
    assert step == pytest.approx(1.4 * THERMAL_V * np.log(10), rel=1e-4)


@pytest.mark.parametrize("current", [np.full(900, 1e-12), np.full(900, 1e-3)])
def test_threshold_not_crossed_fails(current):
    with pytest.raises(measure.MeasureError):
        channel_length.threshold(np.arange(0, 1.8, 2e-3), current, 1e-7)


def test_threshold_garbled_fails():
    gate = np.arange(0, 1.8, 2e-3)
    current = subthreshold(gate, 0.6, 1e-7)
    current[300] = np.nan
    with pytest.raises(measure.MeasureError):
        channel_length.threshold(gate, current, 1e-7)
    with pytest.raises(measure.MeasureError):
        channel_length.threshold(gate[::-1], current[::-1], 1e-7)
    with pytest.raises(measure.MeasureError):
        channel_length.threshold(gate[:-1], current, 1e-7)


# ------------------------------------------------------------------------------
# DIBL and the long-channel rule
# ------------------------------------------------------------------------------
def test_dibl_known_and_sign():
    assert channel_length.dibl_mv_per_v(0.600, 0.575, 0.05, 1.8) == pytest.approx(25 / 1.75)
    assert channel_length.dibl_mv_per_v(0.575, 0.600, 0.05, 1.8) == pytest.approx(-25 / 1.75)
    with pytest.raises(measure.MeasureError):
        channel_length.dibl_mv_per_v(0.600, 0.575, 1.8, 0.05)


LENGTHS = [0.15, 0.3, 0.5, 0.6, 4]


@pytest.mark.parametrize("first, second", [("nfet", "pfet"), ("pfet", "nfet")])
def test_long_channel_needs_both(first, second):
    # the first kind meets twice its 4 um value at 0.5 um, the second only at 0.6 um
    dibl = {first: [54, 22, 16, 13, 8.5], second: [141, 30, 23, 21, 11]}
    assert channel_length.long_channel_length(LENGTHS, dibl) == 0.6


def test_long_channel_bound_is_inclusive():
    dibl = {"nfet": [54, 22, 17, 13, 8.5], "pfet": [141, 30, 17, 14, 11]}
    assert channel_length.long_channel_length(LENGTHS, dibl) == 0.5


@pytest.mark.parametrize("dibl, lengths", [
    ({"nfet": [54, 22, 16, 13]}, LENGTHS),
    ({"nfet": [54, 22, 16, 13, 8.5]}, [0.15, 0.3, 0.5, 0.6, 2]),
    ({"nfet": [54, 22, 16, 13, -1]}, LENGTHS),
    ({}, LENGTHS),
])
def test_long_channel_bad_input_fails(dibl, lengths):
    with pytest.raises(measure.MeasureError):
        channel_length.long_channel_length(lengths, dibl)


# ------------------------------------------------------------------------------
# Sweep files and deck
# ------------------------------------------------------------------------------
def test_sweep_thresholds_known(tmp_path):
    gate = np.arange(0, 1.8, 2e-3)
    lengths = [0.5, 4]
    data = [gate]
    for length, value in zip(lengths, [0.58, 0.52]):
        data += [gate, subthreshold(gate, value, 1e-7 / length)]
    path = tmp_path / "nfet0.dat"
    np.savetxt(path, np.column_stack(data[1:]))
    found = channel_length.sweep_thresholds(path, 2, lengths)
    assert found == pytest.approx([0.58, 0.52], abs=1e-6)


def test_sweep_thresholds_garbled_fails():
    with pytest.raises(measure.MeasureError):
        channel_length.sweep_thresholds(CASES / "garbled.dat", 2, [0.5, 4])
    with pytest.raises(measure.MeasureError):
        channel_length.sweep_thresholds(CASES / "missing.dat", 2, [0.5, 4])


def test_deck_has_one_instance_a_length():
    deck = channel_length.testbench({"header": "header.spice"})
    for kind in ("nfet", "pfet"):
        lines = [line for line in deck.splitlines() if f"sky130_fd_pr__{kind}_01v8" in line]
        lengths = sorted(measure.spice_number(measure.device_parameters(line)["l"]) for line in lines)
        assert lengths == sorted(channel_length.LENGTHS_UM)
    assert "alter" not in deck
