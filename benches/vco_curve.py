# ------------------------------------------------------------------------------
# vco_curve.py   VCO frequency against converter current
# ------------------------------------------------------------------------------
from pathlib import Path

import core_bench as bench
import measure
import supply

# VDD - PSENSE, covering every corner's range at -30 to +30 mV with room at both ends
DROPS_V = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6]


def converter_devices(netlist_text):
    """The converter pfets and floor pfets, every device whose drain is the ring rail VR."""
    devices = [device for device in measure.mos_devices(netlist_text, "ilivet_vco")
               if device["drain"] == "vr" and device["kind"] == "p"]
    if not devices:
        raise bench.BenchError("ilivet_vco has no pfet into VR to take the converter current from")
    return [measure.inner_device(["xvco"], device["name"], device["model"]) for device in devices]


def main():
    cells = bench.corner()
    vdd = cells["vdd"]
    stop = bench.SETTLE + bench.WINDOW
    devices = converter_devices(Path(cells["netlist"]).read_text())
    control = [".control", "set num_threads=1", bench.OPTIONS, bench.enable_held(vdd)]
    for index, drop in enumerate(DROPS_V):
        control += [f"alter vps dc = {drop:g}"]
        control += bench.transient(stop, ["v(ckv)"] + [f"@{device}[id]" for device in devices])
        control += [f"meas tran rail{index}_{number} avg @{device}[id] from={stop - bench.WINDOW:g} to={stop:g}"
                    for number, device in enumerate(devices)]
        control += [f"wrdata curve{index}.dat v(ckv)"]
    control += [".endc", ".end"]
    deck = supply.vco_testbench(cells, DROPS_V[0]) + "\n".join(control) + "\n"
    log = bench.run_deck(deck, "vco_curve", cells["dir"])
    wanted = [f"rail{index}_{number}" for index in range(len(DROPS_V)) for number in range(len(devices))]
    values = measure.printed_values(log, wanted)
    bench.figure("vdd_v", vdd)
    for index, drop in enumerate(DROPS_V):
        columns = measure.read_columns(Path(cells["dir"]) / f"curve{index}.dat", ["ckv"])
        frequency = measure.frequency(columns["time"], columns["ckv"], vdd / 2, stop - bench.WINDOW, stop)
        current = abs(sum(values[f"rail{index}_{number}"] for number in range(len(devices))))
        tag = f"{round(drop * 1000):04d}"
        bench.figure(f"f_{tag}_mhz", frequency / 1e6)
        bench.figure(f"i_{tag}_ua", current * 1e6)


if __name__ == "__main__":
    bench.main(main)
