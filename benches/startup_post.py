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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = measure.read_columns(folder / "startup.dat", [name for name, _ in CASES])
    time = columns["time"]
    worst = 0.0
    for name, final_at in CASES:
        current = -columns[name]
        final = float(np.mean(current[time >= FINAL_FROM]))
        # a generator that never started is given the whole run as its settling time
        if final <= STARTED_A:
            print(f"{name}_started = 0")
            settle = time[-1] - final_at
        else:
            settle = measure.level_settling_time(time, current, final_at, 0.01 * final)
        print(f"{name}_settle_us = {settle * 1e6:.6g}")
        print(f"{name}_current_ua = {final * 1e6:.6g}")
        worst = max(worst, settle)
    print(f"settle_us = {worst * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"startup_post failed: {error}", file=sys.stderr)
        sys.exit(1)
