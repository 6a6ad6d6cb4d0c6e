# ------------------------------------------------------------------------------
# sense_shift.py   Sensing stage gain to a pair threshold shift
# ------------------------------------------------------------------------------
from pathlib import Path

import core_bench
import measure

ROOT   = Path(__file__).resolve().parents[1]
BIAS   = ROOT / "cells" / "ilivet_bias.spice"
SHIFTS = (-30, 0, 30)


def pair_by_connection(text):
    # The dummies share the pair's size, so the pair is told apart by its gate.
    short = set(measure.pair_devices(text))
    devices = measure.mos_devices(text, "ilivet_sense")
    chosen = [device["name"] for device in devices
              if device["name"] in short and device["gate"] in ("ga", "va")]
    if len(chosen) != 4:
        raise core_bench.BenchError(f"expected four pair fingers, found {len(chosen)}")
    return [measure.inner_device(["xdut"], name) for name in chosen]


def deck(cells, vdd, devices, shift_mv):
    control = core_bench.read_base(devices) + core_bench.shift_lines(devices, shift_mv)
    lines = "\n".join(control)
    return f"""* ILIVET sense stage at a pair shift
.include {cells['header']}
.include {cells['netlist']}
.include {BIAS}

vsup vdd 0 dc {vdd}
ven  en  0 pwl(0 0 100n 0 110n {vdd})
xbias vdd 0 en vbp vcas ilivet_bias
xdut  vdd 0 en vbp vcas va ilivet_sense

.control
set num_threads=1
option method=gear
{lines}
tran 10n 20u
meas tran va_level avg v(va) from=15u to=20u
.endc
.end
"""


def main():
    cells = core_bench.corner()
    text = Path(cells["netlist"]).read_text()
    devices = pair_by_connection(text)

    levels = []
    for shift in SHIFTS:
        log = core_bench.run_deck(deck(cells, cells["vdd"], devices, shift), f"shift_{SHIFTS.index(shift)}", cells["dir"])
        levels.append(measure.printed_values(log, ["va_level"])["va_level"])

    core_bench.figure("va_v", levels[1])
    core_bench.figure("gain_vv", measure.secant_sensitivity(list(SHIFTS), levels))

if __name__ == "__main__":
    core_bench.main(main)
