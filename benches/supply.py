# ------------------------------------------------------------------------------
# supply.py   Reading over 1.62 to 1.98 V, with the chain's and the VCO's share
# ------------------------------------------------------------------------------
import core_bench as bench
import measure

SUPPLIES_V = [1.62, 1.71, 1.80, 1.89, 1.98]
SHIFTS_MV = [-30, 0, 30]
STOP = bench.SETTLE + bench.WINDOW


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


def main():
    cells = bench.corner()
    points = [{"shift": shift} for shift in SHIFTS_MV] + [{"shift": 0, "vdd": vdd} for vdd in SUPPLIES_V]
    _, results = bench.run_points(cells, points, "supply")
    slope_points, supply_points = results[:3], results[3:]
    low, mid, high = slope_points
    span = (SHIFTS_MV[-1] - SHIFTS_MV[0]) * 1e-3
    slope = (high["f"] - low["f"]) / (mid["f"] * span)
    psense_gain = (high["psense"] - low["psense"]) / span

    # chain share: VDD - PSENSE referred to threshold
    chain = [((vdd - point["psense"]) - (cells["vdd"] - mid["psense"])) / -psense_gain * 1e3
             for vdd, point in zip(SUPPLIES_V, supply_points)]
    whole = [(point["f"] / mid["f"] - 1) / slope * 1e3 for point in supply_points]

    # VCO share at fixed VDD - PSENSE
    vco = vco_alone(cells, cells["vdd"] - mid["psense"])
    reference = vco[SUPPLIES_V.index(min(SUPPLIES_V, key=lambda vdd: abs(vdd - cells["vdd"])))]

    bench.figure("drift_mv", measure.spread(whole))
    bench.figure("chain_share_mv", measure.spread(chain))
    bench.figure("vco_share_mv", measure.spread((frequency / reference - 1) / slope * 1e3 for frequency in vco))
    bench.figure("vco_share_pct", measure.spread(frequency / reference * 100 for frequency in vco))
    for vdd, value in zip(SUPPLIES_V, whole):
        bench.figure(f"reading_{str(vdd).replace('.', 'p')}v_mv", value)


if __name__ == "__main__":
    bench.main(main)
