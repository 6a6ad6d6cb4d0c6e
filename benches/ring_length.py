# ------------------------------------------------------------------------------
# ring_length.py   Nine-stage stand-in rings at the long-channel length
# ------------------------------------------------------------------------------
from pathlib import Path

import core_bench as bench
import measure

# The channel_length bench gives 0.5 um at tt. A second length is added here
# when that figure moves.
LENGTHS_UM = [0.5]
STAGES = 9
SETTLE = 150e-9
WINDOW = 150e-9
STEP_LIMIT = 15e-12

# feed currents: into VR for the fed ring, a stage for the starved rings
FED_UA = [5, 10, 20, 40]
STARVED_UA = [6, 12, 24, 48, 96]


def fet(name, drain, gate, source, bulk, kind, width, length):
    area, perimeter = 0.29 * width, 2 * width + 0.58
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}fet_01v8 w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def tag(value):
    return f"{value:g}".replace(".", "p")


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------
# Every ring ends in one tap inverter of its own stage's size, and starts from
# the operating point with its first node held low there.
def fed_ring(length):
    """Inverters on a rail VR that an ideal source feeds, pfets in a well on VR, and the IP's 5/5 decoupling."""
    lines = ["* current-fed ring", "ifeed 0 vr dc 5u", fet("xdec", "0", "vr", "0", "0", "n", 5, 5)]
    for stage in range(STAGES + 1):
        before, after = f"r{(stage - 1) % STAGES}", f"r{stage}" if stage < STAGES else "tap"
        lines += [fet(f"xp{stage}", after, before, "vr", "vr", "p", 0.84, length),
                  fet(f"xn{stage}", after, before, "0", "0", "n", 0.42, length)]
    return lines


def sink_ring(length):
    """Switches on VDD, each nfet over a 2/1 nfet sink mirrored from an ideal reference."""
    lines = ["* nfet-starved ring", "iref vdd vn dc 6u", fet("xnd", "vn", "vn", "0", "0", "n", 2, 1)]
    for stage in range(STAGES + 1):
        before, after = f"r{(stage - 1) % STAGES}", f"r{stage}" if stage < STAGES else "tap"
        lines += [fet(f"xp{stage}", after, before, "vdd", "vdd", "p", 0.84, length),
                  fet(f"xn{stage}", after, before, f"s{stage}", "0", "n", 0.42, length),
                  fet(f"xs{stage}", f"s{stage}", "vn", "0", "0", "n", 2, 1)]
    return lines


def source_ring(length):
    """Switches over 2/1 pfet sources mirrored from an ideal reference, with twice-width nfet pull-downs."""
    lines = ["* pfet-starved ring", "iref vp 0 dc 6u", fet("xpd", "vp", "vp", "vdd", "vdd", "p", 2, 1)]
    for stage in range(STAGES + 1):
        before, after = f"r{(stage - 1) % STAGES}", f"r{stage}" if stage < STAGES else "tap"
        lines += [fet(f"xs{stage}", f"s{stage}", "vp", "vdd", "vdd", "p", 2, 1),
                  fet(f"xp{stage}", after, before, f"s{stage}", "vdd", "p", 0.84, length),
                  fet(f"xn{stage}", after, before, "0", "0", "n", 0.84, length)]
    return lines


RINGS = {
    "fed": (fed_ring, "ifeed", FED_UA),
    "nsink": (sink_ring, "iref", STARVED_UA),
    "psource": (source_ring, "iref", STARVED_UA),
}


# ------------------------------------------------------------------------------
# Deck and readings
# ------------------------------------------------------------------------------
def testbench(cells, ring, length):
    build, source, currents = RINGS[ring]
    lines = [f"* Nine-stage {ring} ring at L = {length:g} um", f".include {cells['header']}", "",
             f"vdd vdd 0 dc {cells['vdd']:g}", ".ic v(r0)=0", ""] + build(length) + [""]
    control = [".control", "set num_threads=1", f"option temp={cells['temp']:g}", bench.OPTIONS]
    for index, current in enumerate(currents):
        control += [f"alter {source} dc = {current * 1e-6:g}",
                    "save v(r0) v(vr)" if ring == "fed" else "save v(r0)",
                    f"tran 1n {SETTLE + WINDOW:g} 0 {STEP_LIMIT:g}",
                    f"wrdata {ring}{index}.dat v(r0) v(vr)" if ring == "fed" else f"wrdata {ring}{index}.dat v(r0)"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_point(path, rail, vdd):
    """Frequency of node r0 in the window, and the mean rail (VR of the fed ring, else VDD)."""
    names = ["ring", "vr"] if rail else ["ring"]
    columns = measure.read_columns(path, names)
    start, stop = SETTLE, SETTLE + WINDOW
    level = measure.mean_between(columns["time"], columns["vr"], start, stop) if rail else vdd
    if not level > 0:
        raise measure.MeasureError(f"{path}: the rail is at {level:g} V")
    return measure.frequency(columns["time"], columns["ring"], level / 2, start, stop), level


def main():
    cells = bench.corner()
    folder = Path(cells["dir"])
    for length in LENGTHS_UM:
        for ring, (_, _, currents) in RINGS.items():
            name = f"{ring}_l{tag(length)}"
            bench.run_deck(testbench(cells, ring, length), name, folder)
            for index, current in enumerate(currents):
                frequency, rail = read_point(folder / f"{ring}{index}.dat", ring == "fed", cells["vdd"])
                point = f"l{tag(length)}_{ring}_{tag(current)}ua"
                if ring == "fed":
                    bench.figure(f"{point}_vr_v", rail)
                bench.figure(f"{point}_mhz", frequency / 1e6)


if __name__ == "__main__":
    bench.main(main)
