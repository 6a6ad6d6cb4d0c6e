# ------------------------------------------------------------------------------
# test_ring_length.py   Known answers for the stand-in ring bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import ring_length  # noqa: E402

STOP = ring_length.SETTLE + ring_length.WINDOW


def ring_wave(frequency, rail, step=10e-12, skip=None):
    """Square wave of the rail's height on node r0, with the pulse at time skip left out."""
    time = np.arange(0, STOP, step)
    wave = np.where((time * frequency) % 1.0 < 0.5, rail, 0.0)
    if skip is not None:
        wave[(time >= skip) & (time < skip + 1 / frequency)] = 0.0
    return time, wave


def write(path, time, *values):
    np.savetxt(path, np.column_stack([column for value in values for column in (time, value)]))
    return path


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("frequency, rail", [(148e6, 1.36), (88e6, 1.20)])
def test_fed_point_known(tmp_path, frequency, rail):
    time, wave = ring_wave(frequency, rail)
    found, level = ring_length.read_point(write(tmp_path / "fed0.dat", time, wave, np.full_like(time, rail)),
                                          True, 1.8)
    assert found == pytest.approx(frequency, rel=2e-3)
    assert level == pytest.approx(rail)


def test_starved_point_uses_supply(tmp_path):
    time, wave = ring_wave(200e6, 1.62)
    found, level = ring_length.read_point(write(tmp_path / "nsink0.dat", time, wave), False, 1.62)
    assert found == pytest.approx(200e6, rel=2e-3)
    assert level == 1.62


def test_dropped_edge_fails(tmp_path):
    time, wave = ring_wave(150e6, 1.8, skip=200e-9)
    with pytest.raises(measure.MeasureError):
        ring_length.read_point(write(tmp_path / "nsink0.dat", time, wave), False, 1.8)


def test_garbled_or_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        ring_length.read_point(CASES / "garbled.dat", True, 1.8)
    with pytest.raises(measure.MeasureError):
        ring_length.read_point(tmp_path / "missing.dat", False, 1.8)
    time, wave = ring_wave(150e6, 1.4)
    with pytest.raises(measure.MeasureError):
        ring_length.read_point(write(tmp_path / "fed0.dat", time, wave), True, 1.8)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ring", list(ring_length.RINGS))
def test_deck_has_nine_stages_at_the_length(ring):
    deck = ring_length.testbench({"header": "header.spice", "vdd": 1.62, "temp": 0}, ring, 0.5)
    switches = [line for line in deck.splitlines() if line.startswith(("xp", "xn")) and "xpd" not in line
                and "xnd" not in line]
    assert len(switches) == 2 * (ring_length.STAGES + 1)
    assert {measure.device_parameters(line)["l"] for line in switches} == {"0.5"}
    assert deck.count("\ntran ") == len(ring_length.RINGS[ring][2])
    assert f" 0 {ring_length.STEP_LIMIT:g}" in deck
