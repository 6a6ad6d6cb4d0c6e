# ------------------------------------------------------------------------------
# startup_post.py   Generator current settling after supply or enable
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

import measure

# case, time at which the supply or enable is final
CASES = [("fast", 1e-6), ("slow", 100e-6), ("late", 1e-6)]
FINAL_FROM = 105e-6
STARTED_A = 100e-9

# A started generator holds n·UT·ln 4 across its source resistor, 35 to 70 mV
# over 0 to 70 C and every corner. A kick that never lets go forces VBP low,
# and the drop then reaches hundreds of mV.
DELTA_VGS_V = (0.030, 0.080)
KICK_LOW_V = 0.1


def case_figures(time, current, kick, delta, final_at):
    """Settling time of one start case, or the whole run if the generator did not start as designed."""
    late = time >= FINAL_FROM
    final = float(np.mean(current[late]))
    kick_end = float(np.mean(kick[late]))
    delta_end = float(np.mean(delta[late]))
    started = final > STARTED_A and kick_end <= KICK_LOW_V and DELTA_VGS_V[0] <= delta_end <= DELTA_VGS_V[1]
    if started:
        settle = measure.level_settling_time(time, current, final_at, 0.01 * final)
    else:
        settle = time[-1] - final_at
    return {"settle": settle, "current": final, "kick": kick_end, "delta": delta_end, "started": started}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = [name for name, _ in CASES]
    columns = measure.read_columns(folder / "startup.dat",
                                   names + [f"{name}_kick" for name in names] + [f"{name}_vr" for name in names])
    time = columns["time"]
    worst = 0.0
    for name, final_at in CASES:
        result = case_figures(time, -columns[name], columns[f"{name}_kick"], columns[f"{name}_vr"], final_at)
        print(f"{name}_started = {int(result['started'])}")
        print(f"{name}_settle_us = {result['settle'] * 1e6:.6g}")
        print(f"{name}_current_ua = {result['current'] * 1e6:.6g}")
        print(f"{name}_kick_v = {result['kick']:.6g}")
        print(f"{name}_delta_vgs_mv = {result['delta'] * 1e3:.6g}")
        worst = max(worst, result["settle"])
    print(f"settle_us = {worst * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"startup_post failed: {error}", file=sys.stderr)
        sys.exit(1)
