#!/usr/bin/env python3
"""Word of a whole search at one temperature end, held at the other"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "drift_search"
ENDS = {"cold": -40, "hot": 85}


def printed(folder, name):
    """The value a run printed as NAME in its command log; fails when absent."""
    logs = sorted(folder.glob("spec/*/*/command.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{len(logs)} command logs under {folder}, expected one")
    found = re.findall(rf"^{name} = (\S+)$", logs[0].read_text(), re.MULTILINE)
    if not found:
        raise RuntimeError(f"no '{name} = ' line in {logs[0]}")
    return found[-1]


def sim(arguments, out):
    """One signoff sim, its output in its own folder; returns its exit status."""
    command = ["signoff", "sim", *arguments, "-j", "1", "--out", str(out)]
    print(" ".join(command), flush=True)
    with open(out.with_suffix(".log"), "w") as log:
        return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def main():
    WORK.mkdir(parents=True, exist_ok=True)

    # whole searches at both ends, side by side
    runs = {end: sim(["signoff/tuned_lowpass.toml", "calibration", "--corner", "tt", "--at", f"temp={temp}"],
                     WORK / f"calibration_{end}") for end, temp in ENDS.items()}
    for end, process in runs.items():
        process.wait()
        code = int(printed(WORK / f"calibration_{end}", "code"))
        corner = printed(WORK / f"calibration_{end}", "f3db_khz")
        print(f"search at {ENDS[end]} C: code {code}, {corner} kHz", flush=True)
        (WORK / f"word_{end}.txt").write_text(f"{code}\n")

    # each word held at the other end
    other = {"cold": "hot", "hot": "cold"}
    held = {end: sim(["scripts/drift_search.toml", f"held_{end}_word", "--corner", "tt", "--at",
                      f"temp={ENDS[other[end]]}"], WORK / f"held_{end}") for end in ENDS}
    status = 0
    for end, process in held.items():
        status |= process.wait()
        corner = printed(WORK / f"held_{end}", "f3db_khz")
        code = printed(WORK / f"held_{end}", "code")
        print(f"word {code} from {ENDS[end]} C held at {ENDS[other[end]]} C: {corner} kHz", flush=True)
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError) as error:
        print(f"drift-search failed: {error}", file=sys.stderr)
        sys.exit(1)
