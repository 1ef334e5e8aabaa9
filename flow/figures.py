#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def only(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} lines found, expected exactly one")
    return found[0]


def slack(text, check):
    """OpenSTA's worst slack of one corner in ns, check being max (setup) or min (hold)."""
    value = float(only(rf"^worst slack {check} {NUMBER}\s*$", text, f"worst slack {check}"))
    if not math.isfinite(value):
        raise ValueError(f"worst slack {check} is not finite")
    return value


def worst(slacks):
    """The least slack of {corner: slack}."""
    if not slacks:
        raise ValueError("no corner timed")
    return min(slacks.values())


def route_violations(text):
    """Violations left by the detailed router: the count after its last iteration."""
    found = re.findall(r"Number of violations = (\d+)\.?\s*$", text, re.MULTILINE)
    if not found:
        raise ValueError("the router's log gives no count of violations")
    return int(found[-1])


def size(text):
    """Standard cells and their area in um^2, from the timing log."""
    cells = int(only(r"^cells (\d+)\s*$", text, "cells"))
    area = float(only(rf"^Design area {NUMBER} um\^2", text, "design area"))
    return cells, area


def figures(timing, route):
    """The flow's figures from {corner: timing log} and the router's log."""
    setup = {corner: slack(text, "max") for corner, text in timing.items()}
    hold = {corner: slack(text, "min") for corner, text in timing.items()}
    cells, area = size(next(iter(timing.values())))
    return {
        "setup_slack_ns": worst(setup),
        "hold_slack_ns": worst(hold),
        "route_violations": route_violations(route),
        "cells": cells,
        "area_um2": area,
    }, setup, hold


def main(slow_log, fast_log, route_log):
    timing = {"slow": Path(slow_log).read_text(), "fast": Path(fast_log).read_text()}
    found, setup, hold = figures(timing, Path(route_log).read_text())
    for corner in timing:
        print(f"{corner} corner: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: figures.py TIMING_SLOW TIMING_FAST ROUTE_LOG")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        sys.exit(1)
