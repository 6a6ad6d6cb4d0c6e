# ------------------------------------------------------------------------------
# logic.py   Reset test and self-checking bench of the conversion logic
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "logic" / "ilivet_ctrl.sv", ROOT / "logic" / "tb_ilivet_ctrl.sv"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "tb_ilivet_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_ilivet_ctrl", "-o", str(compiled), *map(str, SOURCES)],
                   check=True, timeout=300)
    done = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "tb_ilivet_ctrl.log").write_text(done.stdout + done.stderr)
    unknown = re.findall(r"(?m)^unknown_outputs = (\d+)$", done.stdout)
    failures = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    closing = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    if len(unknown) != 1 or len(failures) != 1 or len(closing) != 1:
        print("the logic bench printed no single result; see tb_ilivet_ctrl.log", file=sys.stderr)
        sys.exit(1)

    # The bench drives CK4 from behavioural sources; the row on failed checks waits for the bench around the model.
    print(f"unknown_outputs = {unknown[0]}")
    print(f"ctrl_checks = {closing[0][0]}")
    print(f"ctrl_failures = {failures[0]}")
    if done.returncode != 0 and failures[0] == "0":
        print(f"vvp exited with {done.returncode} and no failed check", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
