import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/counter.sv", "rtl/sequencer.sv", "rtl/column_logic.sv"]
TIMEOUT_S = 300


class LogicBenchError(RuntimeError):
    pass


class Testbench:
    def __init__(self, name, source, failure_word, failure_key, weight=None):
        self.name = name                  # also the top module
        self.source = source
        self.failure_word = failure_word  # first word of each line that reports a failure
        self.failure_key = failure_key    # name of the failure count in the summary line
        self.weight = weight              # pattern of a failure line that gives its own count


BENCH = Testbench("column_logic_tb", "benches/logic/column_logic_tb.sv", "FAIL", "failures")
RESET = Testbench("reset_tb", "benches/logic/reset_tb.sv", "UNKNOWN", "unknown_bits",
                  weight=r"UNKNOWN (\d+) bits, ")


# SUMMARY

def read_summary(text, testbench):
    """Checks and failures from a testbench's printout.

    Exactly one line "SUMMARY checks=N KEY=M" must be present, with at least one check. The
    failure lines must agree with it: one line for each failure, or, where a line gives its
    own count (the reset test's unknown bits), counts that add up to the total.
    """
    lines = text.splitlines()
    summaries = [line for line in lines if line.startswith("SUMMARY")]
    if len(summaries) != 1:
        raise LogicBenchError(f"{testbench.name} printed {len(summaries)} summary lines, not one")
    match = re.fullmatch(rf"SUMMARY checks=(\d+) {testbench.failure_key}=(\d+)", summaries[0].strip())
    if not match:
        raise LogicBenchError(f"{testbench.name}: garbled summary line: {summaries[0]!r}")
    checks, failures = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise LogicBenchError(f"{testbench.name} made no checks")

    reports = [line for line in lines if line.startswith(testbench.failure_word + " ")]
    if testbench.weight is None:
        reported = len(reports)
    else:
        reported = 0
        for line in reports:
            weight = re.match(testbench.weight, line)
            if not weight:
                raise LogicBenchError(f"{testbench.name}: garbled line: {line!r}")
            reported += int(weight.group(1))
    if reported != failures:
        raise LogicBenchError(f"{testbench.name}: the summary gives {failures} {testbench.failure_key}, "
                              f"its lines {reported}")
    return checks, failures


# ICARUS

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} is not on the PATH")
    return path


def run_testbench(testbench, directory, sources, root=ROOT):
    """Compile one testbench with the RTL, run it, keep its printout, and read its summary."""
    directory = Path(directory)
    image = directory / f"{testbench.name}.vvp"
    log = directory / f"{testbench.name}.log"
    compile_command = [tool("iverilog"), "-g2012", "-s", testbench.name, "-o", str(image),
                       *[str(root / source) for source in sources]]
    result = run(compile_command)
    if result.returncode != 0 or not image.is_file():
        raise LogicBenchError(f"iverilog failed on {testbench.name} ({result.returncode}):\n"
                              f"{result.stdout}{result.stderr}")

    result = run([tool("vvp"), "-n", str(image)], cwd=directory)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"vvp stopped on {testbench.name} ({result.returncode}), see {log}")
    for line in result.stdout.splitlines():
        if line.startswith(testbench.failure_word + " "):
            print(line, file=sys.stderr)
    return read_summary(result.stdout, testbench)


def run(command, cwd=None):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{Path(command[0]).name} ran past {TIMEOUT_S} s") from None


# MAIN

def main():
    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise LogicBenchError("SIGNOFF_DIR is not set; run this bench through signoff")
        Path(directory).mkdir(parents=True, exist_ok=True)
        checks, failures = run_testbench(BENCH, directory, RTL + [BENCH.source])
        reset_checks, reset_unknowns = run_testbench(RESET, directory, RTL + [RESET.source])
    except LogicBenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {reset_unknowns}")
    print(f"reset_checks = {reset_checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
