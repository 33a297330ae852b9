"""Block runs for the calibration model"""

import importlib.util
import resource
from dataclasses import dataclass

from tuned_lowpass import measure, model, model_measure, spice, trip

CLOCK_HZ = 3.2e6
TONE_HZ = 200e3

# Master lock. Three 8-clock averages 16 clocks apart give the settled vc by extrapolation,
# which cuts the run to 30 us against about 45 us of waiting at the slow corner.
MASTER_WINDOW_ENDS = (64, 80, 96)
MASTER_TOLERANCE_V = 2e-4
MASTER_TOLERANCE_RELATIVE = 1e-4
RAMP_SLOPE = 0.5e6

# After the lock at code 16 the word steps to 31 and then to 0. Each code is held for 32 clocks,
# about four of the loop's longest time constant (2.3 us), and extrapolated from averages 8 clocks apart.
TRACKING_CODES = (model.CODE_START, 31, 0)
STEP_CLOCKS = 32
STEP_SPACING = 8

# corner at which the tone run balances
BALANCE_HZ = 200e3

# The compression run measures the last 3 of 5 tone periods; the slave settles within two.
COMPRESSION_PERIODS = 5
TONE_PEAK_V = 0.15
TONE_PEAK_TOLERANCE = 0.02


def _bench(name):
    """Import benches/NAME.py, whose decks the model shares."""
    path = spice.ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def _run(deck, name, env):
    """Run DECK and print its CPU time, so each draw shows where its time goes."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(deck, name, env["dir"])
    print(f"{name}: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} CPU-s", flush=True)
    return log


@dataclass
class Lock:
    vc: dict
    tracking_pct: float
    base_units: float


def master_run(env, codes=(model.CODE_START,), window_ends=MASTER_WINDOW_ENDS):
    """Settled vc at each of CODES, locked at the first and stepped to the rest, and the replica's tracking at the lock.

    The lock's averages end at WINDOW_ENDS clocks, equally spaced. The tracking error is the
    replica's resistance against 1/(f C_X), with C_X from copies of the bank's capacitors.
    """
    if not 1 <= len(codes) <= 3:
        raise ValueError(f"the master deck steps through one to three codes, not {len(codes)}")
    spacing = window_ends[1] - window_ends[0]
    if len(window_ends) != 3 or window_ends[2] - window_ends[1] != spacing or spacing <= 0:
        raise ValueError(f"lock windows {window_ends} are not three equally spaced ends")
    words = list(codes) + [codes[-1]] * (3 - len(codes))
    deck = spice.bench_deck(env, "model_master", code_lock=words[0], code_second=words[1], code_third=words[2],
                            phases=len(codes), lock_end=window_ends[-1], lock_spacing=spacing,
                            step_clocks=STEP_CLOCKS, step_spacing=STEP_SPACING)
    log = _run(deck, "model_master" + "_".join(str(code) for code in codes), env)
    windows = model_measure.master_windows(log, len(codes))
    base = -spice.measured(log, "base_current") / RAMP_SLOPE
    unit = -spice.measured(log, "unit_current") / RAMP_SLOPE
    if not (base > 0 and unit > 0):
        raise measure.MeasureError(f"C_X copies give base {base:.3e} F and unit {unit:.3e} F")

    found = Lock({}, None, base / unit)
    for index, (code, phase) in enumerate(zip(codes, windows)):
        print(f"master at code {code}: vc averages " + ", ".join(f"{window[0]:.5f}" for window in phase) + " V",
              flush=True)
        found.vc[code] = model_measure.settled_value(*[window[0] for window in phase], tolerance=MASTER_TOLERANCE_V)
        if index:
            continue

        # After a step the replica's resistance carries the summing node's slow tail for longer
        # than vc does, so it is read at the lock only.
        resistances = []
        for across, current in ((window[1], window[2]) for window in phase):
            if abs(current) < 1e-9:
                raise measure.MeasureError(f"no replica current at code {code}")
            resistances.append(across / abs(current))
        replica = model_measure.settled_value(*resistances, tolerance=MASTER_TOLERANCE_RELATIVE * resistances[-1])
        cx = base + code * unit
        found.tracking_pct = model_measure.tracking_pct(replica, CLOCK_HZ, cx)
        print(f"code {code}: vc {found.vc[code]:.4f} V, replica {replica / 1e3:.3f} kOhm against 1/(f C_X) "
              f"{1e-3 / (CLOCK_HZ * cx):.3f} kOhm, tracking {found.tracking_pct:+.3f} %", flush=True)
    return found


def master_lock(env, code, window_ends=MASTER_WINDOW_ENDS):
    """Settled control voltage of the master at CODE and its replica's tracking error in percent."""
    found = master_run(env, (code,), window_ends)
    return found.vc[code], found.tracking_pct


def master_vc(env, code, window_ends=MASTER_WINDOW_ENDS):
    """Settled control voltage of the master at CODE."""
    return master_lock(env, code, window_ends)[0]


def raw_corner(env, vc, name="model_response"):
    """Slave's -3 dB frequency through the mux's signal path at control voltage VC, and its |H| at the tone."""
    log = _run(spice.bench_deck(env, "slave_response", vc_level=vc), name, env)

    # keep each run's response under its own name, so the calibrated one is not overwritten
    written, table = env["dir"] / "slave_response.txt", env["dir"] / f"{name}.txt"
    if not written.exists():
        raise spice.SimulationError(f"{name}: ngspice wrote no {written.name}")
    written.replace(table)
    data = spice.read_table(table, ["freq", "magnitude"])
    return measure.f3db_hz(data["freq"], data["magnitude"]), spice.measured(log, "response_tone")


def tone_terms(env, vc, gain):
    """Detection, tap and staircase terms of the tone through the DAC, the slave and both detectors at VC.

    GAIN is the detectors' hold-node difference per volt of peak-to-peak difference.
    """
    try:
        log = _run(spice.bench_deck(env, "model_tone", vc_level=vc), "model_tone", env)
    except spice.SimulationError:
        # Rerun at the default truncation, which took the draws that stopped at the loose one.
        log = (env["dir"] / "model_tone.log").read_text() if (env["dir"] / "model_tone.log").exists() else ""
        if "timestep too small" not in log.lower():
            raise
        print("tone run stopped on timestep too small, running it again at the default truncation", flush=True)
        log = _run(spice.bench_deck(env, "model_tone", vc_level=vc, loose=0), "model_tone_tight", env)
    return model_measure.tone_terms({name: spice.measured(log, name) for name in model_measure.TONE_NAMES}, gain)


def comparator_trip(env):
    """Signed trip point of the comparator after storage at the hold nodes, and the detectors' gain."""
    bench = _bench("comparator")
    log = _run(bench.deck(env), "model_comparator_trip", env)
    trials = trip.trials_from_log(log)
    result = trip.trip_point(trials)
    return result.threshold - result.stored, trip.detector_gain(trials)


def core_terms(env, vc, dac_cm):
    """DC gain and corner through each mux path at VC, and the tone's compression, from the core benches' decks.

    The DAC path is driven at DAC_CM, the DAC's measured common mode, and the signal path at vdd/2.
    The core's gain moves with its input common mode, so the compression's tone and its AC
    reference share DAC_CM.
    """
    core = _bench("core_bench")
    compression = _bench("core_compression")
    dac = core.small_signal(env, "model_core_dac", "dac", vc, [1e3, TONE_HZ], "Slave through the DAC path",
                            cm=f"{dac_cm:.6f}", sweep=True, slave_first=True)
    signal = core.small_signal(env, "model_core_signal", "signal", vc, [1e3], "Slave through the signal path",
                               sweep=True, slave_first=True)

    # large tone at the draw's vc against the AC gain at the tone, over the same slave pins
    drive = TONE_PEAK_V / dac["input_gain"][1]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    large, peak = compression.tone_gain(env, "model_compression", vc, drive, COMPRESSION_PERIODS, f"{dac_cm:.6f}",
                                        slave_first=True)
    print(f"model_compression: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} CPU-s",
          flush=True)
    if abs(peak / TONE_PEAK_V - 1) > TONE_PEAK_TOLERANCE:
        raise measure.MeasureError(f"compression tone reached {peak * 1e3:.1f} mV peak a side, not 150")
    return {
        "dac_gain": dac["source_gain"][0],
        "dac_f3db_hz": dac["f3db_hz"],
        "signal_f3db_hz": signal["f3db_hz"],
        "compression": model_measure.ratio_error(large, dac["gain"][1]),
    }


def parameters(env):
    """Every model parameter from the block runs of the current corner and draw."""
    lock = master_run(env, TRACKING_CODES)
    vc = lock.vc[model.CODE_START]

    # the slave's corner at each measured code, and its slope with vc for the tone run's balance
    corners = {}
    for code in model.TRACKING_CODES:
        corners[code], at_tone = raw_corner(env, lock.vc[code], f"model_response{code}")
        print(f"slave at code {code}: vc {lock.vc[code]:.4f} V, f3dB = {corners[code] / 1e3:.3f} kHz, "
              f"|H(200 kHz)| = {at_tone:.4f}", flush=True)
    raw_hz = corners[model.CODE_START]
    slope = (corners[31] - corners[0]) / (lock.vc[31] - lock.vc[0])
    if not slope > 0:
        raise measure.MeasureError(f"the slave's corner does not rise with vc ({slope:.3e} Hz/V)")
    tuning = model.Tuning.from_corners(lock.base_units, lock.tracking_pct / 100,
                                       [corners[code] for code in model.TRACKING_CODES])
    vc_tone = vc + (BALANCE_HZ - raw_hz) / slope
    tone_hz, _ = raw_corner(env, vc_tone, "model_response_tone")
    print(f"corner against vc {slope / 1e3:.1f} kHz/V; tone run at vc {vc_tone:.4f} V, "
          f"f3dB {tone_hz / 1e3:.3f} kHz", flush=True)

    # The comparator's trials give the detectors' gain, which refers the tone run's reading.
    trip_v, gain = comparator_trip(env)
    print(f"comparator trip point {trip_v * 1e3:+.3f} mV, detectors' gain {gain:.4f}", flush=True)

    tone = tone_terms(env, vc_tone, gain)
    print(f"tone run: tap ratio {tone['tap_ratio']:.5f}, compared {tone['compared_pp'] * 1e3:.2f} mV pp, "
          f"output over tap {tone['balance'] * 100:+.3f} %, detection {tone['detection'] * 100:+.4f} %, "
          f"staircase {tone['staircase'] * 100:+.4f} %, DAC common mode {tone['dac_cm']:.4f} V", flush=True)

    core = core_terms(env, vc, tone["dac_cm"])
    hand_over = core["signal_f3db_hz"] / core["dac_f3db_hz"] - 1
    print(f"core at code 16: DAC-path gain {core['dac_gain']:.5f}, compression {core['compression'] * 100:+.4f} %, "
          f"f3dB {core['dac_f3db_hz'] / 1e3:.3f} kHz through the DAC path and {core['signal_f3db_hz'] / 1e3:.3f} "
          f"through the signal path, hand-over {hand_over * 100:+.5f} %", flush=True)

    # The tone run measures the whole chain from the DAC to the tap and the output at its own
    # corner. The decks' terms split it, and what they leave is printed as the remainder.
    tone_error = model.balance_error(1 + tone["balance"], tone_hz / (1 + hand_over))
    split = {
        "tap": model.tap_error(tone["tap_ratio"]),
        "gain": core["dac_gain"] - 1,
        "compression": core["compression"],
        "staircase": tone["staircase"],
    }
    split["remainder"] = tone_error - sum(split.values())
    print("tone error " + f"{tone_error * 100:+.4f} %: " + ", ".join(
        f"{name} {value * 100:+.4f} %" for name, value in split.items()), flush=True)

    return {
        "vc16_v": vc,
        "tuning": tuning,
        "raw_hz": raw_hz,
        "tap_ratio": tone["tap_ratio"],
        "compared_pp": tone["compared_pp"],
        "detection": tone["detection"],
        "balance": tone["balance"],
        "tone": tone_error,
        "split": split,
        "hand_over": hand_over,
        "trip_v": trip_v,
        "detector_gain": gain,
    }


def predict(env):
    """Calibrated -3 dB frequency and code that the model gives for the current corner and draw."""
    found = parameters(env)

    # A comparator that trips at +x needs the output x / gain above the tap. The search sees the
    # slave's corner through the DAC path, and the result is used through the signal path.
    comparison = model.comparison_error(-found["trip_v"] / found["detector_gain"], found["compared_pp"],
                                        found["detection"])
    errors = model.Errors(comparison=comparison, tone=found["tone"], hand_over=found["hand_over"])
    tuning = found["tuning"]
    search_hz = found["raw_hz"] / (1 + found["hand_over"])
    trials, code = model.search(search_hz, errors, tuning)
    result = dict(found)
    result.update({
        "comparison": comparison,
        "trials": trials,
        "margins": model.margins(search_hz, errors, tuning),
        "code": code,
        "f3db_hz": model.calibrated_hz(search_hz, errors, tuning),
    })
    return result
