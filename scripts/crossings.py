#!/usr/bin/env python3
"""Crossings of the corners"""

import argparse
import concurrent.futures
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings.toml"

# Each block's shortest benches, run at every crossing
BLOCK_BENCHES = ["thd", "noise", "compression", "loop_gain", "startup", "dac", "dac_loop", "comparator",
                 "master", "detection"]

# name, corner, --at settings, description
CROSSINGS = [
    ("slow_hot", "slow", ["temp=85"], "slow, 85 C"),
    ("fast_hot_low", "fast", ["vdd=1.08"], "fast, 85 C, vdd 1.08 V"),
    ("fast_cold", "fast", ["temp=-40"], "fast, -40 C"),
    ("ss_bcs", "ss_bcs", [], "ss devices, bcs resistors and capacitors, -40 C"),
    ("ff_wcs", "ff_wcs", [], "ff devices, wcs resistors and capacitors, 85 C"),
]

# whole-circuit calibration at two crossings
CALIBRATIONS = [
    ("calibration_fast_cold", "fast", ["temp=-40"], "fast, -40 C"),
    ("calibration_slow_hot", "slow", ["temp=85"], "slow, 85 C"),
]


def copy_tree(destination):
    """Copy the project's tracked files, so each job has a run folder of its own."""
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT, check=True, capture_output=True,
                           text=True).stdout.split()
    if destination.exists():
        shutil.rmtree(destination)
    for name in files:
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)

    # the drawn cells, which the benches run as their extractions
    drawn = sorted((ROOT / "build" / "gds").glob("*.gds"))
    if not drawn:
        raise FileNotFoundError("no GDS under build/gds; run make layout first")
    (destination / "build" / "gds").mkdir(parents=True, exist_ok=True)
    for source in drawn:
        shutil.copy2(source, destination / "build" / "gds" / source.name)


def table_rows(path):
    """Rows of signoff's table.md as lists of cells, without the header."""
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"unparsed table line in {path}: {line}")
        rows.append(cells)
    return rows


def run_job(job, workroot):
    """One signoff sim of BENCHES at one crossing in its own copy; its rows, or its failure."""
    name, corner, settings, benches = job
    folder = workroot / name
    copy_tree(folder)
    # one ngspice run at a time in each job, so --jobs bounds the cores in use
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "-j", "1"]
    for setting in settings:
        command += ["--at", setting]
    start = time.time()
    with open(workroot / f"{name}.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    minutes = (time.time() - start) / 60
    tables = sorted((folder / "build" / "signoff").glob("crossings.sim.*/spec/table.md"))
    if not tables:
        return name, None, f"no table (exit {status}, see {name}.log)", minutes
    rows = table_rows(tables[0])
    failure = None if status == 0 else f"signoff sim exited {status}"
    return name, rows, failure, minutes


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Value", "     - Unit", "     - Where", "     - Status"]
    for cells in rows:
        row, limit, worst, unit, where, _least, _greatest, status = cells
        lines += [f"   * - {row}", f"     - {limit}", f"     - {worst or 'none'}", f"     - {unit}",
                  f"     - {where}", f"     - {status}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--doc", default="doc/crossings.rst")
    arguments = parser.parse_args()

    workroot = ROOT / "build" / "crossings"
    workroot.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()

    jobs = [(name, corner, settings, BLOCK_BENCHES) for name, corner, settings, _ in CROSSINGS]
    jobs += [(name, corner, settings, ["calibration"]) for name, corner, settings, _ in CALIBRATIONS]
    described = {name: text for name, _, _, text in CROSSINGS + CALIBRATIONS}

    # run the jobs, one signoff sim each
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run_job, job, workroot) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            name, rows, failure, minutes = future.result()
            results[name] = (rows, failure, minutes)
            print(f"{name}: {'failed, ' + failure if failure else 'done'} after {minutes:.1f} min",
                  flush=True)

    # write the record
    lines = ["Crossings of the corners", "========================", "",
             "These runs put each block's shortest benches, and the whole-circuit calibration, where",
             "the corners cross: temperature and supply against the process corner, and passives",
             "against transistors. They are not part of CI. The tables below are written by",
             f"scripts/crossings.py (make crossings) from one run on commit {commit}, with lpf_core and",
             "master_filter as their extractions and every other block as its schematic. A missed row",
             "is a miss of that crossing, not of the sign-off.", ""]
    missed = 0
    for name, _, _, _ in jobs:
        rows, failure, minutes = results[name]
        title = f"{described[name]} ({name})"
        lines += [title, "-" * len(title), ""]
        if failure:
            lines += [f"The run failed: {failure}.", ""]
        lines += [f"Wall time {minutes:.1f} minutes.", ""]
        if rows:
            lines += rst_table(rows) + [""]
            missed += sum(1 for cells in rows if cells[7].startswith(("missed", "not measured")))
    Path(ROOT / arguments.doc).write_text("\n".join(lines))
    print(f"wrote {arguments.doc}; {missed} rows missed or not measured", flush=True)
    failed = [name for name, (_, failure, _) in results.items() if failure]
    if failed:
        print("failed runs: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
