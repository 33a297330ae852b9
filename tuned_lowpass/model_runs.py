"""Block runs for the calibration model"""

import importlib.util
import math

from tuned_lowpass import measure, model, model_measure, spice, trip

CLOCK_HZ = 3.2e6
CLOCK_S = 1.0 / CLOCK_HZ
TONE_HZ = 200e3

# DAC full scale, 0.15 V peak a side, and the ratio of its 16-step staircase's fundamental to its top
TONE_PEAK_V = 0.15
STAIRCASE_FUNDAMENTAL = 0.9936

# Master lock. Three 8-clock averages 16 clocks apart give the settled vc by extrapolation,
# which cuts the run to 30 us against about 45 us of waiting at the slow corner.
MASTER_WINDOW_ENDS = (64, 80, 96)
MASTER_AVERAGE_CLOCKS = 8
MASTER_TOLERANCE_V = 2e-4
MASTER_TOLERANCE_RELATIVE = 1e-4

# The replica's current is the drain current of the device next to the summing node in each chain.
REPLICA_CURRENTS = "@n.xmaster.xrep2.xm.nsg13_hv_nmos[ids] @n.xmaster.xrep4.xm.nsg13_hv_nmos[ids]"
RAMP_SLOPE = 0.5e6

# detector windows in clocks: reset, tap tracking, reset, output tracking
RESET_CLOCKS = 2
TRACK_CLOCKS = 64


def _staircase_pwl(periods):
    """PWL points of a unit 16-step sine staircase with 1 ns edges, as continuation lines."""
    points = []
    for step in range(16 * periods):
        level = math.sin(2 * math.pi * (step % 16) / 16)
        start = step * CLOCK_S
        points.append(f"{start * 1e9:.3f}n {level:.6f}")
        points.append(f"{(start + CLOCK_S - 1e-9) * 1e9:.3f}n {level:.6f}")
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "\n".join("+ " + line for line in lines)


def master_deck(env, code, window_ends=MASTER_WINDOW_ENDS):
    """Master at a fixed trim word, clocked by bench phases, loaded by the slave's gates."""
    stop = (window_ends[-1] + 0.5) * CLOCK_S
    trims = []
    for bit in range(model.BITS):
        trims.append(f"vtrim{bit} trim{bit}_source 0 {'{vdd}' if code >> bit & 1 else '0'}")
        trims.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")
    lines = [
        spice.deck_head(env, f"Master loop locked at code {code}"),
        "* supplies ramp up, so the clock generator's latch starts from a defined state",
        "vvdd vdd 0 pwl(0 0 1u {vdd})",
        "vvddh vddh 0 pwl(0 0 1u {vddh})",
        "vcm vcm 0 {vdd/2}",
        "iib vdd ib 10u",
        "",
        "* 3.2 MHz clock through the master's own phase generator",
        f"vclk clk_source 0 pulse(0 {{vdd}} {CLOCK_S / 2:.6e} 1n 1n {CLOCK_S / 2 - 1e-9:.6e} {CLOCK_S:.6e})",
        "rclk clk_source clk 50",
        "xclock clk ph1 ph1b ph2 ph2b vdd 0 clock_gen",
        "",
        "* trim word through 1 kOhm",
        *trims,
        "",
        "xmaster vc ph1 ph1b ph2 ph2b trim0 trim1 trim2 trim3 trim4 vcm ib vdd vddh 0 master",
        "",
        "* slave's triode gates with their channels at vcm, and the vc wire",
        *[f"xgate{index} vcm vcm vc 0 rmos_branch" for index in range(6)],
        *[f"xgateq{index} vcm vcm vc 0 rmos_q" for index in range(2)],
        "xwire vc 0 cparasitic c=200f",
        "",
        "* copies of the bank's base capacitor and one unit on a 0.5 V/us ramp, for C_X at this corner",
        "vbase base 0 pulse(0 0.5 0 1u 1u 0 2u)",
        "xbase base 0 cap_cmim w=53.69u l=53.69u",
        "vunit unit 0 pulse(0 0.5 0 1u 1u 0 2u)",
        "xunit unit 0 cap_cmim w=3.915u l=3.915u",
        "",
        "* looser truncation tolerances, as in the whole-circuit run",
        ".option reltol=1e-3 trtol=50",
        "",
        ".control",
        "set num_threads=1",
        f"save v(vc) v(xmaster.va) v(xmaster.sum) i(vbase) i(vunit) {REPLICA_CURRENTS}",
        f"tran 20n {stop:.6e} 0 50n",
        "meas tran base_current avg i(vbase) from=0.2u to=0.8u",
        "meas tran unit_current avg i(vunit) from=0.2u to=0.8u",
        "let across = v(xmaster.va) - v(xmaster.sum)",
        f"let replica = {' + '.join(REPLICA_CURRENTS.split())}",
        *[line for index, end in enumerate(window_ends) for line in (
            f"meas tran vc_window{index} avg v(vc) from={(end - MASTER_AVERAGE_CLOCKS) * CLOCK_S:.6e} "
            f"to={end * CLOCK_S:.6e}",
            f"meas tran across_window{index} avg across from={(end - MASTER_AVERAGE_CLOCKS) * CLOCK_S:.6e} "
            f"to={end * CLOCK_S:.6e}",
            f"meas tran replica_window{index} avg replica from={(end - MASTER_AVERAGE_CLOCKS) * CLOCK_S:.6e} "
            f"to={end * CLOCK_S:.6e}")],
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def master_lock(env, code, window_ends=MASTER_WINDOW_ENDS):
    """Settled control voltage of the master at CODE and its replica's tracking error in percent.

    Both come from averages ending at WINDOW_ENDS clocks, extended to their settled values.
    The tracking error is the replica's resistance against 1/(f C_X), with C_X from copies of
    the bank's capacitors at the same corner.
    """
    log = spice.run(master_deck(env, code, window_ends), f"model_master{code}", env["dir"])
    count = len(window_ends)
    windows = [spice.measured(log, f"vc_window{index}") for index in range(count)]
    print("master vc averages " + ", ".join(f"{value:.5f}" for value in windows) + " V", flush=True)
    vc = model_measure.settled_value(*windows, tolerance=MASTER_TOLERANCE_V)

    resistances = []
    for index in range(count):
        current = abs(spice.measured(log, f"replica_window{index}"))
        if current < 1e-9:
            raise measure.MeasureError(f"no replica current in window {index}")
        resistances.append(spice.measured(log, f"across_window{index}") / current)
    replica = model_measure.settled_value(*resistances, tolerance=MASTER_TOLERANCE_RELATIVE * resistances[-1])
    cx = -(spice.measured(log, "base_current") + code * spice.measured(log, "unit_current")) / RAMP_SLOPE
    if not cx > 0:
        raise measure.MeasureError(f"C_X copies give {cx:.3e} F")
    tracking = model_measure.tracking_pct(replica, CLOCK_HZ, cx)
    print(f"replica {replica / 1e3:.3f} kOhm against 1/(f C_X) {1e-3 / (CLOCK_HZ * cx):.3f} kOhm, "
          f"tracking {tracking:+.3f} %", flush=True)
    return vc, tracking


def master_vc(env, code, window_ends=MASTER_WINDOW_ENDS):
    """Settled control voltage of the master at CODE."""
    return master_lock(env, code, window_ends)[0]


def _slave(vc):
    """lpf_core behind the input mux with the ADC load; the deck supplies its sources."""
    return "\n".join([
        "vvdd vdd 0 {vdd}",
        "vvddh vddh 0 {vddh}",
        "vcm vcm 0 {vdd/2}",
        f"vvc vc 0 {vc:.6f}",
        "iib1 vdd ib1 10u",
        "iib2 vdd ib2 10u",
        "",
        "xcore slave_p slave_n outp outn vc vcm ib1 ib2 vdd 0 lpf_core",
        "xwire_p slave_p 0 cparasitic c=50f",
        "xwire_n slave_n 0 cparasitic c=50f",
        "",
        "* ADC load",
        "cadc_p outp 0 2p",
        "cadc_n outn 0 2p",
        "radc_p outp vcm 100k",
        "radc_n outn vcm 100k",
        "",
    ])


def response_deck(env, vc):
    """Small-signal response of the slave in use: signal path of the mux, 100 Ohm source."""
    return "\n".join([
        spice.deck_head(env, "Slave response at the master's control voltage"),
        _slave(vc),
        "* differential source through the signal switches",
        "vin_p src_p vcm dc 0 ac 0.5",
        "vin_n src_n vcm dc 0 ac -0.5",
        "rsrc_p src_p inp 100",
        "rsrc_n src_n inn 100",
        "xmux inp inn vcm vcm slave_p slave_n vddh 0 0 input_mux",
        "",
        ".control",
        "set num_threads=1",
        "save outp outn",
        "ac dec 100 1k 10meg",
        "let response = mag(v(outp) - v(outn))",
        f"meas ac response_tone find response at={TONE_HZ:g}",
        "set wr_singlescale",
        "unset wr_vecnames",
        "wrdata model_response.txt response",
        ".endc",
        ".end",
        "",
    ])


def raw_corner(env, vc):
    """Slave's -3 dB frequency and its normalised |H| at the tone, at control voltage VC."""
    log = spice.run(response_deck(env, vc), "model_response", env["dir"])
    data = spice.read_table(env["dir"] / "model_response.txt", ["freq", "magnitude"])
    corner = measure.f3db_hz(data["freq"], data["magnitude"])
    at_tone = spice.measured(log, "response_tone") / data["magnitude"][0]
    return corner, at_tone


def tone_deck(env, vc, at_tone):
    """Calibration tone through the DAC path, one output detector reading the tap, then outp."""
    tap_end = (RESET_CLOCKS + TRACK_CLOCKS) * CLOCK_S
    out_start = tap_end + RESET_CLOCKS * CLOCK_S
    out_end = out_start + TRACK_CLOCKS * CLOCK_S
    periods = math.ceil(out_end * TONE_HZ) + 1
    string_peak = TONE_PEAK_V * STAIRCASE_FUNDAMENTAL * at_tone / model.TAP_RATIO
    vdd = "{vdd}"
    lines = [
        spice.deck_head(env, "Calibration tone through the slave and one output detector"),
        _slave(vc),
        "* DAC staircase, 0.15 V peak a side, into the slave",
        "vstair stair 0 PWL(",
        _staircase_pwl(periods) + ")",
        f"edac_p dacp vcm stair 0 {TONE_PEAK_V}",
        f"edac_n dacn vcm stair 0 {-TONE_PEAK_V}",
        "xmux vcm vcm dacp dacn slave_p slave_n 0 vddh 0 input_mux",
        "",
        "* The string is driven apart, scaled so that its tap matches the output. The detector then",
        "* works at the decision's balance, where its gain below 1 does not enter.",
        f"estring_p refp vcm stair 0 {string_peak:.6f}",
        f"estring_n refn vcm stair 0 {-string_peak:.6f}",
        "xstring refp refn tapp tapn 0 dac_load",
        "",
        "* detector: reset, tap, reset, output",
        "ibdet 0 ibd 10u",
        f"ven en_source 0 {vdd}",
        "xben en en_source vdd 0 sg13g2_buf_1",
        f"vrst rst_source 0 PWL(0 {vdd} {RESET_CLOCKS * CLOCK_S:.6e} {vdd} "
        f"{RESET_CLOCKS * CLOCK_S + 1e-9:.6e} 0 {tap_end:.6e} 0 {tap_end + 1e-9:.6e} {vdd} "
        f"{out_start:.6e} {vdd} {out_start + 1e-9:.6e} 0)",
        "xbrst rst rst_source vdd 0 sg13g2_buf_1",
        f"vsel sel_source 0 PWL(0 0 {tap_end:.6e} 0 {tap_end + 1e-9:.6e} {vdd})",
        "xbsel sel sel_source vdd 0 sg13g2_buf_1",
        "xdet tapp outp sel rst en vmax vmin ibd vdd 0 peak_detector",
        "",
        "* comparator inputs as the detector's load",
        "ibcmp 0 ibc 10u",
        "xcmp vmax vmax vmin vmin 0 0 en decision ibc vdd 0 comparator",
        "",
        "* Go straight to gmin stepping: with some draws the plain first iteration finds the",
        "* string's 67 Ohm units singular, and the run reports it although gmin stepping converges.",
        "* Allow more DC iterations, because at slow the operating point ran out of them at ib1",
        "* once the detectors' reset switches were thick-oxide devices.",
        ".option noopiter itl1=1000",
        "",
        ".control",
        "set num_threads=1",
        "save v(vmax) v(vmin) v(tapp) v(outp) v(refp)",
        f"tran 20n {out_end + 2e-9:.6e} 0 20n",
        f"meas tran tap_max find v(vmax) at={tap_end:.6e}",
        f"meas tran tap_min find v(vmin) at={tap_end:.6e}",
        f"meas tran out_max find v(vmax) at={out_end:.6e}",
        f"meas tran out_min find v(vmin) at={out_end:.6e}",
        f"meas tran tap_pp pp v(tapp) from={RESET_CLOCKS * CLOCK_S:.6e} to={tap_end:.6e}",
        f"meas tran string_pp pp v(refp) from={RESET_CLOCKS * CLOCK_S:.6e} to={tap_end:.6e}",
        f"meas tran out_pp pp v(outp) from={out_start:.6e} to={out_end:.6e}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tone_terms(env, vc, at_tone):
    """Tap ratio, output tone against small signal, and the detector's signed error after storage."""
    log = spice.run(tone_deck(env, vc, at_tone), "model_tone", env["dir"])
    value = {name: spice.measured(log, name) for name in (
        "tap_max", "tap_min", "out_max", "out_min", "tap_pp", "string_pp", "out_pp")}
    tap_ratio = value["tap_pp"] / value["string_pp"]
    expected_pp = 2 * TONE_PEAK_V * STAIRCASE_FUNDAMENTAL * at_tone
    tone = value["out_pp"] / expected_pp - 1

    # The detector's reading of the tap is what the comparator stores, so only its change between
    # the tap and the output, beyond the true change, is left after storage.
    read_change = (value["out_max"] - value["out_min"]) - (value["tap_max"] - value["tap_min"])
    detector_v = read_change - (value["out_pp"] - value["tap_pp"])
    return tap_ratio, tone, detector_v


def _comparator_bench():
    path = spice.ROOT / "benches" / "comparator.py"
    spec = importlib.util.spec_from_file_location("comparator_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def comparator_trip_v(env):
    """Signed trip point of the comparator after storage, at the hold nodes behind the detectors."""
    bench = _comparator_bench()
    log = spice.run(bench.deck(env), "model_comparator_trip", env["dir"])
    result = trip.trip_point(trip.trials_from_log(log))
    return result.threshold - result.stored


def parameters(env):
    """Every model parameter from the block runs of the current corner and draw."""
    vc, tracking = master_lock(env, model.CODE_START)
    print(f"master at code {model.CODE_START}: vc = {vc:.4f} V", flush=True)

    raw_hz, at_tone = raw_corner(env, vc)
    print(f"slave at that vc: f3dB = {raw_hz / 1e3:.3f} kHz, |H(200 kHz)| = {at_tone:.4f}", flush=True)

    tap_ratio, tone, detector_v = tone_terms(env, vc, at_tone)
    print(f"tone run: tap ratio {tap_ratio:.5f}, tone error {tone * 100:+.3f} %, "
          f"detector {detector_v * 1e3:+.3f} mV", flush=True)

    trip_v = comparator_trip_v(env)
    print(f"comparator trip point {trip_v * 1e3:+.3f} mV", flush=True)

    return {
        "vc16_v": vc,
        "tracking_pct": tracking,
        "raw_hz": raw_hz,
        "at_tone": at_tone,
        "tap_ratio": tap_ratio,
        "tone": tone,
        "detector_v": detector_v,
        "trip_v": trip_v,
    }


def predict(env):
    """Calibrated -3 dB frequency and code that the model gives for the current corner and draw."""
    found = parameters(env)

    # a comparator that trips at +x needs the output that much above the tap
    comparison = model.comparison_error(-found["trip_v"], found["detector_v"],
                                        model.tap_error(found["tap_ratio"]))
    errors = model.Errors(comparison=comparison, tone=found["tone"])
    trials, code = model.search(found["raw_hz"], errors)
    result = dict(found)
    result.update({
        "comparison": comparison,
        "trials": trials,
        "code": code,
        "f3db_hz": model.calibrated_hz(found["raw_hz"], errors),
    })
    return result
