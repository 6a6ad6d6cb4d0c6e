# ------------------------------------------------------------------------------
# core_bench.py   Testbench and runs of the whole core under signoff
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "cells" / "ilivet_core.spice"
SENSE_PATH = ["xcore", "xsense"]

SETTLE = 1.0e-6
WINDOW = 0.5e-6
ENABLE_AT = 20e-9
# Print step only. ngspice caps its step at the print step, so a fine one would
# force every point; at 1 ns the step follows its truncation error, about
# 130 ps on average in the ring, with CKV within 0.1 % of a forced 50 ps run.
STEP = 1e-9
# step limit, a twentieth of the shortest ring period expected
TMAX = 200e-12

# Kit noise and unparsed lines that make a run worthless
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|could not find|singular matrix", re.I)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner from signoff
# ------------------------------------------------------------------------------
def corner():
    names = ["corner", "process", "vdd", "temp", "dir", "header", "netlist"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name.upper()}")]
    if missing:
        raise BenchError("run this bench through signoff: missing " + ", ".join(f"SIGNOFF_{name.upper()}" for name in missing))
    values = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names}
    values["vdd"] = float(values["vdd"])
    values["temp"] = float(values["temp"])
    values["seed"] = os.environ.get("SIGNOFF_SEED", "")
    for key in ("header", "netlist"):
        if not Path(values[key]).is_file():
            raise BenchError(f"{key} file {values[key]} is missing")
    return values


def pair(netlist_path):
    text = Path(netlist_path).read_text()
    return [measure.inner_device(SENSE_PATH, name) for name in measure.pair_devices(text)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def core_testbench(vdd, cells, extra=""):
    """Core on a supply with 1 ohm of source resistance, enabled through its logic-side buffer at ENABLE_AT."""
    return f"""* ILIVET core testbench
.include {cells['header']}
.include {cells['netlist']}
.include {CORE}

* supply and enable
vsup vsup 0 dc {vdd}
rsup vsup vdd 1
cdec vdd 0 20p
ven en_src 0 pulse(0 {vdd} {ENABLE_AT} 100p 100p 1 2)
ren en_src en_logic 50

* core, loaded by the counter's clock input
xcore vdd 0 en_logic ck4 ilivet_core
xload ck4 0 0 vdd vdd ck4_load sky130_fd_sc_hd__inv_1
{extra}
"""


def transient(stop, save):
    lines = [f"save {' '.join(save)}", f"tran {STEP:g} {stop:g} 0 {TMAX:g}"]
    return lines


def log_errors(text):
    """The lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def run_deck(text, name, folder):
    """Run one deck in batch mode in the folder; return its log, or fail on any error line or a bad exit."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ)
    environment.setdefault("OMP_NUM_THREADS", "1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=3600)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    log.write_text(done.stdout + done.stderr)
    bad = log_errors(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        raise BenchError(f"{deck} failed (exit {done.returncode}): {bad[0] if bad else 'no error line'}; see {log}")
    return done.stdout


def shift_lines(devices, shift_mv, base="base"):
    """Control lines that set each pair device's delvto to its kit value plus the shift."""
    lines = []
    for index, device in enumerate(devices):
        lines.append(f"alter @{device}[delvto] = {base}{index} + {shift_mv * 1e-3:.6g}")
    return lines


def read_base(devices, base="base"):
    return [f"let {base}{index} = @{device}[delvto]" for index, device in enumerate(devices)] + \
           [f"print {base}{index}" for index in range(len(devices))]


# ------------------------------------------------------------------------------
# One operating point of the core: frequency, levels and power
# ------------------------------------------------------------------------------
SAVED = {"ckv": "v(xcore.ckv)", "ck4": "v(ck4)", "psense": "v(xcore.psense)", "va": "v(xcore.va)",
         "supply": "i(vsup)"}


def point_lines(index, stop):
    names = list(SAVED)
    return transient(stop, [SAVED[name] for name in names]) + \
        [f"wrdata point{index}.dat {' '.join(SAVED[name] for name in names)}"], names


def read_point(folder, index, names, vdd, stop):
    columns = measure.read_columns(Path(folder) / f"point{index}.dat", names)
    time = columns["time"]
    start = stop - WINDOW
    frequency = measure.frequency(time, columns["ckv"], vdd / 2, start, stop)
    ckv_edges = measure.count_edges(time, columns["ckv"], vdd / 2, start, stop)
    ck4_edges = measure.count_edges(time, columns["ck4"], vdd / 2, start, stop)
    return {
        "f": frequency,
        "psense": measure.mean_between(time, columns["psense"], start, stop),
        "va": measure.mean_between(time, columns["va"], start, stop),
        "power": -measure.mean_between(time, columns["supply"], start, stop) * vdd,
        "prescale_error": abs(ck4_edges - ckv_edges / 4),
    }


def run_points(cells, points, name, stop=None):
    """Core at each point (shift in mV, and optionally temp and vdd), in one ngspice run.

    Returns the kit delvto of each pair device and one result a point.
    """
    stop = SETTLE + WINDOW if stop is None else stop
    devices = pair(cells["netlist"])
    control = [".control", "set num_threads=1", "option method=gear"] + read_base(devices)
    names = None
    for index, point in enumerate(points):
        if point.get("temp") is not None:
            control.append(f"option temp={point['temp']:g}")
        vdd = point.get("vdd", cells["vdd"])
        control += [f"alter vsup dc = {vdd:g}", f"alter @ven[pulse] = [ 0 {vdd:g} {ENABLE_AT:g} 1e-10 1e-10 1 2 ]"]
        control += shift_lines(devices, point.get("shift", 0))
        lines, names = point_lines(index, stop)
        control += lines
    control += [".endc", ".end"]
    deck = core_testbench(cells["vdd"], cells) + "\n".join(control) + "\n"
    log = run_deck(deck, name, cells["dir"])
    base = measure.printed_values(log, [f"base{index}" for index in range(len(devices))])
    results = [read_point(cells["dir"], index, names, point.get("vdd", cells["vdd"]), stop)
               for index, point in enumerate(points)]
    return [base[f"base{index}"] for index in range(len(devices))], results


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main(function):
    try:
        function()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
