#!/usr/bin/env python3
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "madstep_ctrl.sv"
BENCH = ROOT / "tests" / "logic" / "madstep_ctrl_tb.sv"
REFERENCE = ROOT / "tests" / "logic" / "reference.py"

COUNTS = {"loads": 512, "holds": 512}  # every code with en low and with en high
SUMMARY = ["reset_checks", "loads", "holds", "failures", "unknowns"]

SUMMARY_LINE = re.compile(r"logic_tb: (\w+) = (\d+)")
DETAIL_LINE = re.compile(r"logic_tb: (mismatch at |  (code|tap_en|sub_en) ).*")
DONE_LINE = "logic_tb: done"
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class BenchError(Exception):
    pass


def parse(text):
    """Summary counts from the testbench's output, which must hold nothing else."""
    counts = {}
    details = []
    done = False
    for line in text.splitlines():
        summary = SUMMARY_LINE.fullmatch(line)
        if summary:
            name, value = summary.group(1), int(summary.group(2))
            if name not in SUMMARY:
                raise BenchError(f"unknown summary line: {line}")
            if name in counts:
                raise BenchError(f"{name} reported twice")
            counts[name] = value
        elif line == DONE_LINE:
            done = True
        elif DETAIL_LINE.fullmatch(line):
            details.append(line)
        elif FINISH_LINE.fullmatch(line):
            continue
        else:
            raise BenchError(f"unparsed line: {line}")
    missing = [name for name in SUMMARY if name not in counts]
    if missing:
        raise BenchError(f"no summary line for {', '.join(missing)}")
    if not done:
        raise BenchError("the testbench did not reach its end")
    for name, wanted in COUNTS.items():
        if counts[name] != wanted:
            raise BenchError(f"{name} = {counts[name]}, the sequence has {wanted}")
    if counts["reset_checks"] == 0:
        raise BenchError("no reset check ran")
    return counts, details


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def simulate(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    folder.mkdir(parents=True, exist_ok=True)

    # REFERENCE VECTORS
    spec = importlib.util.spec_from_file_location("logic_reference", REFERENCE)
    reference = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(reference)
    table = folder / "expected.hex"
    reference.write(table)

    # COMPILE
    # Any compiler message fails the bench, because Icarus reports range and width slips
    # only as warnings. The timescale warning is off since the zero-delay RTL has no time unit.
    image = folder / "madstep_ctrl_tb.vvp"
    status, log = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(RTL), str(BENCH)], folder)
    if status != 0 or log.strip():
        raise BenchError(f"iverilog failed (exit {status}):\n{log}")

    # SIMULATE
    status, log = run(["vvp", "-n", str(image), f"+expected={table}"], folder)
    (folder / "vvp.log").write_text(log)
    if status != 0:
        raise BenchError(f"vvp failed (exit {status}):\n{log}")
    return parse(log)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "logic"
    try:
        counts, details = simulate(folder)
    except (BenchError, OSError) as error:
        print(f"logic: {error}")
        sys.exit(1)
    for line in details:
        print(line)
    print(f"failures = {counts['failures']}")
    print(f"unknowns = {counts['unknowns']}")


if __name__ == "__main__":
    main()
