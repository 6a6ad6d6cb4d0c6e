# ------------------------------------------------------------------------------
# temp.py   Reading over 0 to 70 C, with each block's share
# ------------------------------------------------------------------------------
import core_bench as bench
import measure

TEMPS_C = [0, 17.5, 35, 52.5, 70]
SHIFTS_MV = [-30, 0, 30]


def referred(results, reference, gains):
    """Each point's VA, PSENSE and frequency referred to threshold, in mV from the reference point."""
    va_gain, psense_gain, slope = gains
    rows = []
    for result in results:
        rows.append({
            "va": (result["va"] - reference["va"]) / va_gain * 1e3,
            "psense": (result["psense"] - reference["psense"]) / psense_gain * 1e3,
            "f": (result["f"] / reference["f"] - 1) / slope * 1e3,
        })
    return rows


def gains(results):
    """Signed gains over -30..+30 mV: V/V for VA and PSENSE, fraction of f(0) per V for frequency."""
    low, mid, high = results
    span = (SHIFTS_MV[-1] - SHIFTS_MV[0]) * 1e-3
    return ((high["va"] - low["va"]) / span, (high["psense"] - low["psense"]) / span,
            (high["f"] - low["f"]) / (mid["f"] * span))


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
    points = [{"shift": shift, "temp": cells["temp"]} for shift in SHIFTS_MV] + [{"shift": 0, "temp": temp} for temp in TEMPS_C]
    _, results = bench.run_points(cells, points, "temp")
    slope_points, temp_points = results[:3], results[3:]
    rows = referred(temp_points, slope_points[1], gains(slope_points))
    for name, value in shares(rows).items():
        bench.figure(name, value)
    for temp, row in zip(TEMPS_C, rows):
        bench.figure(f"reading_{str(temp).replace('.', 'p')}c_mv", row["f"])


if __name__ == "__main__":
    bench.main(main)
