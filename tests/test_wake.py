# ------------------------------------------------------------------------------
# test_wake.py   Wake bench: deck, settling per offset, worst and idle
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import wake  # noqa: E402

DEVICES = ["m.xcore.xsense.xpa1.msky130_fd_pr__nfet_01v8", "m.xcore.xsense.xpb1.msky130_fd_pr__nfet_01v8"]
CELLS = {"header": "/run/header.spice", "netlist": "/run/cells.spice", "vdd": 1.62}
STEP = 5e-12


# ------------------------------------------------------------------------------
# Waveforms with a known answer
# ------------------------------------------------------------------------------
def wake_file(path, tau, idle_a=20e-9, stop=None, drift=0.0, delay=0.0):
    """CKV whose frequency approaches 250 MHz as 1 - 0.1 exp(-t / tau) from EN, then stops at the end
    of the run, and a supply current of idle_a after that. It is within 1 % from tau x ln 10. A drift
    adds a ramp of that share of the frequency over the run, and a delay holds it 10 % low that long."""
    stop = wake.RUN + 0.05e-6 if stop is None else stop
    time = np.arange(0, stop, STEP)
    running = (time >= wake.ENABLE_AT) & (time <= wake.RUN)
    since = np.maximum(time - wake.ENABLE_AT - delay, 0.0)
    shape = (1 - 0.1 * np.exp(-since / tau)) * (1 + drift * time / wake.RUN)
    frequency = np.where(running, 250e6 * shape, 0.0)
    phase = np.cumsum(frequency) * STEP
    ckv = np.where(running & (phase % 1.0 < 0.5), 1.62, 0.0)
    supply = np.where(time > wake.RUN, -idle_a, -20e-6)
    np.savetxt(path, np.column_stack([time, ckv, time, supply]), fmt="%.9e")
    return path


def idle_file(path, idle_a):
    # the supply current alone is read there, so a coarse grid with no ring will do
    time = np.linspace(0, wake.IDLE_TO, 2001)
    supply = np.where(time > wake.RUN, -idle_a, -20e-6)
    np.savetxt(path, np.column_stack([time, np.zeros_like(time), time, supply]), fmt="%.9e")
    return path


def test_settle_time_known(tmp_path):
    tau = 100e-9
    settle = wake.settle_time(wake_file(tmp_path / "wake0.dat", tau), 1.62)
    assert settle == pytest.approx(tau * math.log(10), abs=8e-9)


def test_settle_time_orders_two_runs(tmp_path):
    quick = wake.settle_time(wake_file(tmp_path / "wake0.dat", 60e-9), 1.62)
    slow = wake.settle_time(wake_file(tmp_path / "wake1.dat", 120e-9), 1.62)
    assert slow == pytest.approx(2 * quick, rel=0.1)


def test_settle_time_reads_a_late_wake(tmp_path):
    # within 1 % near 1.47 us, as the ring at ff, 1.62 V, 0 C and -30 mV once was
    tau = 100e-9
    delay = 1.47e-6 - tau * math.log(10)
    settle = wake.settle_time(wake_file(tmp_path / "wake0.dat", tau, delay=delay), 1.62)
    assert settle == pytest.approx(1.47e-6, abs=10e-9)


def test_settle_time_fails_where_the_final_value_is_taken(tmp_path):
    with pytest.raises(measure.MeasureError):
        wake.settle_time(wake_file(tmp_path / "wake0.dat", 100e-9, delay=wake.FINAL_FROM), 1.62)


def test_settle_time_unsettled_run_fails(tmp_path):
    # a ramp of 30 % over the run leaves the window's start 3 % below its mean
    with pytest.raises(measure.MeasureError):
        wake.settle_time(wake_file(tmp_path / "wake0.dat", 100e-9, drift=0.3), 1.62)


def test_idle_current_known(tmp_path):
    assert wake.idle_current(idle_file(tmp_path / "wake2.dat", 20e-9)) == pytest.approx(20e-9, rel=1e-6)
    assert wake.idle_current(idle_file(tmp_path / "wake2.dat", 35e-9)) == pytest.approx(35e-9, rel=1e-6)


def test_idle_current_needs_the_idle_window(tmp_path):
    with pytest.raises(measure.MeasureError):
        wake.idle_current(wake_file(tmp_path / "wake0.dat", 100e-9))


# ------------------------------------------------------------------------------
# Worst offset
# ------------------------------------------------------------------------------
def test_worst_picks_the_longest_in_both_orders():
    assert wake.worst({-30: 0.9e-6, 0: 0.6e-6, 30: 0.5e-6}) == (-30, 0.9e-6)
    assert wake.worst({-30: 0.5e-6, 0: 0.6e-6, 30: 0.9e-6}) == (30, 0.9e-6)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        wake.worst({})


def test_tags():
    assert [wake.bench.shift_tag(shift) for shift in wake.SHIFTS_MV] == ["m30", "0", "p30"]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        wake.settle_time(tmp_path / "wake0.dat", 1.62)
    with pytest.raises(measure.MeasureError):
        wake.idle_current(tmp_path / "wake2.dat")


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        wake.settle_time(CASES / "garbled.dat", 1.62)
    with pytest.raises(measure.MeasureError):
        wake.idle_current(CASES / "garbled.dat")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_deck_shifts_before_each_run():
    text = wake.deck(CELLS, DEVICES, wake.SHIFTS_MV)
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    runs = [index for index in range(len(text)) if text.startswith("\ntran ", index)]
    assert len(runs) == 3
    for run, shift in zip(runs, ("-0.03", "0", "0.03")):
        alter = text.index(f"alter @{DEVICES[1]}[delvto] = base1 + {shift}\n")
        assert alter < run and all(not (alter < other < run) for other in runs if other != run)
    assert text.index("let base0 =") < runs[0]
    assert f"tran 5e-11 {wake.RUN:g} 0 5e-11" in text and f"tran 5e-11 {wake.IDLE_TO:g} 0 5e-11" in text
    assert text.rindex(f"tran 5e-11 {wake.IDLE_TO:g}") == runs[-1] + 1
