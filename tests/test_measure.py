# ------------------------------------------------------------------------------
# test_measure.py   Known answers for the bench measurements
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

sys.path.insert(0, str(CASES))

import measure  # noqa: E402
import record_ckv  # noqa: E402
import temp  # noqa: E402


def square(frequency, stop, step=5e-12, duty=0.5, phase=0.0):
    time = np.arange(0, stop, step)
    cycle = (time * frequency + phase) % 1.0
    return time, np.where(cycle < duty, 1.8, 0.0)


def ring(edges, high=2e-9, step=5e-12):
    """A 1.8 V pulse of width high from each rising edge, over 20 ns past the last."""
    time = np.arange(0, edges[-1] + 20e-9, step)
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + high)] = 1.8
    return time, value


# ------------------------------------------------------------------------------
# Numbers and printed values
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("0.15", 0.15), ("150n", 150e-9), ("1.5e-07", 1.5e-7), ("10k", 1e4),
                                         ("1meg", 1e6), ("2.5u", 2.5e-6), ("{0.42}", 0.42)])
def test_spice_number(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "1..2", "l=0.15"])
def test_spice_number_garbled(text):
    with pytest.raises(measure.MeasureError):
        measure.spice_number(text)


def test_printed_values():
    log = "Note: something\nbase0 = 6.220317e-02\nbase1 = -1.5e-03\n"
    assert measure.printed_values(log, ["base0", "base1"]) == {"base0": 0.06220317, "base1": -0.0015}


@pytest.mark.parametrize("log", ["base0 = 1\n", "base0 = 1\nbase1 = x\n", "base0 = 1\nbase1 = 2\nbase1 = 3\n",
                                 "base0 = 1\nbase1 = nan\n"])
def test_printed_values_bad(log):
    with pytest.raises(measure.MeasureError):
        measure.printed_values(log, ["base0", "base1"])


def test_read_columns_bad(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(CASES / "garbled.dat", ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(CASES / "one_vector.dat", ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "missing.dat", ["a"])


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------
def test_frequency_known():
    time, value = square(250e6, 200e-9)
    assert measure.frequency(time, value, 0.9, 20e-9, 200e-9) == pytest.approx(250e6, rel=1e-3)


def test_frequency_counts_rising_edges_only():
    # a 25 % duty cycle puts rising edges at whole periods; falling edges would sit a quarter period later
    time, value = square(100e6, 100e-9, duty=0.25, phase=0.5)
    edges = measure.rising_edges(time, value, 0.9)
    cycles = edges * 100e6 + 0.5
    assert np.allclose(cycles, np.round(cycles), atol=2e-3)
    assert len(edges) == 10


def test_frequency_no_edges():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.full_like(time, 1.8), 0.9, 0, 1e-6)


def test_frequency_uneven_ring_within_tolerance():
    # periods of 4 ns with every fifth 10 % long: 100 edges over 396 periods' worth of 4 ns
    periods = np.tile([4e-9, 4e-9, 4e-9, 4e-9, 4.4e-9], 20)
    edges = np.concatenate([[10e-9], 10e-9 + np.cumsum(periods)])
    time, value = ring(edges)
    assert measure.frequency(time, value, 0.9, 5e-9, 500e-9) == pytest.approx(100 / (edges[-1] - edges[0]), rel=1e-4)


@pytest.mark.parametrize("missing", [3, 40])
def test_frequency_dropped_edge(missing):
    # one pulse of a 250 MHz ring left out, early or late in the window
    edges = np.delete(10e-9 + 4e-9 * np.arange(50), missing)
    time, value = ring(edges)
    with pytest.raises(measure.MeasureError, match="dropped or doubled"):
        measure.frequency(time, value, 0.9, 5e-9, 220e-9)


@pytest.mark.parametrize("extra", [4, 44])
def test_frequency_doubled_edge(extra):
    # a glitch through the threshold 1.2 ns into one period adds a rising edge
    edges = 10e-9 + 4e-9 * np.arange(50)
    time, value = ring(np.sort(np.append(edges, edges[extra] + 1.2e-9)), high=0.6e-9)
    with pytest.raises(measure.MeasureError, match="dropped or doubled"):
        measure.frequency(time, value, 0.9, 5e-9, 220e-9)


@pytest.mark.parametrize("ratio, fails", [(1.2, False), (0.8, False), (1.3, True), (0.7, True), (2.0, True),
                                          (0.5, True)])
def test_check_periods_tolerance(ratio, fails):
    periods = np.full(20, 5e-9)
    periods[7] *= ratio
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    if fails:
        with pytest.raises(measure.MeasureError):
            measure.check_periods(edges, "in the test")
    else:
        measure.check_periods(edges, "in the test")


def test_frequency_recorded_sf_bench_settings():
    # the skewed-corner ring read with the benches' integration settings drops edges
    columns = measure.read_columns(CASES / "ckv_sf_bench.dat", ["ckv"])
    with pytest.raises(measure.MeasureError, match="dropped or doubled"):
        measure.frequency(columns["time"], columns["ckv"], 0.9, 0.3e-6, 0.8e-6)


def test_frequency_recorded_sf_fine_step():
    columns = measure.read_columns(CASES / "ckv_sf_fine.dat", ["ckv"])
    frequency = measure.frequency(columns["time"], columns["ckv"], 0.9, 0.3e-6, 0.8e-6)
    assert 93e6 <= frequency <= 95e6


def test_recorded_case_reduction_keeps_edges():
    # a 300 MHz sine sampled every 5 ps, and its points around the crossings alone
    time = np.arange(0, 100e-9, 5e-12)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 300e6 * time)
    reduced = record_ckv.crossing_points(time, value, [0.8, 0.9])
    assert reduced[0].size < time.size / 20
    assert np.array_equal(measure.rising_edges(*reduced, 0.9), measure.rising_edges(time, value, 0.9))


def test_count_edges_and_prescale():
    time, fast = square(400e6, 1e-6)
    _, slow = square(100e6, 1e-6)
    fast_edges = measure.count_edges(time, fast, 0.9, 0.1e-6, 0.9e-6)
    slow_edges = measure.count_edges(time, slow, 0.9, 0.1e-6, 0.9e-6)
    assert fast_edges == 320 and slow_edges == 80


def test_settling_time_known():
    # frequency approaches 300 MHz as 1 - 0.1 exp(-t / 100 ns); it is within 1 % from 100 ns x ln 10
    step, stop, tau = 2e-12, 1.5e-6, 100e-9
    time = np.arange(0, stop, step)
    frequency = 300e6 * (1 - 0.1 * np.exp(-time / tau))
    phase = np.cumsum(frequency) * step
    value = np.where(phase % 1.0 < 0.5, 1.8, 0.0)
    settle = measure.settling_time(time, value, 0.9, 0.0, tolerance=0.01, final_from=1.0e-6)
    assert settle == pytest.approx(tau * math.log(10), abs=5e-9)


def test_settling_time_dropped_edge_in_final_stretch():
    # the 300 MHz ring of the known case with one pulse left out after 1.2 us
    step, stop, tau = 2e-12, 1.5e-6, 100e-9
    time = np.arange(0, stop, step)
    frequency = 300e6 * (1 - 0.1 * np.exp(-time / tau))
    phase = np.cumsum(frequency) * step
    value = np.where((phase % 1.0 < 0.5) & (np.floor(phase) != 370), 1.8, 0.0)
    with pytest.raises(measure.MeasureError, match="dropped or doubled"):
        measure.settling_time(time, value, 0.9, 0.0, tolerance=0.01, final_from=1.0e-6)


def test_level_settling_time_known():
    time = np.linspace(0, 10e-6, 10001)
    value = 5e-6 * (1 - np.exp(-time / 1e-6))
    settle = measure.level_settling_time(time, value, 0.0, 0.01 * 5e-6)
    assert settle == pytest.approx(1e-6 * math.log(100), rel=1e-2)


def test_level_settling_time_unsettled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.level_settling_time(time, np.sin(time * 4e7), 0.0, 1e-3)


# ------------------------------------------------------------------------------
# Figures of the specification
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("shifts, outputs", [([-30, 0, 30], [1.00, 0.88, 0.79]), ([30, -30, 0], [0.79, 1.00, 0.88]),
                                             ([-30, 0, 30], [0.79, 0.88, 1.00])])
def test_secant_sensitivity_takes_the_smaller(shifts, outputs):
    # secants of 4 V/V and 3 V/V, in either order and either sign
    assert measure.secant_sensitivity(shifts, outputs) == pytest.approx(3.0)


@pytest.mark.parametrize("shifts, frequencies", [([-30, 0, 30], [90e6, 100e6, 112e6]), ([0, 30, -30], [100e6, 112e6, 90e6]),
                                                 ([-30, 0, 30], [112e6, 100e6, 90e6])])
def test_slope(shifts, frequencies):
    assert measure.slope_pct_per_mv(shifts, frequencies) == pytest.approx(22 / 60)


@pytest.mark.parametrize("shifts", [[-30, 0], [-30, -30, 30], [0, 10, 30]])
def test_slope_bad_points(shifts):
    with pytest.raises(measure.MeasureError):
        measure.slope_pct_per_mv(shifts, [1e8] * len(shifts))


def test_reading_and_spread():
    assert measure.reading_mv(101e6, 100e6, 0.5) == pytest.approx(2.0)
    assert measure.spread([3.0, -1.0, 2.0]) == 4.0
    assert measure.spread([-1.0, 3.0]) == 4.0
    with pytest.raises(measure.MeasureError):
        measure.spread([1.0])


def test_temperature_shares():
    # VA drifts 3 mV of threshold, the follower adds 2 mV, the VCO subtracts 4 mV: shares 3, 2, 4 and total 1
    rows = [{"va": 0.0, "psense": 0.0, "f": 0.0}, {"va": 3.0, "psense": 5.0, "f": 1.0}]
    shares = temp.shares(rows)
    assert shares == {"drift_mv": 1.0, "sense_share_mv": 3.0, "follower_share_mv": 2.0, "vco_share_mv": 4.0}


def test_temperature_referral():
    # VA gain 2 V/V, PSENSE gain -4 V/V, 0.5 %/mV of 100 MHz: 10 mV of drift everywhere
    reference = {"va": 0.8, "psense": 1.2, "f": 100e6}
    result = {"va": 0.82, "psense": 1.16, "f": 105e6}
    row = temp.referred([result], reference, (2.0, -4.0, 5e8))[0]
    assert row == pytest.approx({"va": 10.0, "psense": 10.0, "f": 10.0})


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, names", [("sense_schematic.spice", ["xa1", "xb1", "xb2", "xa2"]),
                                         ("sense_extracted.spice", ["x2", "x3", "x4", "x5"])])
def test_pair_devices(case, names):
    assert measure.pair_devices((CASES / case).read_text()) == names


def test_pair_devices_missing():
    with pytest.raises(measure.MeasureError):
        measure.pair_devices((CASES / "sense_nopair.spice").read_text())
    with pytest.raises(measure.MeasureError):
        measure.pair_devices("* empty\n")


def test_inner_device():
    name = measure.inner_device(["xcore", "xsense"], "XA1")
    assert name == "m.xcore.xsense.xa1.msky130_fd_pr__nfet_01v8"


# ------------------------------------------------------------------------------
# Post scripts fail on a missing or garbled waveform
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("script, data", [("startup_post.py", "startup.dat")])
def test_post_scripts_fail_on_bad_input(tmp_path, script, data):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    (tmp_path / data).write_text((CASES / "garbled.dat").read_text())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0


def startup_data(path, kick_end=0.0, delta_end=0.05):
    """Three currents settling as 1 - exp(-t / 0.2 us) from their start, with KICK and the drop across RS."""
    time = np.arange(0, 110e-6, 10e-9)
    currents, kicks, deltas = [], [], []
    for start in (1e-6, 100e-6, 1e-6):
        currents.append(np.where(time > start, -5e-6 * (1 - np.exp(-(time - start) / 0.2e-6)), 0.0))
        kicks.append(np.where(time > start + 0.5e-6, kick_end, 1.5))
        deltas.append(np.where(time > start, delta_end, 0.0))
    columns = []
    for vector in currents + kicks + deltas:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def run_startup_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], env=environment,
                          capture_output=True, text=True, check=True)
    return measure.printed_values(done.stdout, ["settle_us", "fast_started", "late_kick_v"])


def test_startup_post_known(tmp_path):
    startup_data(tmp_path / "startup.dat")
    values = run_startup_post(tmp_path)
    assert values["settle_us"] == pytest.approx(0.2 * math.log(100), abs=0.02)
    assert values["fast_started"] == 1


@pytest.mark.parametrize("kick_end, delta_end", [(1.2, 0.05), (0.0, 0.4), (0.0, 0.01)])
def test_startup_post_held_kick_fails(tmp_path, kick_end, delta_end):
    # a kick that stays high, or a drop across RS far from n·UT·ln 4, counts as no start
    startup_data(tmp_path / "startup.dat", kick_end, delta_end)
    values = run_startup_post(tmp_path)
    assert values["fast_started"] == 0
    assert values["settle_us"] > 100


def test_pair_devices_skip_layout_dummies():
    text = """.subckt ilivet_sense VDD VSS VA
X0 x ga VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 VA VA s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""
    assert measure.pair_devices(text) == ["x0", "x2"]
