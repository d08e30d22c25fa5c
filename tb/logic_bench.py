import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/edge_seq.sv", "model/ramp_model.sv", "model/edge_unit_model.sv", "tb/edge_seq_tb.sv"]

# The bench times every check from its own clock and reset schedule, so a finished run makes
# exactly this many whatever the sequencer does.
EXPECTED_CHECKS = 121672

FAIL_LINE = re.compile(r"^FAIL \d+ns \S+ expected [01] got [01xz]$")
COUNT_LINE = re.compile(r"^(checks|failures) = (\d+)$")


class BrokenRun(Exception):
    pass


def read_log(text, expected_checks=EXPECTED_CHECKS):
    """Failure lines, failure count and check count of a finished bench log."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BrokenRun("the bench printed nothing")

    failed = []
    counts = {}
    for number, line in enumerate(lines, 1):
        if FAIL_LINE.match(line):
            if counts:
                raise BrokenRun(f"line {number}: a failure after the counts: {line}")
            failed.append(line)
            continue
        match = COUNT_LINE.match(line)
        if not match:
            raise BrokenRun(f"line {number}: not a bench line: {line}")
        name, value = match.groups()
        if name in counts:
            raise BrokenRun(f"line {number}: {name} printed twice")
        counts[name] = int(value)

    if not COUNT_LINE.match(lines[-1]) or not lines[-1].startswith("failures"):
        raise BrokenRun("the bench did not reach its end (no final failures line)")
    if "checks" not in counts:
        raise BrokenRun("no checks line")
    if counts["failures"] != len(failed):
        raise BrokenRun(f"failures = {counts['failures']} but {len(failed)} failure lines")
    if counts["checks"] < expected_checks:
        raise BrokenRun(f"{counts['checks']} checks made, {expected_checks} expected")
    return failed, counts["failures"], counts["checks"]


def run_bench(work):
    image = work / "edge_seq_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / name) for name in SOURCES]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BrokenRun(f"iverilog exited with {compiled.returncode}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "logic.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        sys.stderr.write(simulated.stderr)
        raise BrokenRun(f"vvp exited with {simulated.returncode}")
    if simulated.stderr.strip():
        raise BrokenRun(f"vvp wrote to stderr: {simulated.stderr.strip()}")
    return simulated.stdout


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)
    try:
        failed, failures, checks = read_log(run_bench(work))
    except (BrokenRun, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in failed:
        print(line)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
