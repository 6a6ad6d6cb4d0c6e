# ------------------------------------------------------------------------------
# model.py   Model fit from block runs, and its agreement with the core
# ------------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import core_bench as bench
import measure

MODEL_SOURCES = [bench.ROOT / "model" / "ilivet_model.sv", bench.ROOT / "model" / "ilivet_model_points.sv",
                 bench.ROOT / "logic" / "ilivet_ctrl.sv"]
MODEL_PATH = "ilivet_model_points.model"

# Fit points: shifts around the corner's own temperature and supply, and the
# ends of the temperature and supply ranges (the middle in place of the corner's
# own end) at -15 and +15 mV. Agreement is judged at none of them.
FIT_SHIFTS_MV = [-45, -15, 15, 45]
SIDE_SHIFTS_MV = [-15, 15]
TEMPS_C = [0, 35, 70]
SUPPLIES_V = [1.62, 1.8, 1.98]

COMPARE_SHIFTS_MV = [-30, 0, 30]

# The block runs start from their operating point with no generator start, and
# read within 0.2 % of the core benches' 0.3 + 0.3 us over 0.2 + 0.3 us.
BLOCK_SETTLE = 0.2e-6
BLOCK_WINDOW = 0.3e-6

# Each block's parameters in the model's names, level first. The follower and
# the ring bend both ways over the range, so they take a cubic term.
BLOCKS = {"SENSE": ["VA_LEVEL_V", "SENSE_GAIN", "SENSE_CURVE"],
          "FOLLOWER": ["DROP_LEVEL_V", "FOLLOWER_GAIN", "FOLLOWER_CURVE", "FOLLOWER_CUBIC"],
          "VCO": ["FREQ_LEVEL_MHZ", "VCO_GAIN", "VCO_CURVE", "VCO_CUBIC"]}


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------
def side_values(value, span):
    """The two ends of a range (low, middle, high), or the middle and the far end where value is an end."""
    low, middle, high = span
    if abs(value - low) < 1e-9:
        return [middle, high]
    if abs(value - high) < 1e-9:
        return [low, middle]
    return [low, high]


def fit_points(temp, vdd):
    """Shift points at the corner, then temperature and supply points, each at -15 and +15 mV."""
    points = [{"shift": shift, "temp": temp, "vdd": vdd} for shift in FIT_SHIFTS_MV]
    points += [{"shift": shift, "temp": value, "vdd": vdd} for value in side_values(temp, TEMPS_C) for shift in SIDE_SHIFTS_MV]
    points += [{"shift": shift, "temp": temp, "vdd": value} for value in side_values(vdd, SUPPLIES_V) for shift in SIDE_SHIFTS_MV]
    return points


def compare_points(temp, vdd):
    """-30, 0 and +30 mV at the corner, and each end of the temperature and supply ranges at zero shift."""
    points = [{"shift": shift, "temp": temp, "vdd": vdd} for shift in COMPARE_SHIFTS_MV]
    points += [{"shift": 0, "temp": value, "vdd": vdd} for value in (TEMPS_C[0], TEMPS_C[-1]) if value != temp]
    points += [{"shift": 0, "temp": temp, "vdd": value} for value in (SUPPLIES_V[0], SUPPLIES_V[-1]) if abs(value - vdd) > 1e-9]
    return points


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def polynomial(inputs, outputs, degree):
    """Least-squares coefficients of outputs against inputs, lowest order first."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.size != outputs.size or np.unique(inputs).size <= degree:
        raise measure.MeasureError(f"a fit of degree {degree} needs {degree + 1} distinct inputs")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise measure.MeasureError("fit inputs are not finite")
    return [float(value) for value in np.polyfit(inputs, outputs, degree)[::-1]]


def two_point_terms(steps, residuals):
    """First and second order terms k1, k2 with k1 * step + k2 * step^2 through two residuals."""
    (first, second), (low, high) = steps, residuals
    if first == 0 or second == 0 or abs(first - second) < 1e-12:
        raise measure.MeasureError("two distinct non-zero steps are needed")
    matrix = np.array([[first, first * first], [second, second * second]])
    linear, curve = np.linalg.solve(matrix, np.array([low, high]))
    return float(linear), float(curve)


def fit_model(temp, vdd, sense, follower, vco):
    """Model parameters from the block runs at the fit points.

    sense:    VA of the sensing stage at each fit point
    follower: VDD - PSENSE of the follower driven at those VA levels
    vco:      frequency in MHz of the VCO fed by the follower
    """
    points = fit_points(temp, vdd)
    if not len(sense) == len(follower) == len(vco) == len(points):
        raise measure.MeasureError(f"{len(points)} fit points, got {len(sense)}, {len(follower)} and {len(vco)} results")
    if not all(math.isfinite(value) for value in [*sense, *follower, *vco]):
        raise measure.MeasureError("a fit result is not finite")
    if min(vco) <= 0:
        raise measure.MeasureError("a fit frequency is not positive")
    shifted = range(len(FIT_SHIFTS_MV))
    sides = len(SIDE_SHIFTS_MV)
    warm = range(len(FIT_SHIFTS_MV), len(FIT_SHIFTS_MV) + 2 * sides)
    supplied = range(len(FIT_SHIFTS_MV) + 2 * sides, len(points))
    temp_steps = [points[index]["temp"] - temp for index in warm[::sides]]
    supply_steps = [points[index]["vdd"] - vdd for index in supplied[::sides]]

    # each block's input at every fit point, and its output
    stages = {
        "SENSE": ([points[index]["shift"] * 1e-3 for index in range(len(points))], list(sense)),
        "FOLLOWER": (None, list(follower)),
        "VCO": (None, [math.log(value) for value in vco]),
    }
    parameters = {"TEMP_REF_C": temp, "VDD_REF_V": vdd}
    previous_level, previous_outputs = None, None
    for block, names in BLOCKS.items():
        inputs, outputs = stages[block]
        if inputs is None:
            inputs = [value - previous_level for value in previous_outputs]
        terms = polynomial([inputs[index] for index in shifted], [outputs[index] for index in shifted], len(names) - 1)

        def residual(index):
            return outputs[index] - sum(term * inputs[index] ** order for order, term in enumerate(terms))

        parameters.update(zip(names, terms))
        if block == "VCO":
            parameters[names[0]] = math.exp(terms[0])
        # The -15 and +15 mV residuals are averaged, so the first-order cross
        # term of shift and temperature (or supply) cancels at zero shift.
        def side_residuals(indices):
            return [np.mean([residual(index) for index in indices[start:start + sides]])
                    for start in range(0, len(indices), sides)]

        parameters[f"{block}_TEMP"], parameters[f"{block}_TEMP_CURVE"] = \
            two_point_terms(temp_steps, side_residuals(list(warm)))
        parameters[f"{block}_SUPPLY"], parameters[f"{block}_SUPPLY_CURVE"] = \
            two_point_terms(supply_steps, side_residuals(list(supplied)))
        previous_level, previous_outputs = terms[0], outputs
    return parameters


def fit_file(parameters, corner_name, instance=MODEL_PATH):
    """SystemVerilog defparams that set the model instance to the fit."""
    lines = ["// " + "=" * 77,
             f"// ilivet_fit.sv   Model fit at corner {corner_name}, generated by benches/model.py",
             "// " + "=" * 77,
             "module ilivet_fit;"]
    width = max(len(name) for name in parameters)
    for name, value in parameters.items():
        lines.append(f"    defparam {instance}.{name:<{width}} = {value:.12g};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------
def worst_error(model_mhz, core_mhz):
    """Largest |model / core - 1| in %, with its index."""
    if len(model_mhz) != len(core_mhz) or not core_mhz:
        raise measure.MeasureError("model and core must give one frequency at each compared point")
    if min(core_mhz) <= 0:
        raise measure.MeasureError("a core frequency is not positive")
    errors = [abs(model / core - 1) * 100 for model, core in zip(model_mhz, core_mhz)]
    index = max(range(len(errors)), key=errors.__getitem__)
    return errors[index], index


def counts_per_mv(points, results, temp, vdd):
    """Size of the count difference from -30 to +30 mV at the corner's temperature and supply, per mV.

    The count may rise or fall with threshold, so the row judges the size.
    """
    low, high = COMPARE_SHIFTS_MV[0], COMPARE_SHIFTS_MV[-1]
    found = {}
    for point, result in zip(points, results):
        if point["temp"] == temp and abs(point["vdd"] - vdd) < 1e-9 and point["shift"] in (low, high):
            if point["shift"] in found:
                raise measure.MeasureError(f"two model counts at {point['shift']:+g} mV")
            found[point["shift"]] = result["count"]
    if len(found) != 2:
        raise measure.MeasureError("the model gave no count at -30 or +30 mV")
    return abs(found[high] - found[low]) / (high - low)


# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------
_POINT = re.compile(r"^point (\d+) shift_mv (\S+) temp_c (\S+) vdd_v (\S+) va_v (\S+) psense_v (\S+) "
                    r"freq_mhz (\S+) count (\d+) ovf ([01])$")


def parse_points(text, expected):
    """The runner's point lines, in order; every point exactly once, finite, and the closing count."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        match = _POINT.match(line.strip())
        if not match:
            raise measure.MeasureError(f"unparsed model line: {line.strip()!r}")
        index = int(match[1])
        if index in results:
            raise measure.MeasureError(f"model point {index} printed twice")
        try:
            values = [float(match[number]) for number in range(2, 8)]
        except ValueError:
            raise measure.MeasureError(f"model point {index} has a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise measure.MeasureError(f"model point {index} is not finite")
        results[index] = dict(zip(["shift", "temp", "vdd", "va", "psense", "f_mhz"], values),
                              count=int(match[8]), ovf=int(match[9]))
    closing = re.findall(r"(?m)^points = (\d+)$", text)
    if sorted(results) != list(range(expected)) or closing != [str(expected)]:
        raise measure.MeasureError(f"the model printed {len(results)} of {expected} points")
    return [results[index] for index in range(expected)]


def run_model(parameters, corner_name, points, folder, name="model"):
    """Model conversions at the points; one result a point."""
    folder = Path(folder)
    fit = folder / "ilivet_fit.sv"
    fit.write_text(fit_file(parameters, corner_name))
    listed = folder / f"{name}_points.txt"
    listed.write_text("".join(f"{point['shift']:.6g} {point['temp']:.6g} {point['vdd']:.6g}\n" for point in points))
    compiled = folder / f"{name}.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, MODEL_SOURCES), str(fit)],
                       check=True, capture_output=True, text=True, timeout=300)
        done = subprocess.run(["vvp", "-n", str(compiled), f"+points={listed}"], cwd=folder,
                              capture_output=True, text=True, timeout=1800)
    except FileNotFoundError as error:
        raise bench.BenchError(f"Icarus Verilog is not installed: {error}") from None
    except subprocess.CalledProcessError as error:
        raise bench.BenchError(f"the model does not compile: {error.stderr.strip()}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise bench.BenchError(f"the model run failed (exit {done.returncode}); see {folder / name}.log")
    return parse_points(done.stdout, len(points))


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def supply_lines(cells):
    return f"""vsup vsup 0 dc {cells['vdd']}
rsup vsup vdd 1
cdec vdd 0 20p
ven en_src 0 dc {cells['vdd']}
ren en_src en_logic 50
xenbuf en_logic 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
"""


def point_setting(point, source="ven"):
    return [f"option temp={point['temp']:g}", f"alter vsup dc = {point['vdd']:g}", bench.enable_held(point["vdd"], source)]


def sense_block(cells, points):
    """VA of the generator and sensing stage, loaded by the follower, at each point."""
    devices = [measure.inner_device(["xsense"], name) for name in measure.pair_devices(Path(cells["netlist"]).read_text())]
    stop = BLOCK_SETTLE + BLOCK_WINDOW
    control = [".control", "set num_threads=1", bench.OPTIONS] + bench.read_base(devices)
    for index, point in enumerate(points):
        control += point_setting(point) + bench.shift_lines(devices, point["shift"])
        control += bench.transient(stop, ["v(va)"])
        control += [f"meas tran va{index} avg v(va) from={stop - BLOCK_WINDOW:g} to={stop:g}"]
    control += [".endc", ".end"]
    deck = f"""* ILIVET generator and sensing stage, loaded by the follower
.include {cells['header']}
.include {cells['netlist']}

{supply_lines(cells)}
xbias     vdd 0 en vbp vcas    ilivet_bias
xsense    vdd 0 en vbp vcas va ilivet_sense
xfollower vdd 0 en va psense   ilivet_follower
cw_va     va 0 3f
""" + "\n".join(control) + "\n"
    log = bench.run_deck(deck, "model_sense", cells["dir"])
    values = measure.printed_values(log, [f"va{index}" for index in range(len(points))])
    return [values[f"va{index}"] for index in range(len(points))]


def chain_block(cells, points, levels):
    """VDD - PSENSE of the follower driven at each VA level, and the frequency of the VCO that it feeds."""
    stop = BLOCK_SETTLE + BLOCK_WINDOW
    control = [".control", "set num_threads=1", bench.OPTIONS]
    for index, (point, level) in enumerate(zip(points, levels)):
        control += point_setting(point) + [f"alter vva dc = {level:.9g}"]
        control += bench.transient(stop, ["v(psense)", "v(vdd)", "v(ckv)"])
        control += [f"meas tran psense{index} avg v(psense) from={stop - BLOCK_WINDOW:g} to={stop:g}",
                    f"meas tran vdd{index} avg v(vdd) from={stop - BLOCK_WINDOW:g} to={stop:g}",
                    f"wrdata chain{index}.dat v(ckv)"]
    control += [".endc", ".end"]
    deck = f"""* ILIVET follower driven at VA, feeding the VCO and prescaler
.include {cells['header']}
.include {cells['netlist']}

{supply_lines(cells)}
vva   va_src 0 dc {levels[0]:.9g}
rva   va_src va 100k
.ic v(xvco.ring0)=0

xbias      vdd 0 en vbp vcas         ilivet_bias
xfollower  vdd 0 en va psense        ilivet_follower
xvco       vdd 0 en vbp psense ckv   ilivet_vco
xprescaler vdd 0 ckv ck4             ilivet_prescaler
xload      ck4 0 0 vdd vdd ck4_load  sky130_fd_sc_hd__inv_1
cw_psense  psense 0 8f
cw_ckv     ckv 0 6f
cw_ck4     ck4 0 15f
""" + "\n".join(control) + "\n"
    log = bench.run_deck(deck, "model_chain", cells["dir"])
    values = measure.printed_values(log, [f"{name}{index}" for name in ("psense", "vdd") for index in range(len(points))])
    drops, frequencies = [], []
    for index, point in enumerate(points):
        columns = measure.read_columns(Path(cells["dir"]) / f"chain{index}.dat", ["ckv"])
        frequencies.append(measure.frequency(columns["time"], columns["ckv"], point["vdd"] / 2,
                                             stop - BLOCK_WINDOW, stop) / 1e6)
        drops.append(values[f"vdd{index}"] - values[f"psense{index}"])
    return drops, frequencies


def fit_from_blocks(cells):
    points = fit_points(cells["temp"], cells["vdd"])
    levels = sense_block(cells, points)
    drops, frequencies = chain_block(cells, points, levels)
    return fit_model(cells["temp"], cells["vdd"], levels, drops, frequencies)


def tag(point, corner_temp, corner_vdd):
    if point["temp"] != corner_temp:
        return f"{point['temp']:g}c"
    if abs(point["vdd"] - corner_vdd) > 1e-9:
        return f"{point['vdd']:g}v".replace(".", "p")
    return bench.shift_tag(point["shift"]) + "mv"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    cells = bench.corner()
    parameters = fit_from_blocks(cells)

    points = compare_points(cells["temp"], cells["vdd"])
    _, core = bench.run_points(cells, points, "model_core")
    model = run_model(parameters, cells["corner"], points, cells["dir"])
    error, worst = worst_error([result["f_mhz"] for result in model], [result["f"] / 1e6 for result in core])

    # rows
    bench.figure("error_pct", error)
    bench.figure("counts_per_mv", counts_per_mv(points, model, cells["temp"], cells["vdd"]))

    # each compared point
    for point, fitted, simulated in zip(points, model, core):
        name = tag(point, cells["temp"], cells["vdd"])
        bench.figure(f"f_core_{name}_mhz", simulated["f"] / 1e6)
        bench.figure(f"f_model_{name}_mhz", fitted["f_mhz"])
        bench.figure(f"count_model_{name}", fitted["count"])
        bench.figure(f"va_error_{name}_mv", (fitted["va"] - simulated["va"]) * 1e3)
        bench.figure(f"psense_error_{name}_mv", (fitted["psense"] - simulated["psense"]) * 1e3)
    print(f"largest frequency error at {tag(points[worst], cells['temp'], cells['vdd'])}", file=sys.stderr)

    # fitted parameters
    for name, value in parameters.items():
        bench.figure(f"fit_{name.lower()}", value)


if __name__ == "__main__":
    bench.main(main)
