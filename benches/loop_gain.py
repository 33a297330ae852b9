"""Phase margins of the five feedback loops"""

import sys

from tuned_lowpass import measure, spice

# Each body writes its loop gains as frequency, real(L), imag(L)
BODIES = {
    "loop_gain_core.sp": ["opamp1", "opamp2", "cmfb1", "cmfb2"],
    "loop_gain_integrator.sp": ["integrator"],
}


def main():
    env = spice.environment()
    workdir = env["dir"]
    failures = []

    for body, loops in BODIES.items():
        path = spice.ROOT / "benches" / body
        name = path.stem

        # run one deck a body
        try:
            if not path.exists():
                raise spice.SimulationError(f"no bench body {path.name}")
            deck = spice.deck_head(env, f"Loop gain, {name}") + path.read_text() + "\n.end\n"
            spice.run(deck, name, workdir)
        except spice.SimulationError as error:
            failures.append(str(error))
            continue

        # phase margin at unity loop gain
        for loop in loops:
            try:
                data = spice.read_table(workdir / f"loop_{loop}.txt", ["freq", "real", "imag"])
                margin = measure.phase_margin_deg(data["freq"], data["real"], data["imag"])
                unity = measure.unity_frequency_hz(data["freq"], data["real"], data["imag"])
            except (spice.SimulationError, measure.MeasureError) as error:
                failures.append(f"{loop}: {error}")
                continue
            print(f"unity_{loop}_mhz = {unity / 1e6:.3f}")
            print(f"pm_{loop}_deg = {margin:.2f}", flush=True)

    if failures:
        for failure in failures:
            print(f"loop gain bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
