# ------------------------------------------------------------------------------
# test_step_check.py   Known answers for the fine-step check
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_bench  # noqa: E402
import measure  # noqa: E402
import step_check  # noqa: E402


# ------------------------------------------------------------------------------
# Differences against the fine run
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_compare_known(order):
    # fine slope 22 MHz over 60 mV at 100 MHz, 0.3667 %/mV; bench 1 % high, 0.5 % high and 1 % low
    shifts = [[-30, 0, 30][index] for index in order]
    fine = [[90e6, 100e6, 112e6][index] for index in order]
    coarse = [[90.9e6, 100.5e6, 110.88e6][index] for index in order]
    slope, rows = step_check.compare(shifts, coarse, fine)
    assert slope == pytest.approx(22 / 60)
    found = {row["shift"]: (row["pct"], row["mv"]) for row in rows}
    assert found[-30] == pytest.approx((1.0, 60 / 22))
    assert found[0] == pytest.approx((0.5, 30 / 22))
    assert found[30] == pytest.approx((-1.0, -60 / 22))


@pytest.mark.parametrize("fine", [[90e6, 0.0, 112e6], [90e6, 100e6]])
def test_compare_bad_fine_run(fine):
    with pytest.raises(measure.MeasureError):
        step_check.compare([-30, 0, 30][:len(fine)], [90e6, 100e6, 112e6][:len(fine)], fine)


# ------------------------------------------------------------------------------
# Either run's failure fails the check
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("failing", ["step_bench", "step_fine"])
def test_failed_run_fails(monkeypatch, capsys, failing):
    def run_points(cells, points, name, **settings):
        if name == failing:
            raise measure.MeasureError("3 of 6 periods lie over 25 % from their median")
        return [0.0], [{"f": 100e6 + 10e6 * point["shift"] / 30} for point in points]

    monkeypatch.setattr(core_bench, "corner", lambda: {"vdd": 1.8})
    monkeypatch.setattr(core_bench, "run_points", run_points)
    with pytest.raises(measure.MeasureError, match=failing.replace("step_", "")):
        step_check.main()

    # the other run's figures are still printed
    other = "fine" if failing == "step_bench" else "bench"
    printed = capsys.readouterr().out
    assert f"f_{other}_0_mhz = 100" in printed
    assert ("fine_slope_pct_mv = 0.333333" in printed) == (failing == "step_bench")
