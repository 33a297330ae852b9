"""ngspice runs for command benches"""

import os
import re
import subprocess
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


def run(deck, name, workdir, timeout=1800):
    """Write DECK as NAME.sp in WORKDIR, run ngspice in batch mode, return its log text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    print(f"running ngspice on {path.name}", flush=True)
    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=workdir,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}, see {log}")
    found = ERROR_PATTERN.search(done.stdout)
    if found:
        raise SimulationError(f"{name}: ngspice reported '{found.group(0).strip()}', see {log}")
    return done.stdout


def read_table(path, columns):
    """Read a wrdata file written with 'set wr_singlescale' into named columns."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(columns)}")
    return {column: data[:, index] for index, column in enumerate(columns)}


def measured(log, name):
    """Value of a '.meas' or 'print' line 'name = value' in a log; fails when absent."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        raise SimulationError(f"no value for {name} in the ngspice log")
    return float(found[-1])
