# ------------------------------------------------------------------------------
# step_check.py   Benches' integration settings against a fine step
# ------------------------------------------------------------------------------
import resource
import sys

import core_bench as bench
import measure

SHIFTS_MV = [-30, 0, 30]
FINE_STEP_LIMIT = 20e-12
FINE_OPTIONS = "option method=trap klu reltol=1e-4 trtol=1"


def compare(shifts_mv, bench_hz, fine_hz):
    """Each bench frequency against the fine one, in % and in mV of threshold through the fine slope."""
    slope = measure.slope_pct_per_mv(shifts_mv, fine_hz)
    rows = []
    for shift, coarse, fine in zip(shifts_mv, bench_hz, fine_hz):
        rows.append({"shift": shift, "bench": coarse, "fine": fine, "pct": (coarse / fine - 1) * 100,
                     "mv": measure.reading_mv(coarse, fine, slope)})
    return slope, rows


def timed_run(cells, name, **settings):
    """Frequencies of the core at each shift, or the error that voided them, and the run's CPU time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        _, results = bench.run_points(cells, [{"shift": shift} for shift in SHIFTS_MV], name, **settings)
        frequencies, error = [result["f"] for result in results], None
    except (bench.BenchError, measure.MeasureError) as failure:
        frequencies, error = None, failure
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return frequencies, error, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def main():
    cells = bench.corner()

    # both runs, whatever the first gives
    bench_hz, bench_error, bench_cpu = timed_run(cells, "step_bench")
    fine_hz, fine_error, fine_cpu = timed_run(cells, "step_fine", options=FINE_OPTIONS, step_limit=FINE_STEP_LIMIT)
    bench.figure("bench_cpu_s", bench_cpu)
    bench.figure("fine_cpu_s", fine_cpu)
    for label, frequencies in (("bench", bench_hz), ("fine", fine_hz)):
        for shift, value in zip(SHIFTS_MV, frequencies or []):
            bench.figure(f"f_{label}_{bench.shift_tag(shift)}_mhz", value / 1e6)

    if fine_hz:
        bench.figure("fine_slope_pct_mv", measure.slope_pct_per_mv(SHIFTS_MV, fine_hz))
    failed = [f"{label} run: {error}" for label, error in (("bench", bench_error), ("fine", fine_error)) if error]
    if failed:
        raise measure.MeasureError("; ".join(failed))

    # differences, referred through the fine slope
    _, rows = compare(SHIFTS_MV, bench_hz, fine_hz)
    bench.figure("bench_slope_pct_mv", measure.slope_pct_per_mv(SHIFTS_MV, bench_hz))
    for row in rows:
        bench.figure(f"diff_{bench.shift_tag(row['shift'])}_pct", row["pct"])
        bench.figure(f"diff_{bench.shift_tag(row['shift'])}_mv", row["mv"])
    print(f"{'shift (mV)':>10} {'bench (MHz)':>12} {'fine (MHz)':>12} {'diff (%)':>9} {'diff (mV)':>10}", file=sys.stderr)
    for row in rows:
        print(f"{row['shift']:>10d} {row['bench'] / 1e6:>12.3f} {row['fine'] / 1e6:>12.3f} {row['pct']:>9.3f} "
              f"{row['mv']:>10.3f}", file=sys.stderr)


if __name__ == "__main__":
    bench.main(main)
