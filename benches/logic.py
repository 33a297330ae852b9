"""Self-checking testbench and reset test of the calibration logic in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("failures", "reset_unknown_outputs")


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "cal_ctrl_tb.vvp"

    # compile and run the testbench
    print("compiling cal_ctrl and its testbench", flush=True)
    sources = [ROOT / "rtl" / "cal_ctrl.sv", ROOT / "rtl" / "tb" / "cal_ctrl_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)], check=True)
    print("running the testbench", flush=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=600, check=True)
    (workdir / "logic.log").write_text(done.stdout)

    # pass on the two counts; a missing one is a failed run
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", done.stdout, re.MULTILINE)
        if len(found) != 1:
            print(f"logic bench failed: no single '{name}' line in the testbench output", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {found[0]}")
    for line in done.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
