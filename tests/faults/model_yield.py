#!/usr/bin/env python3
"""Fault check: the model bench at tt, failing when its yield falls under 99%."""

import re
import subprocess
import sys
from pathlib import Path

LIMIT = 99.0
CORNER = "tt"
FOLDER = Path("build/model_yield")
LINE = re.compile(r"^yield_pct = (\S+)$")


def main(argv):
    # more options for signoff sim, such as --schematic
    result = subprocess.run(
        ["signoff", "sim", "signoff/akabiastree.toml", "model", "--corner", CORNER, "-j", "1", "--out", str(FOLDER)]
        + argv, capture_output=True, text=True)
    log = FOLDER / "spec" / "model" / CORNER / "command.log"
    if result.returncode != 0 or not log.is_file():
        print(f"model bench did not run at {CORNER} (exit {result.returncode})")
        print(result.stdout[-2000:] + result.stderr[-2000:])
        return 2

    found = [LINE.match(line.strip()) for line in log.read_text().splitlines()]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        print(f"{log}: expected one yield_pct line, found {len(found)}")
        return 2
    value = float(found[0])
    if not value >= LIMIT:
        print(f"model yield {value:g}% at {CORNER}, under {LIMIT:g}%")
        return 1
    print(f"model yield {value:g}% at {CORNER}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
