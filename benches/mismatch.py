# ------------------------------------------------------------------------------
# mismatch.py   Reading spread from mismatch of every device but the pair
# ------------------------------------------------------------------------------
from pathlib import Path

import core_bench as bench
import measure

SHIFT_MV = 30

# The prescaler only divides CKV, so its mismatch moves no reading and gets no share.
BLOCKS = [("bias", "ilivet_bias", ["xcore", "xbias"]), ("sense", "ilivet_sense", ["xcore", "xsense"]),
          ("follower", "ilivet_follower", ["xcore", "xfollower"]), ("vco", "ilivet_vco", ["xcore", "xvco"])]

# The blocks ahead of the VCO reach the frequency only through PSENSE, a DC
# level, so their shares come from operating points and skip the ring's transient.
LEVEL_BLOCKS = ["bias", "sense", "follower"]
LEVEL_NODE = "v(xcore.psense)"

# An operating point that strays this far from the transient's PSENSE, or a share
# beyond this many shift steps, is not the started state (for example a generator
# left at zero current).
LEVEL_AGREEMENT_V = 0.005
LEVEL_STEPS = 2


def block_devices(netlist_text, pair_devices):
    """Every MOS device of each block, the pair left out."""
    pair = set(pair_devices)
    return {name: [device for device in measure.all_mos(netlist_text, cell, path) if device not in pair]
            for name, cell, path in BLOCKS}


def hold(devices, source):
    """Control lines that set each device's delvto to the value saved under source."""
    return [f"alter @{device}[delvto] = {source}{number}" for number, device in devices]


def level_lines(name):
    return ["op", f"let level_{name} = {LEVEL_NODE}", f"print level_{name}"]


def level_reading(level, nominal, shifted, shift_mv=SHIFT_MV):
    """PSENSE referred to threshold through the nominal dPSENSE/dVth, in mV."""
    if shifted == nominal:
        raise measure.MeasureError("the shifted operating point gives the nominal PSENSE, no slope")
    steps = (level - nominal) / (shifted - nominal)
    if abs(steps) > LEVEL_STEPS:
        raise measure.MeasureError(f"PSENSE at {level:.4f} V is {steps:.3g} shift steps from nominal")
    return steps * shift_mv


def check_levels(operating, transient):
    """Each operating point's PSENSE must agree with the transient's mean at the same point."""
    for name in operating:
        if abs(operating[name] - transient[name]) > LEVEL_AGREEMENT_V:
            raise measure.MeasureError(f"the {name} operating point puts PSENSE at {operating[name]:.4f} V, "
                                       f"the transient at {transient[name]:.4f} V")


def main():
    cells = bench.corner()
    if not cells["seed"]:
        raise bench.BenchError("the mismatch bench draws one sample a run and needs SIGNOFF_SEED")
    pair = bench.pair(cells["netlist"])
    blocks = block_devices(Path(cells["netlist"]).read_text(), pair)
    numbered = [(number, device) for number, device in
                enumerate(device for devices in blocks.values() for device in devices)]
    owner = {}
    for name, devices in blocks.items():
        for device in devices:
            owner[device] = name
    stop = bench.SETTLE + bench.WINDOW
    vdd = cells["vdd"]

    # without mismatch: reference, slope and each device's nominal delvto
    # reset undoes every alter and option, so both are set again after each one
    control = [".control", "set num_threads=1", "alterparam MC_MM_SWITCH=0", "reset", bench.OPTIONS, bench.enable_held(vdd)]
    control += bench.read_base(pair)
    control += [f"let nominal{number} = @{device}[delvto]" for number, device in numbered]
    lines, names = bench.point_lines(0, stop)
    control += lines + bench.shift_lines(pair, SHIFT_MV) + bench.point_lines(1, stop)[0]

    # same two points as operating points, for PSENSE's own slope
    control += level_lines("shifted") + bench.shift_lines(pair, 0)
    control += level_lines("nominal")

    # mismatch on, kept across reset; the pair goes back to its drawn threshold
    control += ["alterparam MC_MM_SWITCH=1", "reset", bench.OPTIONS, bench.enable_held(vdd)] + bench.shift_lines(pair, 0)
    # vectors made after a transient live in its plot, so keep the draw with the constants
    control += ["setplot const"] + [f"let drawn{number} = @{device}[delvto]" for number, device in numbered]
    control += bench.point_lines(2, stop)[0]

    # the VCO with its own draw, the others at their nominal delvto
    def alone(name):
        mine = [(number, device) for number, device in numbered if owner[device] == name]
        others = [(number, device) for number, device in numbered if owner[device] != name]
        return hold(others, "nominal") + hold(mine, "drawn")

    control += alone("vco") + bench.point_lines(3, stop)[0]

    # blocks ahead of PSENSE, one at a time
    for name in LEVEL_BLOCKS:
        control += alone(name) + level_lines(name)
    control += [".endc", ".end"]

    deck = bench.core_testbench(vdd, cells) + "\n".join(control) + "\n"
    log = bench.run_deck(deck, "mismatch", cells["dir"])
    measure.printed_values(log, [f"base{index}" for index in range(len(pair))])
    levels = measure.printed_values(log, [f"level_{name}" for name in ["nominal", "shifted"] + LEVEL_BLOCKS])
    levels = {name[len("level_"):]: value for name, value in levels.items()}
    points = [bench.read_point(cells["dir"], index, names, vdd, stop) for index in range(4)]
    nominal, shifted, sample, vco = points
    check_levels({"nominal": levels["nominal"], "shifted": levels["shifted"]},
                 {"nominal": nominal["psense"], "shifted": shifted["psense"]})

    # signed slope, so a reading keeps its sign whichever way f moves with threshold
    slope = (shifted["f"] / nominal["f"] - 1) * 100 / SHIFT_MV
    if slope == 0:
        raise bench.BenchError("the +30 mV point gives the nominal frequency, no slope")
    bench.figure("reading_mv", (sample["f"] / nominal["f"] - 1) * 100 / slope)
    for name in LEVEL_BLOCKS:
        bench.figure(f"{name}_reading_mv", level_reading(levels[name], levels["nominal"], levels["shifted"]))
    bench.figure("vco_reading_mv", (vco["f"] / nominal["f"] - 1) * 100 / slope)
    bench.figure("f_nominal_mhz", nominal["f"] / 1e6)
    bench.figure("f_sample_mhz", sample["f"] / 1e6)
    bench.figure("psense_nominal_v", levels["nominal"])
    bench.figure("psense_step_mv", (levels["shifted"] - levels["nominal"]) * 1e3)


if __name__ == "__main__":
    bench.main(main)
