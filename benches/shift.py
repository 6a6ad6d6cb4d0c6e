# ------------------------------------------------------------------------------
# shift.py   Core at -30, 0 and +30 mV of pair threshold shift
# ------------------------------------------------------------------------------
import sys

import core_bench as bench
import measure

SHIFTS_MV = [-30, 0, 30]


def main():
    cells = bench.corner()
    base, results = bench.run_points(cells, [{"shift": shift} for shift in SHIFTS_MV], "shift", probes=True)
    frequencies = [result["f"] for result in results]

    # rows
    bench.figure("sens_vv", measure.secant_sensitivity(SHIFTS_MV, [result["psense"] for result in results]))
    bench.figure("slope_pct_mv", measure.slope_pct_per_mv(SHIFTS_MV, frequencies))
    bench.figure("fmin_mhz", min(frequencies) / 1e6)
    bench.figure("fmax_mhz", max(frequencies) / 1e6)
    bench.figure("prescale_error", max(result["prescale_error"] for result in results))

    # gain chain and levels
    bench.figure("sense_gain_vv", measure.secant_sensitivity(SHIFTS_MV, [result["va"] for result in results]))
    for shift, result in zip(SHIFTS_MV, results):
        tag = bench.shift_tag(shift)
        bench.figure(f"f_{tag}_mhz", result["f"] / 1e6)
        bench.figure(f"va_{tag}_v", result["va"])
        bench.figure(f"psense_{tag}_v", result["psense"])
        bench.figure(f"power_{tag}_uw", result["power"] * 1e6)

    # mirror ratios at zero shift, and the smallest saturation margin of the chain
    for label, value in results[1]["ratios"].items():
        bench.figure(f"ratio_{label}", value)

    # pair A's current over pair B's, the farthest from one
    splits = [result["ratios"]["sense_pair_a_b"] for result in results]
    for shift, value in zip(SHIFTS_MV, splits):
        bench.figure(f"pair_split_{bench.shift_tag(shift)}", value)
    bench.figure("pair_split", max(splits, key=lambda value: abs(value - 1)))
    for shift, result in zip(SHIFTS_MV, results):
        tag = bench.shift_tag(shift)
        bench.figure(f"margin_{tag}_mv", result["margin"][0] * 1e3)
    least = min((result["margin"] + (shift,) for shift, result in zip(SHIFTS_MV, results)))
    bench.figure("margin_min_mv", least[0] * 1e3)
    print(f"smallest saturation margin: {least[1]} at {least[2]:+d} mV", file=sys.stderr)

    # kit threshold of each pair device
    for index, value in enumerate(base):
        bench.figure(f"pair{index + 1}_delvto_mv", value * 1e3)


if __name__ == "__main__":
    bench.main(main)
