#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

# 588 MHz (the 600 MHz setting at tt), then the band's edges at 560 and 640 MHz
PERIODS_PS = (1700, 1786, 1563)
FIGURES = ("failures", "reset_unknowns")


def read_figures(text):
    """The figures that one run of the testbench printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} is not a count: {value!r}")
        if name in found:
            raise ValueError(f"{name} is printed twice")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError("not printed: " + ", ".join(missing))
    return found


def total(runs):
    """Each figure added over the runs, one run a clock period."""
    if not runs:
        raise ValueError("no run to add")
    return {name: sum(run[name] for run in runs) for name in FIGURES}


def main():
    root = Path.cwd()
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    program = work / "pcg_bist_logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program),
                    str(root / "rtl" / "pcg_bist.sv"), str(root / "bench" / "logic_tb.sv")], check=True)

    runs = []
    for period in PERIODS_PS:
        result = subprocess.run(["vvp", "-n", str(program), f"+period_ps={period}"],
                                capture_output=True, text=True)
        (work / f"logic_{period}ps.log").write_text(result.stdout + result.stderr)
        for line in result.stdout.splitlines():
            if line.startswith(("case ", "FAIL ")):
                print(line)
        if result.returncode != 0:
            raise RuntimeError(f"vvp exited with {result.returncode} at {period} ps")
        runs.append(read_figures(result.stdout))

    for name, value in total(runs).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
