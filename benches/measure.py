# ------------------------------------------------------------------------------
# measure.py   Waveform and netlist measurements for the benches
# ------------------------------------------------------------------------------
import math
import re

import numpy as np


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Numbers and printed values
# ------------------------------------------------------------------------------
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text):
    match = _NUMBER.match(text.strip().strip("{}'\""))
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    scale = _SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def printed_values(text, names):
    """Values that ngspice printed as 'name = number'. Every name must be there exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            name = match[1].lower()
            if name in found:
                raise MeasureError(f"{name} printed twice")
            try:
                found[name] = float(match[2])
            except ValueError:
                raise MeasureError(f"{name} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"not finite: {', '.join(bad)}")
    return found


def read_columns(path, names):
    """Columns of an ngspice wrdata file (time, value pairs for each vector) as arrays keyed by name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------
def rising_edges(time, value, threshold, hysteresis=0.1):
    """Times where value rises through threshold, interpolated, after it was below threshold - hysteresis."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    low, edges, armed = threshold - hysteresis, [], False
    for index in range(1, time.size):
        if value[index - 1] < low:
            armed = True
        if armed and value[index - 1] < threshold <= value[index]:
            share = (threshold - value[index - 1]) / (value[index] - value[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


# A steady ring's periods differ by well under 1 %, so a period more than 25 %
# from the median is a dropped edge (twice the median) or a doubled one (half
# or less), never the ring. The margin leaves room for edge interpolation
# between coarse time points.
PERIOD_TOLERANCE = 0.25


def check_periods(edges, where):
    """Fail when any period between the edges lies beyond PERIOD_TOLERANCE of their median."""
    periods = np.diff(edges)
    median = np.median(periods)
    if not median > 0:
        raise MeasureError(f"no positive median period {where}")
    deviation = np.abs(periods / median - 1)
    far = np.nonzero(deviation > PERIOD_TOLERANCE)[0]
    if far.size:
        worst = far[np.argmax(deviation[far])]
        raise MeasureError(f"{far.size} of {periods.size} periods {where} lie over {PERIOD_TOLERANCE:.0%} from their "
                           f"median of {median:.4g} s, the worst {periods[worst]:.4g} s from {edges[worst]:.4g} s "
                           f"(a dropped or doubled edge)")


def frequency(time, value, threshold, start, stop, least_edges=5):
    """Mean frequency from the rising edges between start and stop, which must be evenly spaced."""
    edges = rising_edges(time, value, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least_edges:
        raise MeasureError(f"{edges.size} rising edges between {start:g} and {stop:g} s, need {least_edges}")
    check_periods(edges, f"between {start:g} and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def count_edges(time, value, threshold, start, stop):
    edges = rising_edges(time, value, threshold)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def settling_time(time, value, threshold, reference, tolerance=0.01, final_from=None):
    """Time after reference at which the period-by-period frequency last left tolerance of its final value.

    The final value is the mean frequency from final_from (default: the last half after reference) to the end.
    """
    edges = rising_edges(time, value, threshold)
    edges = edges[edges >= reference]
    if edges.size < 8:
        raise MeasureError(f"only {edges.size} rising edges after {reference:g} s")
    periods = np.diff(edges)
    start = final_from if final_from is not None else reference + (edges[-1] - reference) / 2
    late = edges[:-1] >= start
    if np.count_nonzero(late) < 4:
        raise MeasureError("too few periods to set the final frequency")
    first = np.argmax(late)
    check_periods(edges[first:], f"after {start:g} s")
    final = np.count_nonzero(late) / np.sum(periods[late])
    outside = np.nonzero(np.abs(1 / periods / final - 1) > tolerance)[0]
    if outside.size == 0:
        return edges[0] - reference
    last = outside[-1]
    if edges[last + 1] >= start:
        raise MeasureError("the frequency is still outside the tolerance where its final value is taken")
    return edges[last + 1] - reference


def level_settling_time(time, value, reference, tolerance):
    """Time after reference at which value last left +-tolerance of its final value (the last point)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    keep = time >= reference
    if np.count_nonzero(keep) < 3:
        raise MeasureError("no points after the reference")
    time, value = time[keep], value[keep]
    final = value[-1]
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= time.size - 2:
        raise MeasureError("the value has not settled by the end of the run")
    return time[outside[-1] + 1] - reference


def mean_between(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no points between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# ------------------------------------------------------------------------------
# Figures of the specification
# ------------------------------------------------------------------------------
def secant_sensitivity(shifts_mv, outputs_v):
    """The smaller |dVout/dVth| of the two secants over -30..0 and 0..+30 mV, in V/V."""
    low, mid, high = _three(shifts_mv, outputs_v)
    first = abs(mid[1] - low[1]) / ((mid[0] - low[0]) * 1e-3)
    second = abs(high[1] - mid[1]) / ((high[0] - mid[0]) * 1e-3)
    return min(first, second)


def slope_pct_per_mv(shifts_mv, frequencies):
    """|f(low) - f(high)| / ((high - low) x f(0)), in %/mV."""
    low, mid, high = _three(shifts_mv, frequencies)
    if mid[1] <= 0:
        raise MeasureError("f(0) must be positive")
    return abs(high[1] - low[1]) / ((high[0] - low[0]) * mid[1]) * 100


def reading_mv(frequency_hz, reference_hz, slope_pct_mv):
    """Frequency referred to threshold through the slope, in mV from the reference."""
    if slope_pct_mv <= 0 or reference_hz <= 0:
        raise MeasureError("slope and reference must be positive")
    return (frequency_hz / reference_hz - 1) * 100 / slope_pct_mv


def spread(values):
    """Highest minus lowest."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError("a spread needs two or more values")
    return max(values) - min(values)


def _three(shifts, values):
    points = sorted(zip(shifts, values))
    if len(points) != 3 or len({shift for shift, _ in points}) != 3:
        raise MeasureError("three distinct shifts are needed")
    if not points[0][0] < 0 == points[1][0] < points[2][0]:
        raise MeasureError("the shifts must be negative, zero and positive")
    return points


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def subcircuit_lines(text, name):
    """Logical lines (continuations joined) of one subcircuit's body."""
    lines, body, inside = [], [], False
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if inside or body:
                raise MeasureError(f"subcircuit {name} is defined twice")
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            body.append(line)
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    if not body:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return body


def device_parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}


def pair_devices(text, cell="ilivet_sense", model="sky130_fd_pr__nfet_01v8", length_um=0.15):
    """Instance names of the sensing pair: the nfet_01v8 devices of length_um inside the cell."""
    found = []
    for line in subcircuit_lines(text, cell):
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if model.lower() not in (word.lower() for word in positional):
            continue
        # layout dummies have every terminal on one net
        if len({node.lower() for node in positional[:3]}) == 1:
            continue
        parameters = device_parameters(line)
        if "l" not in parameters:
            raise MeasureError(f"device {words[0]} has no length")
        length = spice_number(parameters["l"])
        if length < 1e-3:
            length *= 1e6
        if abs(length - length_um) < 1e-3:
            found.append(words[0].lower())
    if not found:
        raise MeasureError(f"no {model} of L = {length_um} um in {cell}")
    return found


def inner_device(path, instance, model="sky130_fd_pr__nfet_01v8"):
    """ngspice name of the BSIM4 device inside a kit fet instance at a subcircuit path."""
    if not instance.lower().startswith("x"):
        raise MeasureError(f"{instance} is not a subcircuit instance of the kit's {model}")
    return "m." + ".".join(part.lower() for part in [*path, instance]) + ".m" + model.lower()


def mos_devices(text, cell):
    """Kit MOS instances of one subcircuit as dicts of name, drain, gate, source, bulk, model and kind."""
    found = []
    for line in subcircuit_lines(text, cell):
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        models = [word.lower() for word in positional if re.match(r"sky130_fd_pr__[np]fet_", word, re.I)]
        if not models:
            continue
        if len(positional) < 5 or positional[4].lower() != models[0]:
            raise MeasureError(f"device {words[0]} does not have four terminals before its model")
        drain, gate, source, bulk = (node.lower() for node in positional[:4])
        found.append({"name": words[0].lower(), "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                      "model": models[0], "kind": "p" if "pfet" in models[0] else "n"})
    return found


def select_devices(devices, drain, gate):
    """The devices with their drain on net drain and their gate on net gate."""
    chosen = [device for device in devices if device["drain"] == drain.lower() and device["gate"] == gate.lower()]
    if not chosen:
        raise MeasureError(f"no device has its drain on {drain} and its gate on {gate}")
    return chosen


def saturation_margin(vds, vdsat):
    """VDS beyond VDSAT in volts, whatever the device's polarity."""
    return abs(vds) - abs(vdsat)


def all_mos(text, cell, path):
    """ngspice names of every kit MOS device in a cell and the subcircuits it instantiates, in order."""
    defined = {line.split()[1].lower() for line in text.splitlines()
               if line.split() and line.split()[0].lower() == ".subckt" and len(line.split()) > 1}
    found = []
    for line in subcircuit_lines(text, cell):
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        positional = [word.lower() for word in words[1:] if "=" not in word]
        models = [word for word in positional if re.match(r"sky130_fd_pr__[np]fet_", word)]
        if models:
            found.append(inner_device(path, words[0], models[0]))
        elif positional and positional[-1] in defined:
            found += all_mos(text, positional[-1], [*path, words[0].lower()])
    return found
