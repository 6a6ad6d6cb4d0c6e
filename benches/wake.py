# ------------------------------------------------------------------------------
# wake.py   Enable to settled frequency at three pair offsets
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import core_bench as bench
import measure

SHIFTS_MV = [-30, 0, 30]

# Each offset gets its own transient from EN low, in one ngspice run. The
# frequency's final value is the mean over the last 0.8 us with EN high, so a
# wake that ends well after the 1 us limit is still read, and a run that is
# still outside 1 % there fails rather than reading short.
ENABLE_AT = 20e-9
RUN = 2.5e-6
FINAL_FROM = 1.7e-6
TOLERANCE = 0.01

# EN falls at the end of every run, and only the last one goes on to read the
# idle current, from 0.8 us after EN falls.
IDLE_FROM = RUN + 0.8e-6
IDLE_TO = RUN + 1.0e-6

# The ring needs the forced 50 ps step: with a 1 ns print step the period-by-period
# frequency never came within 1 % of its final value.
STEP = 50e-12

SAVED = ["v(xcore.ckv)", "i(vsup)"]
COLUMNS = ["ckv", "supply"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(cells, devices, shifts):
    vdd = cells["vdd"]
    control = [".control", "set num_threads=1", "option method=gear"] + bench.read_base(devices)
    control.append(f"save {' '.join(SAVED)}")
    for index, shift in enumerate(shifts):
        stop = IDLE_TO if index == len(shifts) - 1 else RUN
        control += bench.shift_lines(devices, shift)
        control += [f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"wrdata wake{index}.dat {' '.join(SAVED)}"]
    control += [".endc", ".end"]
    return f"""* ILIVET wake at each pair offset
.include {cells['header']}
.include {cells['netlist']}
.include {bench.CORE}

* supply and enable
vsup vsup 0 dc {vdd}
rsup vsup vdd 1
cdec vdd 0 20p
ven en_src 0 pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 0.1e-9:g} {vdd} {RUN:g} {vdd} {RUN + 0.1e-9:g} 0)
ren en_src en_logic 50

* core, loaded by the counter's clock input
xcore vdd 0 en_logic ck4 ilivet_core
xload ck4 0 0 vdd vdd ck4_load sky130_fd_sc_hd__inv_1

""" + "\n".join(control) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def settle_time(path, vdd):
    """Settling of CKV within TOLERANCE after EN, from one run's waveform file."""
    columns = measure.read_columns(path, COLUMNS)
    keep = columns["time"] <= RUN
    return measure.settling_time(columns["time"][keep], columns["ckv"][keep], vdd / 2, ENABLE_AT,
                                 tolerance=TOLERANCE, final_from=FINAL_FROM)


def idle_current(path):
    """Supply current drawn with EN low, from the last run's waveform file."""
    columns = measure.read_columns(path, COLUMNS)
    if columns["time"][-1] < IDLE_TO * 0.999:
        raise measure.MeasureError(f"{path} ends at {columns['time'][-1]:g} s, before the idle window")
    return -measure.mean_between(columns["time"], columns["supply"], IDLE_FROM, IDLE_TO)


def worst(settles):
    """The offset with the longest settling time, and that time."""
    if not settles:
        raise measure.MeasureError("no settling time to judge")
    shift = max(settles, key=lambda key: settles[key])
    return shift, settles[shift]


def main():
    cells = bench.corner()
    devices = bench.pair(cells["netlist"])
    bench.run_deck(deck(cells, devices, SHIFTS_MV), "wake", cells["dir"])

    folder = Path(cells["dir"])
    settles = {shift: settle_time(folder / f"wake{index}.dat", cells["vdd"]) for index, shift in enumerate(SHIFTS_MV)}
    for shift in SHIFTS_MV:
        bench.figure(f"settle_{bench.shift_tag(shift)}_us", settles[shift] * 1e6)
    shift, longest = worst(settles)
    bench.figure("settle_us", longest * 1e6)
    print(f"longest wake at {shift:+d} mV", file=sys.stderr)
    bench.figure("idle_na", idle_current(folder / f"wake{len(SHIFTS_MV) - 1}.dat") * 1e9)


if __name__ == "__main__":
    bench.main(main)
