"""ngspice runs for command benches"""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# A singular matrix during gmin stepping is only a warning; a failed analysis says one of these
ERROR_PATTERN = re.compile(
    r"^(error|.*\berror\b:|.*fatal|.*simulation interrupted|.*timestep too small|.*aborted)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner settings that signoff passes to a command bench."""
    keys = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDH", "SIGNOFF_TEMP")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddh": float(os.environ["SIGNOFF_VDDH"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def deck_head(env, title):
    """Title, corner header and cell netlist for an own deck."""
    return "\n".join([
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
    ])


def bench_deck(env, name, **params):
    """Deck benches/NAME.sp with the corner's includes after its title line and its .param values set.

    Every keyword must name exactly one '.param NAME = value' line of the file.
    """
    path = ROOT / "benches" / f"{name}.sp"
    if not path.exists():
        raise SimulationError(f"no deck {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith((".", "*")):
        raise SimulationError(f"{path.name} does not begin with a title line")
    for key, value in params.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(key)}\s*=", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise SimulationError(f"{path.name} has {len(found)} lines '.param {key} = ...', not one")
        text = f"{value:.9g}" if isinstance(value, (int, float)) else str(value)
        lines[found[0]] = f".param {key} = {text}"
    head = deck_head(env, lines[0]).splitlines()
    return "\n".join(head + lines[1:]) + "\n"


def run(deck, name, workdir, timeout=1800, progress=None):
    """Write DECK as NAME.sp in WORKDIR, run ngspice in batch mode, return its log text.

    Log lines that start with PROGRESS are echoed as they come, so a long run shows where it is.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    print(f"running ngspice on {path.name}", flush=True)
    process = subprocess.Popen(
        ["ngspice", "-b", path.name],
        cwd=workdir,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )

    # stop a run that outlives its time limit
    timer = threading.Timer(timeout, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if progress and line.startswith(progress):
                print(line.rstrip(), flush=True)
        process.wait()
    finally:
        timed_out = not timer.is_alive() and process.returncode != 0
        timer.cancel()
    output = "".join(lines)
    log.write_text(output)
    if timed_out:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s")
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {process.returncode}, see {log}")
    found = ERROR_PATTERN.search(output)
    if found:
        raise SimulationError(f"{name}: ngspice reported '{found.group(0).strip()}', see {log}")
    return output


def read_table(path, columns):
    """Read a wrdata file written with 'set wr_singlescale' into named columns."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(columns)}")
    return {column: data[:, index] for index, column in enumerate(columns)}


# SPICE scale suffixes, longest first so that meg is not read as m
SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def spice_number(text):
    """Value of a SPICE number such as 3m, 1.5meg or 2e-3; fails on anything else."""
    found = NUMBER.match(text.strip())
    if not found:
        raise SimulationError(f"'{text}' is not a number")
    value, unit = float(found.group(1)), found.group(2).lower()
    if not unit:
        return value
    for suffix, scale in SUFFIXES:
        if unit.startswith(suffix):
            return value * scale
    raise SimulationError(f"'{text}' has an unknown scale suffix")


def measured(log, name):
    """Value of a '.meas' or 'print' line 'name = value' in a log; fails when absent or not a number."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise SimulationError(f"no value for {name} in the ngspice log")
    value = spice_number(found[-1])
    if value != value or value in (float("inf"), float("-inf")):
        raise SimulationError(f"{name} is {found[-1]} in the ngspice log")
    return value
