"""Sequencer testbench and reset test in Icarus Verilog."""

import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 300

MODEL = ROOT / "benches/logic/analog_model.sv"
RTL = ROOT / "rtl/wake_sequencer.sv"
BENCH = ROOT / "benches/logic/wake_sequencer_tb.sv"
RESET = ROOT / "benches/logic/reset_tb.sv"

CASE_START = re.compile(r"case (\w+)$")
CASE_END = re.compile(r"case (\w+): (\d+) checks, (\d+) failed$")
FAILURE = re.compile(r"FAIL \d+\.\d+ ns (\w+)(?:, [^:]+)?: .+$")
NOTE = re.compile(r"(\w+): .+$")
BENCH_SUMMARY = re.compile(r"logic bench: (\d+) checks, (\d+) failed$")
RESET_SUMMARY = re.compile(r"reset test: (\d+) samples, (\d+) unknown, (\d+) of (\d+) wake-ups$")
TOOL_ERROR = re.compile(r"\b(error|sorry)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def run(command, work, label):
    """Run a tool with a time-out, echo its output as it comes and return the lines."""
    print(f"logic: {label}", flush=True)
    try:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"cannot start {command[0]}: {error}") from error

    timer = threading.Timer(TIMEOUT, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            line = line.rstrip("\n")
            lines.append(line)
            print(f"  {line}", flush=True)
        process.wait()
    finally:
        timer.cancel()

    if process.returncode < 0:
        raise BenchError(f"{label} stopped after {TIMEOUT} s or by signal {-process.returncode}")
    if process.returncode != 0:
        raise BenchError(f"{label} exited with {process.returncode}")
    return lines


def icarus_version():
    try:
        result = subprocess.run(["iverilog", "-V"], capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"iverilog -V: {error}") from error
    lines = result.stdout.splitlines()
    if result.returncode != 0 or not lines or "Icarus Verilog" not in lines[0]:
        raise BenchError("iverilog -V gave no Icarus Verilog version")
    return lines[0]


def compile_bench(sources, top, work):
    output = work / f"{top}.vvp"
    output.unlink(missing_ok=True)
    lines = run(["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(path) for path in sources],
                work, f"compile {top}")
    errors = [line for line in lines if TOOL_ERROR.search(line)]
    if errors:
        raise BenchError(f"compile {top}: {errors[0]}")
    if not output.is_file():
        raise BenchError(f"compile {top} wrote no {output.name}")
    return output


def parse_bench(lines):
    """Return the failed checks of the testbench, after checking that every line adds up."""
    current = None
    cases = 0
    case_checks = 0
    case_failures = 0
    reported = 0
    summary = None

    for number, line in enumerate(lines, 1):
        if summary is not None:
            raise BenchError(f"testbench line {number} after the summary: {line!r}")
        if match := CASE_END.match(line):
            if match[1] != current:
                raise BenchError(f"testbench line {number} ends case {match[1]}, not {current}")
            case_checks += int(match[2])
            case_failures += int(match[3])
            current = None
        elif match := CASE_START.match(line):
            if current is not None:
                raise BenchError(f"testbench line {number} starts {match[1]} inside {current}")
            current = match[1]
            cases += 1
        elif match := FAILURE.match(line):
            if match[1] != current:
                raise BenchError(f"testbench line {number} reports a failure outside its case")
            reported += 1
        elif match := BENCH_SUMMARY.match(line):
            if current is not None:
                raise BenchError(f"testbench ended inside case {current}")
            summary = (int(match[1]), int(match[2]))
        elif (match := NOTE.match(line)) and match[1] == current:
            pass
        else:
            raise BenchError(f"testbench line {number} cannot be read: {line!r}")

    if summary is None:
        raise BenchError("testbench ended without its summary line")
    checks, failures = summary
    if cases == 0 or checks == 0:
        raise BenchError("testbench ran no checks")
    if (checks, failures) != (case_checks, case_failures):
        raise BenchError(f"testbench summary {checks} checks, {failures} failed does not match "
                         f"its cases, {case_checks} checks, {case_failures} failed")
    if reported > failures or (failures > 0) != (reported > 0):
        raise BenchError(f"testbench reported {reported} failures for {failures} failed checks")
    print(f"logic: {cases} cases, {checks} checks, {failures} failed", flush=True)
    return failures


def parse_reset(lines):
    """Return the unknown output samples of the reset test."""
    if len(lines) != 1 or not (match := RESET_SUMMARY.match(lines[0])):
        raise BenchError(f"reset test printed {lines!r} in place of its summary line")
    samples, unknowns, wake_ups, expected = (int(value) for value in match.groups())
    if samples == 0:
        raise BenchError("reset test took no samples")
    if wake_ups != expected:
        raise BenchError(f"reset test woke up {wake_ups} of {expected} times")
    return unknowns


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    try:
        # Check the tools and sources
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found on PATH")
        print(f"logic: {icarus_version()} at {shutil.which('iverilog')}", flush=True)
        for path in (MODEL, RTL, BENCH, RESET):
            if not path.is_file():
                raise BenchError(f"missing {path.relative_to(ROOT)}")
        work.mkdir(parents=True, exist_ok=True)

        # Compile the model ahead of the RTL, which has no timescale of its own
        bench = compile_bench([MODEL, RTL, BENCH], "wake_sequencer_tb", work)
        reset = compile_bench([MODEL, RTL, RESET], "reset_tb", work)

        # Run both and read their summaries
        failures = parse_bench(run(["vvp", "-N", str(bench)], work, "run wake_sequencer_tb"))
        unknowns = parse_reset(run(["vvp", "-N", str(reset)], work, "run reset_tb"))
    except BenchError as error:
        print(f"logic: FAILED, {error}", flush=True)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
