"""Stock OpenROAD flow on the calibration controller, then timing at slow and fast"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DERATE_PCT = 5
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def main():
    flow_home = Path(os.environ["FLOW_HOME"])
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cores = str(max(1, min(4, os.cpu_count() or 1)))

    # synthesis to routed layout
    print(f"running the stock flow on cal_ctrl with {cores} cores", flush=True)
    with open(workdir / "flow.log", "w") as log:
        subprocess.run(
            ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"FLOW_DESIGN_DIR={ROOT / 'flow'}", f"WORK_HOME={workdir}", f"NUM_CORES={cores}"],
            cwd=workdir, stdout=log, stderr=subprocess.STDOUT, check=True, timeout=1800,
        )
    base = Path("ihp-sg13g2") / "cal_ctrl" / "base"
    results = workdir / "results" / base

    # violations left by the detailed router
    route = json.loads((workdir / "logs" / base / "5_2_route.json").read_text())
    violations = route["detailedroute__route__drc_errors"]
    print(f"route_violations = {int(violations)}")
    print(f"derate_pct = {DERATE_PCT}")

    # slack at each corner alone, with the derate
    for corner, liberty in LIBERTY.items():
        environment = dict(os.environ, STA_CORNER=corner, STA_DERATE_PCT=str(DERATE_PCT),
                           STA_RESULTS=str(results),
                           STA_LIBERTY=str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / liberty))
        done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")], env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=True,
                              timeout=600)
        (workdir / f"sta_{corner}.log").write_text(done.stdout)
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            found = re.findall(rf"^{name} = (-?[0-9.]+)$", done.stdout, re.MULTILINE)
            if len(found) != 1:
                raise RuntimeError(f"no {name} in the timing report")
            print(f"{name} = {found[0]}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (subprocess.CalledProcessError, subprocess.TimeoutExpired, RuntimeError, KeyError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
