#!/usr/bin/env python3
"""Master's spread over mismatch, split over its blocks"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_lowpass import measure, model, model_runs, spice  # noqa: E402

# Blocks whose devices keep their mismatch in a variant; every other device gets mm_ok=0.
# A block is a subcircuit, or a subcircuit and the start of its instances' names.
# The kit's standard cells belong to the clock generator's variant.
BLOCKS = {
    "all": None,
    "amp": ("master_amp",),
    "amp_pair": ("master_amp:xin",),
    "amp_load": ("master_amp:xld",),
    "amp_output": ("master_amp:xdrv", "master_amp:xsrc"),
    "amp_bias": ("master_amp:xb", "master_amp:xtail"),
    "ref": ("master_ref",),
    "sc": ("master_sc",),
    "sample": ("master",),
    "replica": ("rmos_branch",),
    "clock": ("clock_gen", "sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_nand2_1"),
}
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim")
DEVICE = re.compile(r"^x\S*\s.*\b(" + "|".join(KIT_DEVICES) + r")\b", re.IGNORECASE)


def kept(subcircuit, instance, keep):
    """True when INSTANCE of SUBCIRCUIT belongs to a block named in KEEP."""
    for block in keep:
        name, _, prefix = block.partition(":")
        if name == subcircuit and instance.lower().startswith(prefix.lower()):
            return True
    return False


def without_mismatch(text, keep):
    """Netlist TEXT with mm_ok=0 on every kit device outside the subcircuits named in KEEP."""
    lines = text.splitlines()
    result = []
    current = None
    pending = False
    for line in lines:
        stripped = line.strip()
        if pending and not stripped.startswith("+"):
            result[-1] += " mm_ok=0"
            pending = False
        words = stripped.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None and DEVICE.match(stripped) and not kept(current, words[0], keep):
            pending = True
        result.append(line)
    if pending:
        result[-1] += " mm_ok=0"
    return "\n".join(result) + "\n"


def main():
    env = spice.environment()
    netlist = env["netlist"].read_text()
    print(f"master's spread at {env['corner']}, seed {env['seed'] or 'none'}", flush=True)

    # a comma-separated MASTER_SPREAD_BLOCKS runs some of the variants only
    chosen = os.environ.get("MASTER_SPREAD_BLOCKS", ",".join(BLOCKS)).split(",")
    unknown = [name for name in chosen if name not in BLOCKS]
    if unknown:
        raise ValueError(f"unknown blocks {unknown}; choose from {list(BLOCKS)}")
    for name in chosen:
        keep = BLOCKS[name]
        point = dict(env)
        if keep is not None:
            point["netlist"] = env["dir"] / f"cells_{name}.spice"
            point["netlist"].write_text(without_mismatch(netlist, keep))
        vc, tracking = model_runs.master_lock(point, model.CODE_START)
        print(f"vc_{name}_mv = {vc * 1e3:.2f}")
        print(f"tracking_{name}_pct = {tracking:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"master spread failed: {error}", file=sys.stderr)
        sys.exit(1)
