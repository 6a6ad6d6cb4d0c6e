# ------------------------------------------------------------------------------
# model_sweep.py   Model count against shift, temperature and supply
# ------------------------------------------------------------------------------
import csv
from pathlib import Path

import numpy as np

import core_bench as bench
import measure
import model

SHIFTS_MV = list(range(-60, 61))
TEMPS_C = [float(value) for value in range(0, 71, 5)]
SUPPLIES_V = [round(1.62 + 0.02 * step, 2) for step in range(19)]

# The fit spans -45 to +45 mV, so the core is run at the sweep's ends to give
# the model's error where it extrapolates.
END_SHIFTS_MV = [-60, 60]
READING_MV = 30


def linearity(shifts, counts):
    """Least-squares counts per mV, the largest deviation from that line in counts, and the smallest step.

    The smallest step is taken in the direction of the slope, so a negative one marks a
    count that turns back.
    """
    shifts, counts = np.asarray(shifts, float), np.asarray(counts, float)
    if shifts.size < 3 or shifts.size != counts.size or np.any(np.diff(shifts) <= 0):
        raise measure.MeasureError("a sweep needs three or more rising shifts, one count each")
    if np.ptp(counts) == 0:
        raise measure.MeasureError("the count does not move with shift")
    slope, offset = np.polyfit(shifts, counts, 1)
    deviation = float(np.max(np.abs(counts - (slope * shifts + offset))))
    steps = np.diff(counts) * np.sign(slope)
    return float(slope), deviation, float(np.min(steps))


def write_table(path, names, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        writer.writerows(rows)


def main():
    cells = bench.corner()
    folder = Path(cells["dir"])
    parameters = model.fit_from_blocks(cells)
    temp, vdd = cells["temp"], cells["vdd"]

    # model sweeps
    shift_points = [{"shift": shift, "temp": temp, "vdd": vdd} for shift in SHIFTS_MV]
    temp_points = [{"shift": 0, "temp": value, "vdd": vdd} for value in TEMPS_C]
    supply_points = [{"shift": 0, "temp": temp, "vdd": value} for value in SUPPLIES_V]
    results = model.run_model(parameters, cells["corner"], shift_points + temp_points + supply_points, folder, "sweep")
    by_shift = results[:len(SHIFTS_MV)]
    by_temp = results[len(SHIFTS_MV):len(SHIFTS_MV) + len(TEMPS_C)]
    by_supply = results[len(SHIFTS_MV) + len(TEMPS_C):]

    counts = [result["count"] for result in by_shift]
    slope, deviation, smallest = linearity(SHIFTS_MV, counts)
    inner = [index for index, shift in enumerate(SHIFTS_MV) if abs(shift) <= READING_MV]
    inner_slope, inner_deviation, inner_smallest = linearity([SHIFTS_MV[index] for index in inner],
                                                             [counts[index] for index in inner])

    # readings referred through the -30..+30 mV secant, as the specification's rows are
    secant = (counts[SHIFTS_MV.index(READING_MV)] - counts[SHIFTS_MV.index(-READING_MV)]) / (2 * READING_MV)
    if secant == 0:
        raise measure.MeasureError("the count does not move from -30 to +30 mV")
    reference = counts[SHIFTS_MV.index(0)]
    temp_reading = [(result["count"] - reference) / secant for result in by_temp]
    supply_reading = [(result["count"] - reference) / secant for result in by_supply]

    write_table(folder / "sweep_shift.csv", ["shift_mv", "count", "freq_mhz"],
                [(point["shift"], result["count"], result["f_mhz"]) for point, result in zip(shift_points, by_shift)])
    write_table(folder / "sweep_temp.csv", ["temp_c", "count", "reading_mv"],
                [(point["temp"], result["count"], reading) for point, result, reading in zip(temp_points, by_temp, temp_reading)])
    write_table(folder / "sweep_supply.csv", ["vdd_v", "count", "reading_mv"],
                [(point["vdd"], result["count"], reading) for point, result, reading in zip(supply_points, by_supply, supply_reading)])

    # the core at the sweep's ends
    _, core = bench.run_points(cells, [{"shift": shift} for shift in END_SHIFTS_MV], "sweep_ends")
    ends = [by_shift[SHIFTS_MV.index(shift)] for shift in END_SHIFTS_MV]
    error, _ = model.worst_error([result["f_mhz"] for result in ends], [result["f"] / 1e6 for result in core])

    bench.figure("counts_per_mv", abs(secant))
    bench.figure("linearity_mv", deviation / abs(slope))
    bench.figure("smallest_step_counts", smallest)
    bench.figure("monotonic", 1 if smallest > 0 else 0)
    bench.figure("linearity_30_mv", inner_deviation / abs(inner_slope))
    bench.figure("smallest_step_30_counts", inner_smallest)
    bench.figure("monotonic_30", 1 if inner_smallest > 0 else 0)
    bench.figure("count_m60", by_shift[0]["count"])
    bench.figure("count_p60", by_shift[-1]["count"])
    bench.figure("end_error_pct", error)
    bench.figure("temp_reading_spread_mv", measure.spread(temp_reading))
    bench.figure("supply_reading_spread_mv", measure.spread(supply_reading))


if __name__ == "__main__":
    bench.main(main)
