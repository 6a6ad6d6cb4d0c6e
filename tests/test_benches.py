# ------------------------------------------------------------------------------
# test_benches.py   Deck assembly of the command benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_bench  # noqa: E402
import follower_gain  # noqa: E402
import read  # noqa: E402

DEVICES = ["m.xcore.xsense.xpa1.msky130_fd_pr__nfet_01v8", "m.xcore.xsense.xpb1.msky130_fd_pr__nfet_01v8"]
CELLS = {"header": "/run/header.spice", "netlist": "/run/cells.spice", "vdd": 1.62}


def test_shift_lines_add_to_the_kit_value():
    lines = core_bench.shift_lines(DEVICES, -30)
    assert lines == ["alter @m.xcore.xsense.xpa1.msky130_fd_pr__nfet_01v8[delvto] = base0 + -0.03",
                     "alter @m.xcore.xsense.xpb1.msky130_fd_pr__nfet_01v8[delvto] = base1 + -0.03"]
    assert core_bench.read_base(DEVICES)[0] == "let base0 = @m.xcore.xsense.xpa1.msky130_fd_pr__nfet_01v8[delvto]"


def test_corner_needs_signoff(monkeypatch):
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(core_bench.BenchError):
        core_bench.corner()


def test_conversion_deck_shifts_before_the_run():
    deck = read.conversion_deck(CELLS, DEVICES, 30)
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert 'sim_args=["ilivet_ctrl.vvp"]' in deck and "$ROOT" not in deck
    alter = deck.index("alter @m.xcore.xsense.xpb1.msky130_fd_pr__nfet_01v8[delvto] = base1 + 0.03")
    assert deck.index("let base1 =") < alter < deck.index("\ntran ")
    assert ".param vdd=1.62" in deck


def test_conversion_deck_refuses_a_changed_deck(monkeypatch, tmp_path):
    changed = tmp_path / "convert.sp"
    changed.write_text(read.DECK.read_text().replace("$ROOT/build/logic/ilivet_ctrl.vvp", "elsewhere.vvp"))
    monkeypatch.setattr(read, "DECK", changed)
    with pytest.raises(core_bench.BenchError):
        read.conversion_deck(CELLS, DEVICES, 30)


def test_log_errors():
    log = "Note: no compatibility mode selected\nError: unknown subckt: xcore\nTimestep too small\ncount = 1150\n"
    assert core_bench.log_errors(log) == ["Error: unknown subckt: xcore", "Timestep too small"]
    assert core_bench.log_errors("count = 1150\n") == []


def test_follower_deck_steps_va_around_the_corner_level():
    deck = follower_gain.deck(CELLS, follower_gain.va_level("slow"))
    assert "vva  va_src 0 dc 0.96" in deck and "rva  va_src va 100k" in deck
    steps = [deck.index(f"alter vva dc = {value}") for value in ("0.901", "0.96", "1.019")]
    assert steps == sorted(steps) and deck.index("let ps2") > steps[2]


def test_follower_level_of_an_unknown_corner_fails():
    with pytest.raises(core_bench.BenchError):
        follower_gain.va_level("ff_hot")


# ------------------------------------------------------------------------------
# VCO transfer curve
# ------------------------------------------------------------------------------
VCO_TEXT = """.subckt ilivet_vco VDD VSS EN VBP PSENSE CKV
xmpa VR PSENSE SRCA SRCA sky130_fd_pr__pfet_01v8 w=10 l=1
xfla VR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
xoff VR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
xdec VSS VR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5
.ends ilivet_vco
"""


def test_converter_devices_are_the_pfets_into_vr():
    import vco_curve
    devices = vco_curve.converter_devices(VCO_TEXT)
    assert devices == ["m.xvco.xmpa.msky130_fd_pr__pfet_01v8", "m.xvco.xfla.msky130_fd_pr__pfet_01v8"]
    with pytest.raises(core_bench.BenchError):
        vco_curve.converter_devices(VCO_TEXT.replace("xmpa VR", "xmpa VQ").replace("xfla VR", "xfla VQ"))


def test_curve_plot_reads_and_interpolates(tmp_path):
    sys.path.insert(0, str(ROOT / "doc"))
    import plot_vco_curve
    log = tmp_path / "command.log"
    log.write_text("vdd_v = 1.8\nf_1000_mhz = 120\ni_1000_ua = 6\nf_0800_mhz = 90\ni_0800_ua = 4\n")
    drops, currents, frequencies = plot_vco_curve.curve(plot_vco_curve.figures(log))
    assert drops == [0.8, 1.0] and currents == [4, 6] and frequencies == [90, 120]
    assert plot_vco_curve.interpolate(0.9, drops, currents) == pytest.approx(5)
    with pytest.raises(SystemExit):
        plot_vco_curve.interpolate(1.2, drops, currents)
    log.write_text("garbled\n")
    with pytest.raises(SystemExit):
        plot_vco_curve.figures(log)


def test_margin_leaves_out_the_enable_and_kick_logic():
    netlist = """.subckt ilivet_sense VDD VSS EN VBP VCAS VA
x1 VA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
.ends ilivet_sense
.subckt ilivet_follower VDD VSS EN VA PSENSE
xnf FD VA FS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12
xkd KB PD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5
xkin KF KB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xkk FD KF KS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
xoff PSENSE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends ilivet_follower
.subckt ilivet_vco VDD VSS EN VBP PSENSE CKV
xmp VR PSENSE SRC SRC sky130_fd_pr__pfet_01v8 w=10 l=1
.ends ilivet_vco
"""
    margin = core_bench.margin_devices(netlist)
    assert [label for label, _ in margin] == ["xsense.x1", "xfollower.xnf", "xvco.xmp"]
