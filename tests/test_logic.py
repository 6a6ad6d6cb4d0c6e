# ------------------------------------------------------------------------------
# test_logic.py   Conversion logic in Icarus and in ngspice co-simulation
# ------------------------------------------------------------------------------
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "logic" / "ilivet_ctrl.sv"
BENCH = ROOT / "logic" / "tb_ilivet_ctrl.sv"
STUB_DECK = ROOT / "benches" / "convert_stub.sp"
COSIM_LOGIC = ROOT / "build" / "logic" / "ilivet_ctrl.vvp"

# 62.5 MHz over the 20 us window
STUB_EDGES = 1250
STUB_TOLERANCE = 2

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# benches/logic.py under a name of its own, clear of the logic/ folder
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)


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
# The row logic_bench runs the bench with the co-simulation top; this is the
# build without it, as synthesis reads the RTL.
def test_bench_passes_without_the_cosim_top(tmp_path):
    need("iverilog")
    need("vvp")
    compiled = tmp_path / "tb_ilivet_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{RTL.parent}", "-s", "tb_ilivet_ctrl", "-o", str(compiled), str(RTL), str(BENCH)],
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


# ------------------------------------------------------------------------------
# Results of the command bench
# ------------------------------------------------------------------------------
WRAPS_LOG = (CASES / "logic_wraps.log").read_text()
CLEAN_LOG = WRAPS_LOG.replace("failures = 3", "failures = 0").replace("669 passed, 3 failed", "672 passed, 0 failed")
RESULT_LINES = ["failures = 3", "unknown_outputs = 0", "669 passed, 3 failed"]


def test_results_of_a_failing_bench():
    assert logic_bench.read_results(WRAPS_LOG) == {"failures": 3, "unknown_outputs": 0, "checks": 672}
    assert logic_bench.judge(1, WRAPS_LOG)["failures"] == 3
    assert logic_bench.read_results(CLEAN_LOG) == {"failures": 0, "unknown_outputs": 0, "checks": 672}
    assert logic_bench.read_results(WRAPS_LOG.replace("unknown_outputs = 0", "unknown_outputs = 12"))["unknown_outputs"] == 12


@pytest.mark.parametrize("line", RESULT_LINES)
def test_missing_result_line_fails(line):
    assert line in WRAPS_LOG
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(WRAPS_LOG.replace(line + "\n", ""))


@pytest.mark.parametrize("line", RESULT_LINES)
def test_duplicated_result_line_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(WRAPS_LOG.replace(line, f"{line}\n{line}"))


@pytest.mark.parametrize("line, garbled", [
    ("failures = 3", "failures = 3x"),
    ("failures = 3", "failures = -3"),
    ("failures = 3", "failures = 3.0"),
    ("failures = 3", "failures ="),
    ("unknown_outputs = 0", "unknown_outputs = O"),
    ("669 passed, 3 failed", "66e passed, 3 failed"),
    ("669 passed, 3 failed", "669 passed, 2 failed"),
    ("669 passed, 3 failed", "0 passed, 3 failed x"),
])
def test_garbled_result_line_fails(line, garbled):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(WRAPS_LOG.replace(line, garbled))


def test_a_bench_with_no_check_fails():
    empty = CLEAN_LOG.replace("672 passed, 0 failed", "0 passed, 0 failed")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(empty)


def test_crash_without_failed_checks_fails():
    assert logic_bench.judge(0, CLEAN_LOG)["failures"] == 0
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge(1, CLEAN_LOG)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["failing-second", "failing-first"])
def test_figures_total_over_benches(monkeypatch, capsys, tmp_path, order):
    results = [{"failures": 0, "unknown_outputs": 2, "checks": 100}, {"failures": 3, "unknown_outputs": 0, "checks": 50}]
    ordered = iter([results[index] for index in order])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "BENCHES", {"first": [], "second": []})
    monkeypatch.setattr(logic_bench, "run_bench", lambda name, sources, folder: next(ordered))
    logic_bench.main()
    printed = printed_values(capsys.readouterr().out)
    assert printed == {"failures": 3, "unknown_outputs": 2, "checks": 150}


def test_an_error_in_either_bench_prints_no_figure(monkeypatch, capsys, tmp_path):
    def run_bench(name, sources, folder):
        if name == "second":
            raise logic_bench.BenchError("vvp exited with 1 and no failed check")
        return {"failures": 0, "unknown_outputs": 0, "checks": 100}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "BENCHES", {"first": [], "second": []})
    monkeypatch.setattr(logic_bench, "run_bench", run_bench)
    with pytest.raises(SystemExit) as stop:
        logic_bench.main()
    assert stop.value.code != 0
    assert "failures" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Compiling and running a bench in Icarus
# ------------------------------------------------------------------------------
def small_bench(folder, name, body):
    source = folder / f"{name}.sv"
    source.write_text(f"module {name};\n    initial begin\n{body}\n    end\nendmodule\n")
    return [source]


CLOSING = '$display("unknown_outputs = 0"); $display("failures = %0d", 2);'


def test_run_bench_reads_failed_checks(tmp_path):
    need("iverilog")
    need("vvp")
    sources = small_bench(tmp_path, "tb_two_failed", CLOSING + ' $display("5 passed, 2 failed"); $fatal(1, "failed");')
    assert logic_bench.run_bench("tb_two_failed", sources, tmp_path) == {"failures": 2, "unknown_outputs": 0, "checks": 7}
    assert (tmp_path / "tb_two_failed.log").exists()


def test_run_bench_stops_on_a_compile_error(tmp_path):
    need("iverilog")
    sources = small_bench(tmp_path, "tb_broken", "        this is not verilog;")
    with pytest.raises(logic_bench.BenchError, match="iverilog exited"):
        logic_bench.run_bench("tb_broken", sources, tmp_path)


def test_run_bench_stops_on_a_crash(tmp_path):
    need("iverilog")
    need("vvp")
    body = '$display("unknown_outputs = 0"); $display("failures = 0"); $display("7 passed, 0 failed"); $fatal(1, "crash");'
    sources = small_bench(tmp_path, "tb_crash", body)
    with pytest.raises(logic_bench.BenchError, match="no failed check"):
        logic_bench.run_bench("tb_crash", sources, tmp_path)


def test_run_bench_stops_on_a_time_out(tmp_path, monkeypatch):
    need("iverilog")
    need("vvp")
    monkeypatch.setattr(logic_bench, "RUN_SECONDS", 1)
    sources = small_bench(tmp_path, "tb_endless", "        forever #1;")
    with pytest.raises(logic_bench.BenchError, match="ran past"):
        logic_bench.run_bench("tb_endless", sources, tmp_path)
