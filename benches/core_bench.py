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

# These benches judge steady figures, so each transient starts from the
# operating point with EN already high and RING0 held low during that point
# only. The ring then starts at once and every level is settled within 0.3 us.
# The start from EN belongs to the wake and startup benches.
SETTLE = 0.3e-6
WINDOW = 0.3e-6
RING_START = ".ic v(xcore.xvco.ring0)=0"

# Print step only. Trapezoidal integration with trtol = 1 keeps CKV within 0.2 %
# at tt and 0.4 % at slow of a run at reltol = 1e-4, and the supply current
# within 0.5 %, where Gear with the default trtol and a 200 ps step limit read
# the ring 2 % slow.
STEP = 1e-9
OPTIONS = "option method=trap klu reltol=2e-3 trtol=1"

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
    """Core on a supply with 1 ohm of source resistance, enabled through its logic-side buffer."""
    return f"""* ILIVET core testbench
.include {cells['header']}
.include {cells['netlist']}
.include {CORE}

* supply and enable
vsup vsup 0 dc {vdd}
rsup vsup vdd 1
cdec vdd 0 20p
ven en_src 0 dc {vdd}
ren en_src en_logic 50
{RING_START}

* core, loaded by the counter's clock input
xcore vdd 0 en_logic ck4 ilivet_core
xload ck4 0 0 vdd vdd ck4_load sky130_fd_sc_hd__inv_1
{extra}
"""


def shift_tag(shift_mv):
    """A shift's name in figure names: m30, 0, p30."""
    return f"{'m' if shift_mv < 0 else 'p'}{abs(shift_mv)}" if shift_mv else "0"


def enable_held(vdd, source="ven"):
    return f"alter {source} dc = {vdd:g}"


def transient(stop, save, step_limit=None):
    limit = f" 0 {step_limit:g}" if step_limit else ""
    return [f"save {' '.join(save)}", f"tran {STEP:g} {stop:g}{limit}"]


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


def point_lines(index, stop, step_limit=None):
    names = list(SAVED)
    return transient(stop, [SAVED[name] for name in names], step_limit) + \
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


# ------------------------------------------------------------------------------
# Device probes: mirror ratios and saturation margins
# ------------------------------------------------------------------------------
# Devices are found by the nets on their drain and gate, which extraction keeps,
# never by instance name. Each ratio is the summed drain current of the first
# group over the second, with the ratio that the unit devices are meant to give.
RATIOS = [
    ("sense_p2_pb", "ilivet_sense", ["xcore", "xsense"], ("VA", "VBP"), ("NB", "VBP"), 2),
    ("sense_pl_pb", "ilivet_sense", ["xcore", "xsense"], ("GA", "VBP"), ("NB", "VBP"), 1),
    ("sense_ns_nb", "ilivet_sense", ["xcore", "xsense"], ("S1", "NB"), ("NBD", "NB"), 2),
    ("sense_pair_a_b", "ilivet_sense", ["xcore", "xsense"], ("X", "GA"), ("VA", "VA"), 1),
    ("bias_p1_p0", "ilivet_bias", ["xcore", "xbias"], ("VBP", "VBP"), ("VN", "VBP"), 1),
    ("bias_pc_p0", "ilivet_bias", ["xcore", "xbias"], ("VCAS", "VBP"), ("VN", "VBP"), 1 / 3),
]

# Saturation margin is judged on the static devices of the signal chain: the
# enable and wake-kick logic (gate or drain on EN, ENB, KB or KF), MOS
# capacitors, devices carrying under 1 nA and devices whose VDS swings by more
# than 50 mV in the window (ring and shifter) are left out.
MARGIN_CELLS = [("ilivet_sense", ["xcore", "xsense"]), ("ilivet_follower", ["xcore", "xfollower"]),
                ("ilivet_vco", ["xcore", "xvco"])]
MARGIN_LOGIC_NETS = ("en", "enb", "kb", "kf")
MARGIN_LEAST_A = 1e-9
MARGIN_STATIC_V = 0.05


def probe_devices(netlist_text):
    """Ratio groups and margin devices as (label, ngspice device name) lists."""
    ratio_groups = []
    for label, cell, path, first, second, designed in RATIOS:
        devices = measure.mos_devices(netlist_text, cell)
        groups = []
        for drain, gate in (first, second):
            groups.append([measure.inner_device(path, device["name"], device["model"])
                           for device in measure.select_devices(devices, drain, gate)])
        ratio_groups.append((label, groups, designed))
    return ratio_groups, margin_devices(netlist_text)


def margin_devices(netlist_text):
    """The devices whose saturation margin is judged, as (label, ngspice device name)."""
    margin = []
    for cell, path in MARGIN_CELLS:
        for device in measure.mos_devices(netlist_text, cell):
            logic = device["gate"] in MARGIN_LOGIC_NETS or device["drain"] in MARGIN_LOGIC_NETS
            if logic or device["drain"] == device["source"]:
                continue
            margin.append((".".join(path[1:] + [device["name"]]), measure.inner_device(path, device["name"], device["model"])))
    return margin


def probe_lines(index, ratio_groups, margin, start, stop):
    """Saves before the transient, and measures after it, for one point."""
    names = sorted({device for _, groups, _ in ratio_groups for group in groups for device in group} |
                   {device for _, device in margin})
    saves = [f"@{device}[id]" for device in names] + \
            [f"@{device}[{quantity}]" for _, device in margin for quantity in ("vds", "vdsat")]
    measures, printed = [], []
    for number, device in enumerate(names):
        measures.append(f"meas tran p{index}_i{number} avg @{device}[id] from={start:g} to={stop:g}")
        printed.append((f"p{index}_i{number}", device))
    for number, (_, device) in enumerate(margin):
        for quantity, kind in (("vds", "avg"), ("vdsat", "avg"), ("vds", "pp")):
            measures.append(f"meas tran p{index}_m{number}_{quantity}_{kind} {kind} @{device}[{quantity}] "
                            f"from={start:g} to={stop:g}")
    return saves, measures, names


def read_probes(log, index, names, ratio_groups, margin):
    """Ratios and the smallest saturation margin of one point."""
    wanted = [f"p{index}_i{number}" for number in range(len(names))]
    wanted += [f"p{index}_m{number}_{quantity}_{kind}" for number in range(len(margin))
               for quantity, kind in (("vds", "avg"), ("vdsat", "avg"), ("vds", "pp"))]
    values = measure.printed_values(log, wanted)
    current = {device: values[f"p{index}_i{number}"] for number, device in enumerate(names)}
    ratios = {}
    for label, (first, second), designed in ratio_groups:
        below = sum(current[device] for device in second)
        if below == 0:
            raise measure.MeasureError(f"ratio {label}: the reference group carries no current")
        ratios[label] = sum(current[device] for device in first) / below
    least = None
    for number, (label, device) in enumerate(margin):
        if abs(current[device]) < MARGIN_LEAST_A or values[f"p{index}_m{number}_vds_pp"] > MARGIN_STATIC_V:
            continue
        value = measure.saturation_margin(values[f"p{index}_m{number}_vds_avg"], values[f"p{index}_m{number}_vdsat_avg"])
        if least is None or value < least[0]:
            least = (value, label)
    if least is None:
        raise measure.MeasureError("no static device of the chain to judge the saturation margin on")
    return ratios, least


def run_points(cells, points, name, stop=None, probes=False, options=OPTIONS, step_limit=None):
    """Core at each point (shift in mV, and optionally temp and vdd), in one ngspice run.

    Returns the kit delvto of each pair device and one result a point. With probes, each result
    also holds the mirror ratios and the smallest saturation margin of the chain. Options and
    step_limit replace the benches' integration settings, for the fine-step check.
    """
    stop = SETTLE + WINDOW if stop is None else stop
    devices = pair(cells["netlist"])
    netlist_text = Path(cells["netlist"]).read_text()
    ratio_groups, margin = probe_devices(netlist_text) if probes else ([], [])
    probe_names = None
    control = [".control", "set num_threads=1", options] + read_base(devices)
    names = None
    for index, point in enumerate(points):
        if point.get("temp") is not None:
            control.append(f"option temp={point['temp']:g}")
        vdd = point.get("vdd", cells["vdd"])
        control += [f"alter vsup dc = {vdd:g}", enable_held(vdd)]
        control += shift_lines(devices, point.get("shift", 0))
        lines, names = point_lines(index, stop, step_limit)
        if probes:
            saves, measures, probe_names = probe_lines(index, ratio_groups, margin, stop - WINDOW, stop)
            lines = [lines[0] + " " + " ".join(saves)] + lines[1:2] + measures + lines[2:]
        control += lines
    control += [".endc", ".end"]
    deck = core_testbench(cells["vdd"], cells) + "\n".join(control) + "\n"
    log = run_deck(deck, name, cells["dir"])
    base = measure.printed_values(log, [f"base{index}" for index in range(len(devices))])
    results = [read_point(cells["dir"], index, names, point.get("vdd", cells["vdd"]), stop)
               for index, point in enumerate(points)]
    if probes:
        for index, result in enumerate(results):
            result["ratios"], result["margin"] = read_probes(log, index, probe_names, ratio_groups, margin)
    return [base[f"base{index}"] for index in range(len(devices))], results


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main(function):
    try:
        function()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
