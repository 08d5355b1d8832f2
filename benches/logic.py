#!/usr/bin/env python3
"""Controller benches in Icarus: the self-checking bench and the reset test of rtl/ctrl.sv."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl/ctrl.sv"
BENCH_DIR = ROOT / "rtl/tb"
BENCHES = (("ctrl_tb", "failures"), ("ctrl_reset_tb", "unknown_outputs"))
# each bench stops itself on simulated time; this only guards against a hung vvp
RUN_TIMEOUT_S = 600


class LogicError(Exception):
    pass


def figures(text, names):
    """Read each NAME = N line; every name must be printed exactly once as a whole number."""
    values = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
        if not lines:
            raise LogicError(f"no {name} line")
        if len(lines) > 1:
            raise LogicError(f"{len(lines)} {name} lines")
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
        if match is None:
            raise LogicError(f"garbled line: {lines[0]!r}")
        values[name] = int(match.group(1))
    return values


def run(command, what):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{what} timed out after {RUN_TIMEOUT_S} s") from error
    except OSError as error:
        raise LogicError(f"{what} did not start: {error}") from error
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-20:])
        raise LogicError(f"{what} exited with {result.returncode}\n{tail}")
    return result.stdout


def simulate(work, tools, top, name):
    image = work / f"{top}.vvp"
    run([tools["iverilog"], "-g2012", "-Wall", "-s", top, "-o", image, BENCH_DIR / f"{top}.sv", DESIGN],
        f"iverilog on {top}")
    output = run([tools["vvp"], "-n", image], f"vvp on {top}")
    (work / f"{top}.log").write_text(output)
    value = figures(output, [name])[name]

    # misses go to the log, the figure to stdout
    for line in output.splitlines():
        if not line.startswith(name):
            print(f"{top}: {line}", file=sys.stderr)
    return value


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    tools = {tool: shutil.which(tool) for tool in ("iverilog", "vvp")}
    missing = [tool for tool, path in tools.items() if path is None]
    if missing:
        print(f"logic: {' and '.join(missing)} not found", file=sys.stderr)
        return 1

    try:
        values = {name: simulate(work, tools, top, name) for top, name in BENCHES}
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
