# ------------------------------------------------------------------------------
# logic.py   Self-checking benches of the conversion logic in Icarus
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "logic" / "ilivet_ctrl.sv"

# Both benches take the co-simulation top, as the conversion decks load it
BENCHES = {
    "tb_ilivet_ctrl": [RTL, ROOT / "logic" / "tb_ilivet_ctrl.sv"],
    "tb_ilivet": [RTL, ROOT / "model" / "ilivet_model.sv", ROOT / "logic" / "tb_ilivet.sv"],
}
DEFINES = ["-DILIVET_COSIM", f"-I{ROOT / 'logic'}"]
COMPILE_SECONDS = 120
RUN_SECONDS = 600
SHOWN_FAILURES = 10


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading a bench log
# ------------------------------------------------------------------------------
def single_line(text, pattern, what):
    """The one line that starts like pattern; none, two or an unreadable one raise BenchError."""
    lines = [line.strip() for line in text.splitlines() if re.match(pattern, line.strip())]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {what} in place of one")
    return lines[0]


def read_results(text):
    """failures, unknown_outputs and checks from the log of one bench."""
    results = {}
    for name in ("failures", "unknown_outputs"):
        line = single_line(text, rf"{name}\b", name)
        found = re.fullmatch(rf"{name} = (\d+)", line)
        if not found:
            raise BenchError(f"unreadable line {line!r}")
        results[name] = int(found[1])

    line = single_line(text, r"\S+ passed, \S+ failed", "the closing count")
    closing = re.fullmatch(r"(\d+) passed, (\d+) failed", line)
    if not closing:
        raise BenchError(f"unreadable line {line!r}")
    passed, failed = int(closing[1]), int(closing[2])
    if failed != results["failures"]:
        raise BenchError(f"{failed} failed checks closing the log against failures = {results['failures']}")
    if passed + failed == 0:
        raise BenchError("no check ran")
    results["checks"] = passed + failed
    return results


def judge(returncode, text):
    """Results of one run; a crash that left no failed check raises BenchError."""
    results = read_results(text)
    if returncode != 0 and results["failures"] == 0:
        raise BenchError(f"vvp exited with {returncode} and no failed check")
    return results


# ------------------------------------------------------------------------------
# Compiling and running
# ------------------------------------------------------------------------------
def run_bench(name, sources, folder):
    compiled = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    try:
        built = subprocess.run(["iverilog", "-g2012", *DEFINES, "-s", name, "-o", str(compiled), *map(str, sources)],
                               capture_output=True, text=True, timeout=COMPILE_SECONDS)
        if built.returncode != 0:
            raise BenchError(f"iverilog exited with {built.returncode}:\n{built.stdout}{built.stderr}".rstrip())
        done = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename} was not found") from None
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{error.cmd[0]} ran past {error.timeout} s") from None

    log.write_text(done.stdout + done.stderr)
    try:
        results = judge(done.returncode, done.stdout)
    except BenchError as error:
        raise BenchError(f"{error}; see {log}") from None

    for line in [line for line in done.stdout.splitlines() if line.startswith("FAIL")][:SHOWN_FAILURES]:
        print(f"{name}: {line}", file=sys.stderr)
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    totals = {"failures": 0, "unknown_outputs": 0, "checks": 0}
    for name, sources in BENCHES.items():
        try:
            results = run_bench(name, sources, folder)
        except BenchError as error:
            print(f"{name}: {error}", file=sys.stderr)
            sys.exit(1)
        print(f"{name}: {results['checks']} checks, {results['failures']} failed, "
              f"{results['unknown_outputs']} unknown outputs")
        for key in totals:
            totals[key] += results[key]

    for key, value in totals.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    main()
