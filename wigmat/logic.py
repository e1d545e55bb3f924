# ============================================================================
# logic.py: Icarus bench of the bank code counter
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/wigmat_ctrl.sv", "benches/logic/load_model.sv", "benches/logic/wigmat_ctrl_tb.sv"]
COMPILE_SECONDS = 20
RUN_SECONDS = 30
SUMMARY = re.compile(r"summary: checks = (\d+), failures = (\d+)")


class BenchError(RuntimeError):
    pass


def summary(log):
    """(checks, failures) from the bench's log. The count of FAIL lines must agree."""
    lines = [line.strip() for line in log.splitlines() if line.lstrip().startswith("summary")]
    if len(lines) != 1:
        raise BenchError(f"the log holds {len(lines)} summary lines, not one")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise BenchError(f"garbled summary: {lines[0]!r}")
    checks, failures = int(match[1]), int(match[2])
    named = sum(line.startswith("FAIL ") for line in log.splitlines())
    if checks == 0 or failures > checks or named != failures:
        raise BenchError(f"the summary counts {failures} of {checks} checks failed, the log names {named}")
    return checks, failures


def step(command, seconds):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over its limit of {seconds} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}\n{output}")
    return output


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "wigmat_ctrl_tb.vvp"
    image.unlink(missing_ok=True)
    compiled = step(["iverilog", "-g2012", "-o", str(image), *SOURCES], COMPILE_SECONDS)
    log = step(["vvp", "-n", str(image)], RUN_SECONDS)
    (folder / "logic.log").write_text(compiled + log)
    return compiled + log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    try:
        log = run(folder.resolve())
        print(log, end="")
        checks, failures = summary(log)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
