# ------------------------------------------------------------------------------
# supply.py   Reading over 1.62 to 1.98 V, with the chain's and the VCO's share
# ------------------------------------------------------------------------------
import math
import sys

import core_bench as bench
import measure

SUPPLIES_V = [1.62, 1.71, 1.80, 1.89, 1.98]
SHIFTS_MV = [-30, 0, 30]

ENDS_V = [1.62, 1.80, 1.98]

# Zero offset sweeps all five supplies. At -30 and +30 mV the ends and the
# middle keep the bench within CI's CPU time. Full five-point sweeps of commit
# 8ee6f80 (sensing stage and follower extracted) gave the same worst drift at
# tt, slow and fast (2.26, 7.78 and 2.32 mV, each at a monotonic offset; +30 mV,
# slow: 0, 4.79, 6.21, 7.29, 7.78 mV); where a sweep bends, the ends and the
# middle read at most 0.12 mV less (-30 mV, tt: -0.12, -0.23, 0, -0.40, -0.28 mV).
SWEEPS_V = {-30: ENDS_V, 0: SUPPLIES_V, 30: ENDS_V}
STOP = bench.SETTLE + bench.WINDOW


# ------------------------------------------------------------------------------
# Points and offsets
# ------------------------------------------------------------------------------
def plan(sweeps, key, nominal):
    """Slope points at the nominal value, then each offset's sweep, every point simulated once.

    Returns the points and, for each offset, the index of each of its sweep values among them.
    The slope points come first, in the order of the sweeps' offsets.
    """
    points = [{"shift": shift, key: nominal} for shift in sweeps]
    places = {}
    for shift, values in sweeps.items():
        places[shift] = []
        for value in values:
            place = next((index for index, point in enumerate(points)
                          if point["shift"] == shift and math.isclose(point[key], value, abs_tol=1e-9)), None)
            if place is None:
                points.append({"shift": shift, key: value})
                place = len(points) - 1
            places[shift].append(place)
    return points, places


def worst(drifts):
    """The offset with the largest drift."""
    if not drifts:
        raise measure.MeasureError("no drift to judge")
    return max(drifts, key=drifts.get)


def referred(points, supplies, reference, nominal, gains):
    """Reading and chain level of each point in mV of threshold from the reference point."""
    hz_per_v, psense_gain = gains
    readings, chain = [], []
    for vdd, point in zip(supplies, points):
        readings.append((point["f"] - reference["f"]) / hz_per_v * 1e3)
        chain.append(((vdd - point["psense"]) - (nominal - reference["psense"])) / -psense_gain * 1e3)
    return readings, chain


# ------------------------------------------------------------------------------
# VCO at fixed PSENSE
# ------------------------------------------------------------------------------
def vco_testbench(cells, vps):
    """Generator, VCO and prescaler, PSENSE held vps below VDD through 100 kohm, about the follower's own output resistance."""
    return f"""* ILIVET VCO at fixed PSENSE
.include {cells['header']}
.include {cells['netlist']}

vsup vsup 0 dc {cells['vdd']}
rsup vsup vdd 1
cdec vdd 0 20p
ven en_src 0 dc {cells['vdd']}
ren en_src en_logic 50
.ic v(xvco.ring0)=0
xenbuf en_logic 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

vps vdd ps_src dc {vps:.6g}
rps ps_src psense 100k
cps psense 0 30f
xbias vdd 0 en vbp vcas ilivet_bias
xvco vdd 0 en vbp psense ckv ilivet_vco
xprescaler vdd 0 ckv ck4 ilivet_prescaler
xload ck4 0 0 vdd vdd ck4_load sky130_fd_sc_hd__inv_1
"""


def vco_alone(cells, vps):
    control = [".control", "set num_threads=1", bench.OPTIONS]
    for index, vdd in enumerate(SUPPLIES_V):
        control += [f"alter vsup dc = {vdd:g}", bench.enable_held(vdd)]
        control += bench.transient(STOP, ["v(ckv)"]) + [f"wrdata vco{index}.dat v(ckv)"]
    control += [".endc", ".end"]
    bench.run_deck(vco_testbench(cells, vps) + "\n".join(control) + "\n", "supply_vco", cells["dir"])
    frequencies = []
    for index, vdd in enumerate(SUPPLIES_V):
        columns = measure.read_columns(f"{cells['dir']}/vco{index}.dat", ["ckv"])
        frequencies.append(measure.frequency(columns["time"], columns["ckv"], vdd / 2, STOP - bench.WINDOW, STOP))
    return frequencies


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    cells = bench.corner()
    points, places = plan(SWEEPS_V, "vdd", cells["vdd"])
    _, results = bench.run_points(cells, points, "supply")

    # gains at the nominal supply
    low, mid, high = results[:len(SHIFTS_MV)]
    span = (SHIFTS_MV[-1] - SHIFTS_MV[0]) * 1e-3
    gains = ((high["f"] - low["f"]) / span, (high["psense"] - low["psense"]) / span)
    slope = gains[0] / mid["f"]

    # Each offset's readings go through one gain in Hz/V, the corner's slope
    # times f(0), so that a change of count reads the same in mV at every offset.
    drifts, chains, readings = {}, {}, {}
    for number, shift in enumerate(SHIFTS_MV):
        sweep = [results[place] for place in places[shift]]
        readings[shift], chain = referred(sweep, SWEEPS_V[shift], results[number], cells["vdd"], gains)
        drifts[shift], chains[shift] = measure.spread(readings[shift]), measure.spread(chain)
    shift = worst(drifts)

    # VCO share at fixed VDD - PSENSE, at zero offset only
    vco = vco_alone(cells, cells["vdd"] - mid["psense"])
    reference = vco[SUPPLIES_V.index(min(SUPPLIES_V, key=lambda vdd: abs(vdd - cells["vdd"])))]

    bench.figure("drift_mv", drifts[shift])
    bench.figure("chain_share_mv", chains[shift])
    print(f"largest supply drift at {shift:+d} mV", file=sys.stderr)
    for offset in SHIFTS_MV:
        tag = bench.shift_tag(offset)
        bench.figure(f"drift_{tag}_mv", drifts[offset])
        bench.figure(f"chain_share_{tag}_mv", chains[offset])
    bench.figure("vco_share_0_mv", measure.spread((frequency / reference - 1) / slope * 1e3 for frequency in vco))
    bench.figure("vco_share_0_pct", measure.spread(frequency / reference * 100 for frequency in vco))
    for offset in SHIFTS_MV:
        prefix = "" if offset == 0 else f"{bench.shift_tag(offset)}_"
        for vdd, value in zip(SWEEPS_V[offset], readings[offset]):
            bench.figure(f"reading_{prefix}{str(vdd).replace('.', 'p')}v_mv", value)


if __name__ == "__main__":
    bench.main(main)
