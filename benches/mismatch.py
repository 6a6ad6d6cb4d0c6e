# ------------------------------------------------------------------------------
# mismatch.py   Reading spread from mismatch of every device but the pair
# ------------------------------------------------------------------------------
import core_bench as bench
import measure

SHIFT_MV = 30


def main():
    cells = bench.corner()
    if not cells["seed"]:
        raise bench.BenchError("the mismatch bench draws one sample a run and needs SIGNOFF_SEED")
    devices = bench.pair(cells["netlist"])

    # the same sample without mismatch gives the reference and the slope; the kit keeps the draw across reset
    control = [".control", "set num_threads=1", "option method=gear", "alterparam MC_MM_SWITCH=0", "reset"] + bench.read_base(devices)
    lines, names = bench.point_lines(0, bench.SETTLE + bench.WINDOW)
    control += lines + bench.shift_lines(devices, SHIFT_MV)
    control += bench.point_lines(1, bench.SETTLE + bench.WINDOW)[0]

    # mismatch on, pair set back to its drawn threshold
    control += ["alterparam MC_MM_SWITCH=1", "reset"] + bench.shift_lines(devices, 0)
    control += bench.point_lines(2, bench.SETTLE + bench.WINDOW)[0] + [".endc", ".end"]

    deck = bench.core_testbench(cells["vdd"], cells) + "\n".join(control) + "\n"
    log = bench.run_deck(deck, "mismatch", cells["dir"])
    measure.printed_values(log, [f"base{index}" for index in range(len(devices))])
    nominal, shifted, sample = (bench.read_point(cells["dir"], index, names, cells["vdd"], bench.SETTLE + bench.WINDOW)
                                for index in range(3))
    slope = (shifted["f"] / nominal["f"] - 1) * 100 / SHIFT_MV
    bench.figure("reading_mv", measure.reading_mv(sample["f"], nominal["f"], slope))
    bench.figure("f_nominal_mhz", nominal["f"] / 1e6)
    bench.figure("f_sample_mhz", sample["f"] / 1e6)


if __name__ == "__main__":
    bench.main(main)
