# ------------------------------------------------------------------------------
# test_loops.py   Loop break and phase margin of the loops bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import loops  # noqa: E402
import measure  # noqa: E402


def two_pole(gain, first, second, frequency):
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return np.abs(loop), np.degrees(np.unwrap(np.angle(loop)))


def test_phase_margin_known():
    # 100 / ((1 + s/1 kHz)(1 + s/100 kHz)) crosses unity near 78.6 kHz with 51.8 degrees of margin
    frequency = np.logspace(0, 8, 1601)
    magnitude, phase = two_pole(100.0, 1e3, 1e5, frequency)
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 1e5))
    assert loops.phase_margin(frequency, magnitude, phase) == pytest.approx(expected, abs=0.3)
    assert 50 < expected < 54


def test_phase_margin_phase_offset_by_turns():
    frequency = np.logspace(0, 8, 1601)
    magnitude, phase = two_pole(100.0, 1e3, 1e5, frequency)
    assert loops.phase_margin(frequency, magnitude, phase + 360) == pytest.approx(
        loops.phase_margin(frequency, magnitude, phase), abs=1e-9)


@pytest.mark.parametrize("gain", [0.5, 1e9])
def test_phase_margin_without_crossing(gain):
    frequency = np.logspace(0, 4, 41)
    magnitude, phase = two_pole(gain, 1e12, 1e13, frequency)
    with pytest.raises(measure.MeasureError):
        loops.phase_margin(frequency, magnitude, phase)


def test_break_loop_moves_only_the_loop_gate():
    text = loops.break_loop((CASES / "bias_loop.spice").read_text(), "ilivet_bias", "VN", "VBP")
    assert "xn2 VBP loop_in VR VSS" in text
    assert "xnk KICK VN VSS VSS" in text and "xn1 VN VN VSS VSS" in text
    assert "lloop VN loop_in 1g" in text and "vloop loop_ac 0 dc 0 ac 1" in text
    assert text.index("vloop") < text.index(".ends ilivet_bias")


@pytest.mark.parametrize("cell, gate, drain", [("ilivet_bias", "VN", "VCAS"), ("ilivet_sense", "VN", "VBP")])
def test_break_loop_missing(cell, gate, drain):
    with pytest.raises(measure.MeasureError):
        loops.break_loop((CASES / "bias_loop.spice").read_text(), cell, gate, drain)
