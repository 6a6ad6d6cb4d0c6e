# ------------------------------------------------------------------------------
# read.py   Two whole conversions at -30 and +30 mV
# ------------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import core_bench as bench
import measure

SHIFTS_MV = [-30, 30]
DECK = bench.ROOT / "benches" / "convert.sp"
LOGIC = bench.ROOT / "build" / "logic" / "ilivet_ctrl.vvp"
FIGURES = ["count", "done", "ovf", "ckv_edges", "count_error"]


def conversion_deck(cells, devices, shift_mv):
    """The convert deck at one shift. The logic is linked into the run folder: ngspice lowers the case of sim_args."""
    text = DECK.read_text()
    if "$ROOT/build/logic/ilivet_ctrl.vvp" not in text or "\ntran " not in text:
        raise bench.BenchError(f"{DECK} no longer has the lines that this bench changes")
    head = f".include {cells['header']}\n.include {cells['netlist']}\n.param vdd={cells['vdd']}\n"
    text = text.replace(".include cells/ilivet_core.spice", head + f".include {bench.CORE}", 1)
    text = text.replace("$ROOT/build/logic/ilivet_ctrl.vvp", "ilivet_ctrl.vvp")
    shift = "\n".join(bench.read_base(devices) + bench.shift_lines(devices, shift_mv))
    return text.replace("\ntran ", f"\n{shift}\ntran ", 1)


def main():
    cells = bench.corner()
    if not LOGIC.is_file():
        raise bench.BenchError(f"{LOGIC} is not built; run make logic")
    devices = bench.pair(cells["netlist"])
    runs = []
    for shift in SHIFTS_MV:
        folder = Path(cells["dir"]) / f"shift{shift:+d}"
        folder.mkdir(exist_ok=True)
        link = folder / "ilivet_ctrl.vvp"
        if not link.exists():
            link.symlink_to(LOGIC)
        (folder / "read.sp").write_text(conversion_deck(cells, devices, shift))
        runs.append((folder, subprocess.Popen(["ngspice", "-b", "read.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                              env=dict(os.environ, OMP_NUM_THREADS="1"))))
    counts = []
    for (folder, process), shift in zip(runs, SHIFTS_MV):
        log, _ = process.communicate(timeout=3600)
        (folder / "read.log").write_text(log)
        bad = bench.log_errors(log)
        if process.returncode != 0 or bad:
            raise bench.BenchError(f"conversion at {shift:+d} mV failed: {bad[0] if bad else process.returncode}; see {folder}/read.log")
        values = measure.printed_values(log, FIGURES)
        if values["done"] != 1:
            raise bench.BenchError(f"conversion at {shift:+d} mV never raised DONE")
        counts.append(values["count"])
        tag = f"{'m' if shift < 0 else 'p'}{abs(shift)}"
        bench.figure(f"count_{tag}", values["count"])
        bench.figure(f"count_error_{tag}", values["count_error"])
    bench.figure("counts_per_mv", (counts[1] - counts[0]) / (SHIFTS_MV[1] - SHIFTS_MV[0]))


if __name__ == "__main__":
    bench.main(main)
