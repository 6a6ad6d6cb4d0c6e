# ------------------------------------------------------------------------------
# plot_model_curves.py   Generator of the model's count and reading plots in doc/
# ------------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = [("tt", "#1f77b4"), ("slow", "#d62728"), ("fast", "#2ca02c")]


def table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"can't read {path}: {error}")
    if len(rows) < 2:
        raise SystemExit(f"{path} holds fewer than two rows")
    try:
        return {name: [float(row[name]) for row in rows] for name in rows[0]}
    except (TypeError, ValueError):
        raise SystemExit(f"{path} holds a value that is not a number")


def main(runs, count_plot, environment_plot):
    runs = Path(runs) / "spec" / "model_sweep"
    tables = {corner: {kind: table(runs / corner / f"sweep_{kind}.csv") for kind in ("shift", "temp", "supply")}
              for corner, _ in CORNERS}

    # count against shift
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner, colour in CORNERS:
        shift = tables[corner]["shift"]
        axes.plot(shift["shift_mv"], shift["count"], color=colour, label=corner)
    axes.axhline(500, color="grey", linestyle=":", linewidth=1)
    axes.axvspan(-30, 30, color="grey", alpha=0.08)
    axes.set_xlabel("Pair threshold shift (mV)")
    axes.set_ylabel("COUNT in 20 µs")
    axes.set_title("Model count against threshold shift")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(count_plot)

    # reading against temperature and supply
    figure, (warm, supply) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=110, sharey=True)
    for corner, colour in CORNERS:
        warm.plot(tables[corner]["temp"]["temp_c"], tables[corner]["temp"]["reading_mv"], color=colour, label=corner)
        supply.plot(tables[corner]["supply"]["vdd_v"], tables[corner]["supply"]["reading_mv"], color=colour, label=corner)
    warm.set_xlabel("Temperature (°C)")
    supply.set_xlabel("Supply (V)")
    warm.set_ylabel("Reading error (mV of threshold)")
    for axes in (warm, supply):
        axes.grid(alpha=0.3)
    supply.legend()
    figure.suptitle("Model reading at zero shift")
    figure.tight_layout()
    figure.savefig(environment_plot)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_model_curves.py RUNS COUNT_PNG ENVIRONMENT_PNG")
    main(*sys.argv[1:])
