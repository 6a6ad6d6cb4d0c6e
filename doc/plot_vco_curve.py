# ------------------------------------------------------------------------------
# plot_vco_curve.py   Generator of the VCO transfer-curve plot in doc/
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = [("tt", "#1f77b4"), ("slow", "#d62728"), ("fast", "#2ca02c"), ("sf", "#9467bd"), ("fs", "#ff7f0e")]


def figures(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise SystemExit(f"{path} holds no figures")
    return values


def curve(values):
    drops = sorted({int(name[2:6]) for name in values if re.match(r"f_\d{4}_mhz", name)})
    if len(drops) < 2:
        raise SystemExit("the VCO curve has fewer than two points")
    return ([drop / 1000 for drop in drops], [values[f"i_{drop:04d}_ua"] for drop in drops],
            [values[f"f_{drop:04d}_mhz"] for drop in drops])


def interpolate(x, xs, ys):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise SystemExit(f"VDD - PSENSE of {x:.3f} V is outside the swept curve")


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_vco_curve.py RUN_FOLDER... PNG")
    runs, png = [Path(folder) for folder in sys.argv[1:-1]], sys.argv[-1]
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for corner, colour in CORNERS:
        found = [run for run in runs if (run / "spec" / "vco_curve" / corner / "command.log").is_file()]
        if len(found) != 1:
            raise SystemExit(f"corner {corner} is in {len(found)} of the run folders, need one")
        run = found[0]
        values = figures(run / "spec" / "vco_curve" / corner / "command.log")
        drops, currents, frequencies = curve(values)
        axes.plot(currents, frequencies, "-o", color=colour, markersize=3, label=corner)

        # operating range of the whole core at -30 to +30 mV
        shift = figures(run / "spec" / "shift" / corner / "command.log")
        ends = [values["vdd_v"] - shift[f"psense_{tag}_v"] for tag in ("m30", "p30")]
        span = [interpolate(drop, drops, currents) for drop in ends]
        axes.plot(span, [interpolate(drop, drops, frequencies) for drop in ends], "s", color=colour,
                  markersize=7, markerfacecolor="none")
        axes.axvspan(min(span), max(span), color=colour, alpha=0.12)
    axes.set_xlabel("converter current into VR (uA)")
    axes.set_ylabel("CKV (MHz)")
    axes.axhline(100, color="grey", linewidth=0.8, linestyle="--")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main()
