# ------------------------------------------------------------------------------
# loops.py   Loop gain of the self-bias loop and of the pair's loop
# ------------------------------------------------------------------------------
import numpy as np

import core_bench as bench
import measure

SHIFTS_MV = [-30, 0, 30]
RUNNING_A = 200e-9

# Each loop is broken at the gates of the devices whose gate and drain sit on these nets. The nets are
# the schematic's and survive extraction; devices are found by their connections, never by name. The
# generator's self-bias loop is positive and is held below a gain of 0.8. The sensing stage's loop,
# which regulates pair A's current through its gates, is negative and is held to its phase margin.
LOOPS = {
    "bias": {"cell": "ilivet_bias", "path": ["xcore", "xbias"], "gate": "VN", "drain": "VBP", "sign": 1},
    "sense": {"cell": "ilivet_sense", "path": ["xcore", "xsense"], "gate": "GA", "drain": "X", "sign": -1},
}


def break_loop(text, cell, gate, drain):
    """The netlist with the loop of one cell opened at the gates on net gate of devices with drain on net drain.

    The gates move to net loop_in, which an inductor of 1 GH ties to gate for the operating point and a
    capacitor of 1 F drives from an AC source, so the gate sees the AC source alone above a few mHz.
    """
    lines = text.splitlines()
    joined, origin = [], []
    for number, raw in enumerate(lines):
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
            origin.append(number)
    inside, moved, output = False, 0, []
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and words and words[0].lower().startswith(".ends"):
            if not moved:
                raise measure.MeasureError(f"no device in {cell} has its gate on {gate} and its drain on {drain}")
            output += [f"lloop {gate} loop_in 1g", "cloop loop_in loop_ac 1", "vloop loop_ac 0 dc 0 ac 1"]
            inside = False
        elif inside and words and words[0][0].lower() == "x" and len(words) > 5:
            if words[1].lower() == drain.lower() and words[2].lower() == gate.lower() and "fet" in line.lower():
                words[2] = "loop_in"
                line = " ".join(words)
                moved += 1
        output.append(line)
    if not moved:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    return "\n".join(output) + "\n"


def testbench(cells, netlist):
    """Generator, sensing stage and follower, enabled, with the routing loads of the core."""
    return f"""* ILIVET loop gains
.include {cells['header']}
.include {netlist}

.subckt loops_core VDD VSS EN
xbias      VDD VSS EN VBP VCAS    ilivet_bias
xsense     VDD VSS EN VBP VCAS VA ilivet_sense
xfollower  VDD VSS EN VA PSENSE   ilivet_follower
cw_vbp     VBP    VSS 5f
cw_vcas    VCAS   VSS 5f
cw_va      VA     VSS 3f
cw_psense  PSENSE VSS 38f
.ends

vsup vsup 0 dc {cells['vdd']}
rsup vsup vdd 1
ven en_src 0 dc {cells['vdd']}
ren en_src en 50
xcore vdd 0 en loops_core
"""


def phase_margin(frequency, magnitude, phase_deg):
    """Phase margin of a negative loop from |T| and the continuous phase of T, which starts near 0 at DC."""
    frequency, magnitude, phase_deg = map(np.asarray, (frequency, magnitude, phase_deg))
    if magnitude[0] <= 1:
        raise measure.MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, below 1")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise measure.MeasureError("the loop gain never falls below 1 in the swept range")
    upper = below[0]
    lower = upper - 1
    share = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    phase = phase_deg[lower] + share * (phase_deg[upper] - phase_deg[lower])
    phase -= 360 * np.round(phase_deg[0] / 360)
    return 180 + phase


def loop_gain(cells, name, loop, shifts):
    """Loop gain T = sign x v(gate) / v(loop_in) at each shift, as (frequency, |T|, phase of T in degrees)."""
    netlist = break_loop(open(cells["netlist"]).read(), loop["cell"], loop["gate"], loop["drain"])
    broken = f"{cells['dir']}/{name}_cells.spice"
    with open(broken, "w") as handle:
        handle.write(netlist)
    devices = bench.pair(cells["netlist"])
    node = ".".join(loop["path"])
    control = [".control", "set num_threads=1"] + bench.read_base(devices)
    for index, shift in enumerate(shifts):
        control += bench.shift_lines(devices, shift)
        control += ["op", f"let running{index} = -i(vsup)", f"print running{index}", "ac dec 20 1 10g",
                    f"let loop{index} = {loop['sign']} * v({node}.{loop['gate']}) / v({node}.loop_in)",
                    f"let size{index} = mag(loop{index})", f"let turn{index} = cph(loop{index}) * 180 / pi",
                    f"wrdata {name}{index}.dat size{index} turn{index}"]
    control += [".endc", ".end"]
    deck = testbench(cells, broken) + "\n".join(control) + "\n"
    log = bench.run_deck(deck, name, cells["dir"])
    values = measure.printed_values(log, [f"running{index}" for index in range(len(shifts))])
    results = []
    for index in range(len(shifts)):
        if values[f"running{index}"] < RUNNING_A:
            raise bench.BenchError(f"loop {name}: the operating point draws {values[f'running{index}']:.3g} A, the generator is off")
        columns = measure.read_columns(f"{cells['dir']}/{name}{index}.dat", ["size", "turn"])
        results.append((columns["time"], columns["size"], columns["turn"]))
    return results


def main():
    cells = bench.corner()

    # positive loop: largest |T| over frequency
    bias = loop_gain(cells, "bias", LOOPS["bias"], [0])
    bias_gain = max(float(np.max(size)) for _, size, _ in bias)
    bench.figure("bias_gain", bias_gain)
    bench.figure("gain_max", bias_gain)

    # negative loop: phase margin and DC gain at each shift
    sense = loop_gain(cells, "sense", LOOPS["sense"], SHIFTS_MV)
    margins = [phase_margin(*result) for result in sense]
    for shift, margin, (_, size, _) in zip(SHIFTS_MV, margins, sense):
        tag = bench.shift_tag(shift)
        bench.figure(f"sense_pm_{tag}_deg", margin)
        bench.figure(f"sense_dc_gain_{tag}", size[0])
    bench.figure("sense_pm_deg", min(margins))


if __name__ == "__main__":
    bench.main(main)
