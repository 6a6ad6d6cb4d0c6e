# ------------------------------------------------------------------------------
# test_devices.py   Device types and lengths of every analog cell
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CELLS = sorted((ROOT / "cells").glob("*.spice"))
PENDING = ROOT / "signoff" / "pending"
ALLOWED = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
LONG_UM = 0.5

# The enable buffer of the core is a standard cell of the conversion logic, not
# a transistor of the analog blocks.
LOGIC_CELLS = re.compile(r"^sky130_fd_sc_")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def subcircuits(text):
    return [line.split()[1] for line in text.splitlines() if line.split()[:1] == [".subckt"]]


def length_um(value):
    length = measure.spice_number(value)
    return length * 1e6 if length < 1e-3 else length


def devices(text):
    """Every kit device of every subcircuit as (cell, instance, model, W, L); W and L in um, None for a cell."""
    found = []
    for cell in subcircuits(text):
        for line in measure.subcircuit_lines(text, cell):
            words = re.split(r"\s\$", line)[0].split()
            if words[0][0].lower() != "x":
                continue
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1]
            if not model.lower().startswith(("sky130_fd_pr__", "sky130_fd_sc_")):
                continue
            parameters = measure.device_parameters(" ".join(words))
            width = length_um(parameters["w"]) if "w" in parameters else None
            length = length_um(parameters["l"]) if "l" in parameters else None
            found.append((cell, words[0], model, width, length))
    return found


def sensing(text):
    """The sensing pair as (cell, instance) pairs."""
    return {("ilivet_sense", name) for name in measure.pair_devices(text)}


def named_in_pending(text):
    """Every CELL/INSTANCE token that a row of signoff/pending names."""
    names = set()
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            names |= set(re.findall(r"\b(ilivet_\w+)/(x\w+)", line))
    return names


def judge(device, pair):
    """The reason a device breaks the long-channel rule, or None."""
    cell, instance, model, _, length = device
    if (cell, instance.lower()) in pair or LOGIC_CELLS.match(model) or not model.startswith("sky130_fd_pr__"):
        return None
    if not re.match(r"sky130_fd_pr__[np]fet_", model):
        return None
    if model not in ALLOWED:
        return f"model {model}"
    if length is None:
        return "no length"
    if length < LONG_UM - 1e-9:
        return f"L = {length:g} um"
    return None


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
def test_every_transistor_is_long_channel_or_listed(capsys):
    pending = named_in_pending(PENDING.read_text())
    table, broken = [], []
    pair = set()
    for path in CELLS:
        text = path.read_text()
        if "ilivet_sense" in subcircuits(text):
            pair = sensing(text)
    for path in CELLS:
        for device in devices(path.read_text()):
            cell, instance, model, width, length = device
            reason = judge(device, pair)
            if (cell, instance.lower()) in pair:
                verdict = "sensing pair"
            elif LOGIC_CELLS.match(model):
                verdict = "standard cell of the logic"
            elif not re.match(r"sky130_fd_pr__[np]fet_", model):
                verdict = "passive"
            elif reason is None:
                verdict = "long-channel"
            elif (cell, instance) in pending:
                verdict = f"{reason}, listed in signoff/pending"
            else:
                verdict = f"{reason}, not listed"
                broken.append(f"{cell}/{instance} ({model}, {reason})")
            size = f"{width:g}/{length:g}" if width is not None and length is not None else "-"
            table.append(f"{path.name:22s} {cell:18s} {instance:7s} {model:32s} {size:>10s}  {verdict}")
    with capsys.disabled():
        print("\n" + "\n".join(table))
    assert not broken, "devices outside nfet_01v8 and pfet_01v8 at L >= 0.5 um: " + ", ".join(broken)


def test_reading_finds_a_thick_device_and_a_short_one():
    text = """.subckt demo A B VSS
x1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
x2 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
x3 A B VSS VSS sky130_fd_pr__pfet_01v8 w=1e-6 l=0.5e-6
x5 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ short, l=1 in words
x4 A VSS B VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends demo
"""
    found = devices(text)
    assert [device[1] for device in found] == ["x1", "x2", "x3", "x5", "x4"]
    verdicts = [judge(device, set()) for device in found]
    assert verdicts == ["model sky130_fd_pr__nfet_g5v0d10v5", "L = 0.15 um", None, "L = 0.15 um", None]


def test_pending_names_cell_and_instance():
    text = "# comment ilivet_vco/xlk\nvco-channel-length  short: ilivet_vco/xlk 0.42/0.15, ilivet_vco_stage/xp\n"
    assert named_in_pending(text) == {("ilivet_vco", "xlk"), ("ilivet_vco_stage", "xp")}


def test_a_device_with_no_length_breaks_the_rule():
    found = devices(".subckt demo A VSS\nx1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1\n.ends demo\n")
    assert found == [("demo", "x1", "sky130_fd_pr__nfet_01v8", 1.0, None)]
    assert judge(found[0], set()) == "no length"
