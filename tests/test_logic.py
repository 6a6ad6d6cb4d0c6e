# ------------------------------------------------------------------------------
# test_logic.py   Conversion logic in Icarus and in ngspice co-simulation
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "logic" / "ilivet_ctrl.sv"
BENCH = ROOT / "logic" / "tb_ilivet_ctrl.sv"
STUB_DECK = ROOT / "benches" / "convert_stub.sp"
COSIM_LOGIC = ROOT / "build" / "logic" / "ilivet_ctrl.vvp"

# 62.5 MHz over the 20 us window
STUB_EDGES = 1250
STUB_TOLERANCE = 2

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH, so the logic cannot be checked")


def printed_values(text):
    """Lines 'name = number' as ngspice print writes them, last value kept."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        found[name.lower()] = float(value)
    return found


# ------------------------------------------------------------------------------
# Self-checking testbench
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cosim_top", [True, False], ids=["with-cosim-top", "core-only"])
def test_bench_passes(tmp_path, cosim_top):
    need("iverilog")
    need("vvp")
    compiled = tmp_path / "tb_ilivet_ctrl.vvp"
    defines = ["-DILIVET_COSIM"] if cosim_top else []
    subprocess.run(["iverilog", "-g2012", *defines, "-s", "tb_ilivet_ctrl", "-o", str(compiled), str(RTL), str(BENCH)],
                   check=True, capture_output=True, text=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr

    lines = [line for line in run.stdout.splitlines() if line.strip()]
    closing = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1]) if lines else None
    assert closing, f"no closing line from the bench:\n{log[-2000:]}"
    assert int(closing[2]) == 0, log[-4000:]
    assert int(closing[1]) >= 100, f"only {closing[1]} checks ran"
    assert run.returncode == 0, log[-2000:]
    assert re.search(r"(?m)^unknown_outputs = 0$", run.stdout), log[-2000:]
    assert "UNKNOWN" not in run.stdout


# ------------------------------------------------------------------------------
# One conversion in ngspice with the stand-in CK4
# ------------------------------------------------------------------------------
def test_stub_conversion(tmp_path):
    need("make")
    need("iverilog")
    need("ngspice")
    subprocess.run(["make", "-f", "logic/Makefile.inc", "build/logic/ilivet_ctrl.vvp"], cwd=ROOT, check=True,
                   capture_output=True, text=True, timeout=120)
    assert COSIM_LOGIC.exists()

    # ngspice lowers the case of the path in sim_args and hangs where Icarus
    # finds no file, so the deck reaches the project through a lower-case link
    (tmp_path / "root").symlink_to(ROOT)
    (tmp_path / ".spiceinit").write_text(SPICE_INIT)
    deck = tmp_path / "convert_stub.sp"
    deck.write_text(STUB_DECK.read_text().replace("$ROOT", "./root"))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment, capture_output=True,
                         text=True, timeout=900)
    log = run.stdout + run.stderr
    (tmp_path / "convert_stub.log").write_text(log)

    assert run.returncode == 0, log[-3000:]
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "failed!" in line]
    assert not errors, "\n".join(errors[:10])
    assert "Unable to open input file" not in log

    values = printed_values(run.stdout)
    for name in ("count", "done", "ovf", "edges"):
        assert name in values, f"{name} was not printed:\n{log[-3000:]}"
    assert abs(values["count"] - STUB_EDGES) <= STUB_TOLERANCE, values
    assert abs(values["edges"] - STUB_EDGES) <= STUB_TOLERANCE, values
    assert abs(values["count"] - values["edges"]) <= 1, values
    assert values["done"] == 1
    assert values["ovf"] == 0


def test_printed_values_reads_ngspice_print():
    text = "count = 1.250000e+03\ndone = 1.000000e+00\nwindow_open         =  1.510050e-06\nTotal analysis time (seconds) = 6.1\n"
    values = printed_values(text)
    assert values == {"count": 1250.0, "done": 1.0, "window_open": 1.51005e-06}
    assert printed_values("count = failed\n") == {}
