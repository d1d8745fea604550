#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py : stage encoder testbenches in Icarus
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "stage_encoder.sv"]
BENCHES = ROOT / "benches" / "logic"

ENCODER_LINE = re.compile(r"^encoder test: (\d+) vectors, (\d+) failures$", re.MULTILINE)
RESET_LINE = re.compile(r"^reset test: (\d+) checks, (\d+) unknown output bits$", re.MULTILINE)


class LogicError(RuntimeError):
    pass


# ---------------------------------------------------------------- summaries

def summary(pattern, text, name):
    """The two counts of the one summary line that a testbench prints."""
    found = pattern.findall(text)
    if len(found) != 1:
        raise LogicError(f"{name}: {len(found)} summary lines in the log, expected one")
    return tuple(int(value) for value in found[0])


def encoder_counts(text):
    """(vectors, failures) of the self-checking testbench."""
    vectors, failures = summary(ENCODER_LINE, text, "encoder test")
    if vectors == 0:
        raise LogicError("encoder test: no vectors checked")
    if failures > vectors:
        raise LogicError(f"encoder test: {failures} failures in {vectors} vectors")
    return vectors, failures


def reset_counts(text):
    """(checks, unknown output bits) of the reset test."""
    checks, unknown = summary(RESET_LINE, text, "reset test")
    if checks == 0:
        raise LogicError("reset test: no checks made")
    return checks, unknown


# ---------------------------------------------------------------- Icarus

def tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise LogicError("missing tool: " + ", ".join(missing))


def simulate(folder, top, bench, sources=RTL):
    """Compile one testbench with the RTL and run it; the log's text."""
    tools()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", top,
               *[str(source) for source in sources], str(bench)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        log.write_text(built.stdout + built.stderr)
        raise LogicError(f"{top}: iverilog exit {built.returncode}, see {log}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    text = built.stderr + ran.stdout + ran.stderr
    log.write_text(text)
    if ran.returncode != 0:
        raise LogicError(f"{top}: vvp exit {ran.returncode}, see {log}")
    return text


def run(folder, sources=RTL):
    """Figures of both testbenches."""
    folder = Path(folder)
    encoder = simulate(folder, "encoder_tb", BENCHES / "encoder_tb.sv", sources)
    reset = simulate(folder, "reset_tb", BENCHES / "reset_tb.sv", sources)
    vectors, failures = encoder_counts(encoder)
    checks, unknown = reset_counts(reset)
    return {"vectors": vectors, "failures": failures, "checks": checks, "unknown_outputs": unknown}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        figures = run(folder)
    except (LogicError, OSError, subprocess.SubprocessError) as failure:
        print(f"logic: {failure}", file=sys.stderr)
        sys.exit(1)
    print(f"encoder test: {figures['vectors']} vectors, reset test: {figures['checks']} checks",
          file=sys.stderr)
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


if __name__ == "__main__":
    main()
