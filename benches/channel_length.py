# ------------------------------------------------------------------------------
# channel_length.py   Kit threshold and DIBL against channel length
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

import core_bench as bench
import measure

LENGTHS_UM = [0.15, 0.18, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 2, 4]
WIDTH_UM = 1
DRAINS_V = [0.05, 1.8]
UNIT_CURRENT_A = 100e-9
GATE_STEP_V = 2e-3
REFERENCE_UM = 4
DIBL_FACTOR = 2

KINDS = {"nfet": ("sky130_fd_pr__nfet_01v8", 1), "pfet": ("sky130_fd_pr__pfet_01v8", -1)}


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def threshold(gate_v, current_a, target_a):
    """Gate drive |VGS| at which |ID| first reaches target, interpolated on log |ID|."""
    gate, current = np.abs(np.asarray(gate_v, float)), np.abs(np.asarray(current_a, float))
    if gate.shape != current.shape or gate.size < 3:
        raise measure.MeasureError("gate and current must be equal arrays of three or more points")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise measure.MeasureError("the sweep holds values that are not finite")
    if np.any(np.diff(gate) <= 0):
        raise measure.MeasureError("the gate drive must rise through the sweep")
    if not target_a > 0:
        raise measure.MeasureError("the target current must be positive")
    above = np.nonzero(current >= target_a)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasureError(f"the sweep does not cross {target_a:.3g} A from below")
    index = above[0]
    low, high = np.log(max(current[index - 1], 1e-30)), np.log(current[index])
    share = (np.log(target_a) - low) / (high - low)
    return float(gate[index - 1] + share * (gate[index] - gate[index - 1]))


def dibl_mv_per_v(threshold_low_v, threshold_high_v, drain_low_v, drain_high_v):
    """Fall of the threshold per volt of drain bias, in mV/V."""
    span = abs(drain_high_v) - abs(drain_low_v)
    if not span > 0:
        raise measure.MeasureError("the second drain bias must be the larger")
    return (threshold_low_v - threshold_high_v) / span * 1e3


def long_channel_length(lengths_um, dibl, reference_um=REFERENCE_UM, factor=DIBL_FACTOR):
    """Shortest length at which every kind's DIBL is at most factor times its own at the reference length.

    dibl maps each kind to a list of DIBL values, one a length.
    """
    lengths = list(lengths_um)
    if reference_um not in lengths:
        raise measure.MeasureError(f"the reference length {reference_um} um is not in the sweep")
    if not dibl:
        raise measure.MeasureError("no device kinds to judge")
    reference = lengths.index(reference_um)
    for kind, values in dibl.items():
        if len(values) != len(lengths):
            raise measure.MeasureError(f"{kind} has {len(values)} DIBL values for {len(lengths)} lengths")
        if not values[reference] > 0:
            raise measure.MeasureError(f"{kind} DIBL at {reference_um} um is not positive")
    for number, length in sorted(enumerate(lengths), key=lambda item: item[1]):
        if all(values[number] <= factor * values[reference] for values in dibl.values()):
            return length
    raise measure.MeasureError("no length meets the DIBL rule")


def sweep_thresholds(path, count, lengths_um=None):
    """Thresholds of the devices of one wrdata sweep, one a length, at 100 nA x W/L."""
    lengths = LENGTHS_UM if lengths_um is None else lengths_um
    if len(lengths) != count:
        raise measure.MeasureError(f"{count} devices for {len(lengths)} lengths")
    names = [f"l{number}" for number in range(count)]
    columns = measure.read_columns(path, names)
    return [threshold(columns["time"], columns[name], UNIT_CURRENT_A * WIDTH_UM / length)
            for name, length in zip(names, lengths)]


def tag(length_um):
    return f"{length_um:g}".replace(".", "p")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def testbench(cells):
    lines = ["* Threshold and DIBL of the kit fets against length", f".include {cells['header']}", "",
             "* gate and drains", "vg g 0 dc 0", "vd d 0 dc 0", ""]
    for kind, (model, _) in KINDS.items():
        lines.append(f"* {kind} devices")
        for number, length in enumerate(LENGTHS_UM):
            name = f"{kind[0]}{number}"
            area = 0.29 * WIDTH_UM
            lines.append(f"v{name} d d{name} dc 0")
            lines.append(f"x{name} d{name} g 0 0 {model} w={WIDTH_UM:g} l={length:g} "
                         f"ad={area:.3g} as={area:.3g} pd={2 * WIDTH_UM + 0.58:.3g} ps={2 * WIDTH_UM + 0.58:.3g}")
        lines.append("")
    return "\n".join(lines) + "\n"


def main():
    cells = bench.corner()
    control = [".control", "set num_threads=1", f"option temp={cells['temp']:g}"]
    for kind, (_, sign) in KINDS.items():
        currents = " ".join(f"i(v{kind[0]}{number})" for number in range(len(LENGTHS_UM)))
        for index, drain in enumerate(DRAINS_V):
            control += [f"alter vd dc = {sign * drain:g}",
                        f"dc vg 0 {sign * 1.8:g} {sign * GATE_STEP_V:g}",
                        f"wrdata {kind}{index}.dat {currents}"]
    control += [".endc", ".end"]
    bench.run_deck(testbench(cells) + "\n".join(control) + "\n", "channel_length", cells["dir"])

    dibl = {}
    for kind in KINDS:
        dibl[kind] = []
        linear, saturated = (sweep_thresholds(Path(cells["dir"]) / f"{kind}{index}.dat", len(LENGTHS_UM))
                             for index in range(len(DRAINS_V)))
        for length, low, high in zip(LENGTHS_UM, linear, saturated):
            value = dibl_mv_per_v(low, high, *DRAINS_V)
            dibl[kind].append(value)
            bench.figure(f"{kind}_vt_lin_{tag(length)}_v", low)
            bench.figure(f"{kind}_vt_sat_{tag(length)}_v", high)
            bench.figure(f"{kind}_dibl_{tag(length)}_mv_v", value)
    bench.figure("long_channel_um", long_channel_length(LENGTHS_UM, dibl))


if __name__ == "__main__":
    bench.main(main)
