# ------------------------------------------------------------------------------
# test_mismatch.py   Level shares of the mismatch bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_bench as bench  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402


def test_level_reading_known_answer():
    # PSENSE falls 120 mV for +30 mV, so a 4 mV fall reads +1 mV
    assert mismatch.level_reading(0.644, 0.648, 0.528) == pytest.approx(1.0)
    assert mismatch.level_reading(0.652, 0.648, 0.528) == pytest.approx(-1.0)


def test_level_reading_follows_the_slope_sign():
    assert mismatch.level_reading(0.652, 0.648, 0.768) == pytest.approx(1.0)


def test_level_reading_needs_a_step():
    with pytest.raises(measure.MeasureError):
        mismatch.level_reading(0.650, 0.648, 0.648)


def test_level_reading_refuses_a_stray_state():
    assert mismatch.level_reading(0.420, 0.648, 0.528) == pytest.approx(57.0)
    with pytest.raises(measure.MeasureError):
        mismatch.level_reading(1.7999, 0.648, 0.528)


def test_levels_must_agree_with_the_transient():
    mismatch.check_levels({"nominal": 0.6477, "shifted": 0.5282}, {"nominal": 0.6475, "shifted": 0.5280})
    with pytest.raises(measure.MeasureError):
        mismatch.check_levels({"nominal": 1.7999, "shifted": 0.5282}, {"nominal": 0.6475, "shifted": 0.5280})
    with pytest.raises(measure.MeasureError):
        mismatch.check_levels({"nominal": 0.6477, "shifted": 0.5282}, {"nominal": 0.6475, "shifted": 0.6280})


def test_enable_held_at_each_supply():
    assert bench.enable_held(1.8) == "alter ven dc = 1.8"
    assert bench.enable_held(1.62, "vother") == "alter vother dc = 1.62"
    cells = {"header": "h.spice", "netlist": "n.spice"}
    deck = bench.core_testbench(1.8, cells)
    assert "ven en_src 0 dc 1.8" in deck and bench.RING_START in deck


def test_level_lines_print_one_value():
    lines = mismatch.level_lines("bias")
    assert lines[0] == "op" and lines[-1] == "print level_bias"
    log = "level_bias = 6.5278917605e-01\n"
    assert measure.printed_values(log, ["level_bias"]) == {"level_bias": pytest.approx(0.65278917605)}
