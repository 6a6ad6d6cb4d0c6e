# ------------------------------------------------------------------------------
# temp.py   Reading over 0 to 70 C, with each block's share
# ------------------------------------------------------------------------------
import sys

import core_bench as bench
import measure
import supply

TEMPS_C = [0, 17.5, 35, 52.5, 70]
SHIFTS_MV = [-30, 0, 30]

ENDS_C = [0, 35, 70]

# Zero offset sweeps all five temperatures. At -30 and +30 mV the ends and the
# middle keep the bench within CI's CPU time. Full five-point sweeps of commit
# 8ee6f80 (sensing stage and follower extracted) gave the same worst drift at
# tt, slow and fast (8.89, 3.09 and 25.22 mV, each at a monotonic offset); where
# a sweep bends, the ends and the middle read at most 0.34 mV less (+30 mV,
# fast: -7.66, -8.00, -6.35, -3.13, 0 mV).
SWEEPS_C = {-30: ENDS_C, 0: TEMPS_C, 30: ENDS_C}


def referred(results, reference, gains):
    """Each point's VA, PSENSE and frequency referred to threshold, in mV from the reference point."""
    va_gain, psense_gain, hz_per_v = gains
    rows = []
    for result in results:
        rows.append({
            "va": (result["va"] - reference["va"]) / va_gain * 1e3,
            "psense": (result["psense"] - reference["psense"]) / psense_gain * 1e3,
            "f": (result["f"] - reference["f"]) / hz_per_v * 1e3,
        })
    return rows


def gains(results):
    """Signed gains over -30..+30 mV: V/V for VA and PSENSE, Hz/V for frequency."""
    low, _, high = results
    span = (SHIFTS_MV[-1] - SHIFTS_MV[0]) * 1e-3
    return ((high["va"] - low["va"]) / span, (high["psense"] - low["psense"]) / span,
            (high["f"] - low["f"]) / span)


def shares(rows):
    """Total drift and each block's share, as spreads in mV."""
    return {
        "drift_mv": measure.spread(row["f"] for row in rows),
        "sense_share_mv": measure.spread(row["va"] for row in rows),
        "follower_share_mv": measure.spread(row["psense"] - row["va"] for row in rows),
        "vco_share_mv": measure.spread(row["f"] - row["psense"] for row in rows),
    }


def main():
    cells = bench.corner()
    points, places = supply.plan(SWEEPS_C, "temp", cells["temp"])
    _, results = bench.run_points(cells, points, "temp")
    slope_points = results[:len(SHIFTS_MV)]
    chain_gains = gains(slope_points)

    # drift and shares at each offset
    rows, figures = {}, {}
    for number, shift in enumerate(SHIFTS_MV):
        rows[shift] = referred([results[place] for place in places[shift]], slope_points[number], chain_gains)
        figures[shift] = shares(rows[shift])
    shift = supply.worst({offset: figures[offset]["drift_mv"] for offset in SHIFTS_MV})

    for name, value in figures[shift].items():
        bench.figure(name, value)
    print(f"largest temperature drift at {shift:+d} mV", file=sys.stderr)
    for offset in SHIFTS_MV:
        tag = bench.shift_tag(offset)
        for name, value in figures[offset].items():
            bench.figure(name.replace("_mv", f"_{tag}_mv"), value)
    for offset in SHIFTS_MV:
        prefix = "" if offset == 0 else f"{bench.shift_tag(offset)}_"
        for temp, row in zip(SWEEPS_C[offset], rows[offset]):
            bench.figure(f"reading_{prefix}{str(temp).replace('.', 'p')}c_mv", row["f"])


if __name__ == "__main__":
    bench.main(main)
