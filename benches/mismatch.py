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


def block_devices(netlist_text, pair_devices):
    """Every MOS device of each block, the pair left out."""
    pair = set(pair_devices)
    return {name: [device for device in measure.all_mos(netlist_text, cell, path) if device not in pair]
            for name, cell, path in BLOCKS}


def hold(devices, source):
    """Control lines that set each device's delvto to the value saved under source."""
    return [f"alter @{device}[delvto] = {source}{number}" for number, device in devices]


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

    # without mismatch: reference, slope and each device's nominal delvto
    control = [".control", "set num_threads=1", "option method=gear", "alterparam MC_MM_SWITCH=0", "reset"]
    control += bench.read_base(pair)
    control += [f"let nominal{number} = @{device}[delvto]" for number, device in numbered]
    lines, names = bench.point_lines(0, stop)
    control += lines + bench.shift_lines(pair, SHIFT_MV) + bench.point_lines(1, stop)[0]

    # mismatch on, kept across reset; the pair goes back to its drawn threshold
    control += ["alterparam MC_MM_SWITCH=1", "reset"] + bench.shift_lines(pair, 0)
    # vectors made after a transient live in its plot, so keep the draw with the constants
    control += ["setplot const"] + [f"let drawn{number} = @{device}[delvto]" for number, device in numbered]
    control += bench.point_lines(2, stop)[0]

    # one block at a time with its draw, the others at their nominal delvto
    for index, (name, _, _) in enumerate(BLOCKS):
        mine = [(number, device) for number, device in numbered if owner[device] == name]
        others = [(number, device) for number, device in numbered if owner[device] != name]
        control += hold(others, "nominal") + hold(mine, "drawn") + bench.point_lines(3 + index, stop)[0]
    control += [".endc", ".end"]

    deck = bench.core_testbench(cells["vdd"], cells) + "\n".join(control) + "\n"
    log = bench.run_deck(deck, "mismatch", cells["dir"])
    measure.printed_values(log, [f"base{index}" for index in range(len(pair))])
    points = [bench.read_point(cells["dir"], index, names, cells["vdd"], stop) for index in range(3 + len(BLOCKS))]
    nominal, shifted, sample = points[:3]

    # signed slope, so a reading keeps its sign whichever way f moves with threshold
    slope = (shifted["f"] / nominal["f"] - 1) * 100 / SHIFT_MV
    if slope == 0:
        raise bench.BenchError("the +30 mV point gives the nominal frequency, no slope")
    bench.figure("reading_mv", (sample["f"] / nominal["f"] - 1) * 100 / slope)
    for (name, _, _), point in zip(BLOCKS, points[3:]):
        bench.figure(f"{name}_reading_mv", (point["f"] / nominal["f"] - 1) * 100 / slope)
    bench.figure("f_nominal_mhz", nominal["f"] / 1e6)
    bench.figure("f_sample_mhz", sample["f"] / 1e6)


if __name__ == "__main__":
    bench.main(main)
