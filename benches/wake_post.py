# ------------------------------------------------------------------------------
# wake_post.py   Settling time of the frequency after enable
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import measure

ENABLE_AT = 20e-9
FINAL_FROM = 1.6e-6
STOP = 2.5e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = measure.read_columns(folder / "wake.dat", ["ckv", "supply"])
    keep = columns["time"] <= STOP
    settle = measure.settling_time(columns["time"][keep], columns["ckv"][keep], vdd / 2, ENABLE_AT,
                                   tolerance=0.01, final_from=FINAL_FROM)
    print(f"settle_us = {settle * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"wake_post failed: {error}", file=sys.stderr)
        sys.exit(1)
