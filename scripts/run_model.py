#!/usr/bin/env python3
"""Model bench, fitted from block runs and compared with the transistors."""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import post_ac  # noqa: E402
import post_burst  # noqa: E402
import run_burst  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "armwake.osdi"
MODEL_NAME = "armwake_fit"
PARAMETERS = "model_params.json"
PARALLEL = 2

# transistor decks and the files that they write, longest first
BLOCK_DECKS = {
    "model_wake": "model_wake.txt",
    "model_first_stage": "model_first_stage.txt",
    "model_ctle": "model_ctle.txt",
    "model_final_stage": "model_final_stage.txt",
    "model_noise": "model_noise.txt",
    "ac": "ac.txt",
}
MODEL_DECK = ("model_response", "model_response.txt")

FIT_TOP_HZ = 3e9
FIT_LIMITS_HZ = (1e5, 1e12)
FIT_SCALE_HZ = 1e9
FIT_TOLERANCE = 0.05
EN_RISE = 10e-9
WAKE_END = 150e-9
NOISE_MATCH = 0.02
# The dark output of the model may move this much in a transient, which is numerical noise only.
QUIET_UV = 1.0

# parameters of model/armwake.va, in the order of the card
CARD = [
    "first_transimpedance_ohm", "first_pole_hz", "first_pole_q", "first_zero_hz", "first_far_pole_hz",
    "ctle_transconductance_s", "ctle_low_zero_hz", "ctle_low_pole_hz", "ctle_zero_hz", "ctle_pole_hz",
    "ctle_second_zero_hz", "ctle_second_pole_hz",
    "final_transimpedance_ohm", "final_pole_hz", "final_pole_q", "outp_swing_share",
    "input_bias_v", "input_offset_a", "output_common_mode_v",
    "supply_current_a", "wake_tau_s", "noise_white_a2_hz", "noise_flicker_a2",
]


def response(freq, gain, zeros=(), poles=(), pair=None):
    """Gain times (1 + jf/z) for each zero, over (1 + jf/p) for each real pole and over a pole pair
    given as (natural frequency, Q); every frequency in Hz."""
    freq = np.asarray(freq, dtype=float)
    jf = 1j * freq
    value = np.full(freq.shape, gain, dtype=complex)
    for zero in zeros:
        value = value * (1 + jf / zero)
    for pole in poles:
        value = value / (1 + jf / pole)
    if pair is not None:
        natural, q = pair
        value = value / (1 - (freq / natural) ** 2 + jf / (natural * q))
    return value


def _unpack(x, zeros, poles, pair):
    values = np.exp(x)
    gain = values[0]
    zero_list = list(values[1:1 + zeros])
    pole_list = list(values[1 + zeros:1 + zeros + poles])
    pole_pair = tuple(values[1 + zeros + poles:]) if pair else None
    return gain, zero_list, pole_list, pole_pair


def _log_error(freq, measured, x, zeros, poles, pair):
    """Complex log of model over measured, and its derivatives by the log of each parameter."""
    gain, zero_list, pole_list, pole_pair = _unpack(x, zeros, poles, pair)
    jf = 1j * freq
    error = np.log(response(freq, gain, zero_list, pole_list, pole_pair) / measured)
    columns = [np.ones(freq.shape, dtype=complex)]
    columns += [-(jf / zero) / (1 + jf / zero) for zero in zero_list]
    columns += [(jf / pole) / (1 + jf / pole) for pole in pole_list]
    if pole_pair is not None:
        natural, q = pole_pair
        damping = jf / (natural * q)
        denominator = 1 - (freq / natural) ** 2 + damping
        columns += [-(2 * (freq / natural) ** 2 - damping) / denominator, damping / denominator]
    jacobian = np.array(columns).T
    return np.concatenate([error.real, error.imag]), np.vstack([jacobian.real, jacobian.imag])


def _levenberg_marquardt(evaluate, start, lower, upper, iterations=200):
    x = np.clip(start, lower, upper)
    residual, jacobian = evaluate(x)
    cost = float(residual @ residual)
    damping = 1e-3
    for _ in range(iterations):
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = np.clip(x + step, lower, upper)
            trial_residual, trial_jacobian = evaluate(trial)
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return x, cost
        converged = cost - trial_cost < 1e-10 * cost
        x, residual, jacobian, cost = trial, trial_residual, trial_jacobian, trial_cost
        damping = max(damping / 3, 1e-12)
        if converged:
            break
    return x, cost


def _linear_start(freq, measured, zeros, poles, pair):
    """Starting point for the fit from a linear least-squares rational fit, reweighted a few times
    (Sanathanan and Koerner), as logs of gain, zeros, poles and pair."""
    order = poles + (2 if pair else 0)
    s = 1j * freq / FIT_SCALE_HZ
    weight = 1 / np.abs(measured)
    for _ in range(10):
        columns = [s ** k for k in range(zeros + 1)] + [-measured * s ** k for k in range(1, order + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = measured * weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(measured * np.polyval(denominator[::-1], s))
    # A vanishing top coefficient loses a root, which then starts far above the band.
    far = [FIT_LIMITS_HZ[1] / FIT_SCALE_HZ] * order
    zero_roots = (list(np.roots(numerator[::-1])) + far)[:zeros] if zeros else []
    pole_roots = sorted((list(np.roots(denominator[::-1])) + far)[:order], key=abs)
    extra = []
    if pair:
        # the two slowest roots make the pair
        slow, pole_roots = pole_roots[:2], pole_roots[2:]
        product, total = abs(slow[0] * slow[1]), abs(slow[0] + slow[1])
        extra = [math.sqrt(product) / total if total else 1.0]
    frequencies = [abs(root) * FIT_SCALE_HZ for root in zero_roots + pole_roots]
    if pair:
        frequencies.append(math.sqrt(product) * FIT_SCALE_HZ)
    start = [abs(measured[0])] + [min(max(value, FIT_LIMITS_HZ[0]), FIT_LIMITS_HZ[1]) for value in frequencies]
    start += [min(max(value, 0.05), 20.0) for value in extra]
    return np.log(np.array(start, dtype=float))


def fit_response(freq, measured, zeros=0, poles=1, pair=False, top_hz=FIT_TOP_HZ):
    """Least-squares fit of response() to a measured complex response up to top_hz.

    The error is taken on the complex logarithm, so magnitude in nepers and phase in radians weigh alike.
    Returns a dict of gain, zeros, poles (each list ascending) and pair, with the rms error.
    """
    freq = np.asarray(freq, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if freq.ndim != 1 or freq.shape != measured.shape:
        raise measure.MeasureError("the frequencies and the response differ in shape")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("the frequencies must rise strictly")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(measured))) or np.any(measured == 0):
        raise measure.MeasureError("the response holds a value that is zero or not finite")
    inside = (freq > 0) & (freq <= top_hz)
    count = 1 + zeros + poles + (2 if pair else 0)
    if np.count_nonzero(inside) < 3 * count:
        raise measure.MeasureError(f"too few points below {top_hz:g} Hz for the fit")
    freq, measured = freq[inside], measured[inside]
    sign = 1.0 if measured[0].real >= 0 else -1.0
    measured = sign * measured

    def evaluate(x):
        return _log_error(freq, measured, x, zeros, poles, pair)

    low, high = math.log(FIT_LIMITS_HZ[0]), math.log(FIT_LIMITS_HZ[1])
    lower = np.array([-np.inf] + [low] * (zeros + poles) + ([low, math.log(0.05)] if pair else []))
    upper = np.array([np.inf] + [high] * (zeros + poles) + ([high, math.log(20.0)] if pair else []))

    # Start from the linear fit and from each parameter a factor of 3 either side of it, because the
    # linear fit can put a zero and a pole in each other's place.
    first = _linear_start(freq, measured, zeros, poles, pair)
    starts = [first]
    for index in range(1, len(first)):
        for factor in (1 / 3, 3):
            shifted = first.copy()
            shifted[index] += math.log(factor)
            starts.append(shifted)
    best = None
    for start in starts:
        x, cost = _levenberg_marquardt(evaluate, start, lower, upper)
        if best is None or cost < best[1]:
            best = (x, cost)
    x, cost = best
    rms = math.sqrt(cost / (2 * len(freq)))
    if not math.isfinite(rms) or rms > FIT_TOLERANCE:
        raise measure.MeasureError(f"the response does not fit {zeros} zeros and {poles} poles "
                                   f"{'and a pair ' if pair else ''}(rms error {rms:.3g})")
    gain, zero_list, pole_list, pole_pair = _unpack(x, zeros, poles, pair)

    # A pair with real roots can trade a root with a real pole, so it is taken as the two slowest poles.
    if pole_pair is not None and pole_list and pole_pair[1] <= 0.5:
        natural, q = pole_pair
        spread = math.sqrt(1 - 4 * q * q)
        roots = sorted([natural / (2 * q) * (1 - spread), natural / (2 * q) * (1 + spread), *pole_list])
        pole_pair = (math.sqrt(roots[0] * roots[1]), math.sqrt(roots[0] * roots[1]) / (roots[0] + roots[1]))
        pole_list = roots[2:]
    return {"gain": float(sign * gain), "zeros": sorted(float(v) for v in zero_list),
            "poles": sorted(float(v) for v in pole_list),
            "pair": tuple(float(v) for v in pole_pair) if pole_pair else None, "rms": rms}


def integrate_power_law(freq, density):
    """Integral of a power spectral density, taken as a power of frequency between points, as ngspice does."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("the noise frequencies must rise strictly, one for each density")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise measure.MeasureError("a noise density is not positive and finite")
    total = 0.0
    for f1, f2, s1, s2 in zip(freq[:-1], freq[1:], density[:-1], density[1:]):
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def fit_noise(freq, input_density, in_rms, shape):
    """White and flicker input current noise, in A^2/Hz and A^2, whose integral through the normalised
    response shape gives in_rms and whose density at the lowest frequency matches the transistors'."""
    freq = np.asarray(freq, dtype=float)
    gain = np.abs(np.asarray(shape)) ** 2
    if in_rms <= 0 or not math.isfinite(in_rms):
        raise measure.MeasureError("the input noise is not positive")
    white_band = integrate_power_law(freq, gain)
    flicker_band = integrate_power_law(freq, gain / freq)
    power = in_rms ** 2
    low = float(input_density[0]) ** 2
    white, flicker = np.linalg.solve([[white_band, flicker_band], [1.0, 1.0 / freq[0]]], [power, low])
    if flicker < 0:
        white, flicker = power / white_band, 0.0
    elif white < 0:
        white, flicker = 0.0, power / flicker_band
    return float(white), float(flicker)


def wake_time(path):
    """Wake-up time after EN rises, as the burst bench judges it: each output and their difference within
    15 mV and the supply current within 1% of their final values, from a file of OUTP, OUTN and the supply
    current."""
    front_end = post_burst.FrontEnd(path)
    _, wake = post_burst.slowest(post_burst.settling(front_end, EN_RISE, front_end.values(WAKE_END), WAKE_END))
    if wake <= 0:
        raise measure.MeasureError(f"{path}: no wake-up transient")
    return wake


def wake_tau(wake):
    """Time constant of a first-order restart whose supply current reaches the 1% band at the wake time."""
    return wake / math.log(1 / post_burst.CURRENT_SHARE)


def printed(path):
    """The name = number lines that ngspice printed, as floats."""
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", path.read_text(), re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values


def need(values, name, source):
    if name not in values:
        raise measure.MeasureError(f"{source} printed no {name}")
    if not math.isfinite(values[name]):
        raise measure.MeasureError(f"{source} printed {name} = {values[name]}")
    return values[name]


def complex_columns(path, count):
    """Frequency and count complex vectors from a wrdata file of that many complex vectors."""
    columns = measure.read_columns(path, 3 * count)
    freq = columns[0]
    vectors = []
    for index in range(count):
        if not np.array_equal(freq, columns[3 * index]):
            raise measure.MeasureError(f"{path}: the vectors were written on different frequencies")
        vectors.append(columns[3 * index + 1] + 1j * columns[3 * index + 2])
    return freq, vectors


def model_card(parameters, name=MODEL_NAME):
    missing = [key for key in CARD if key not in parameters]
    if missing:
        raise measure.MeasureError(f"the model parameters lack {', '.join(missing)}")
    lines = [f".model {name} armwake"]
    lines += [f"+ {key}={parameters[key]:.9g}" for key in CARD]
    return lines


def write_deck(source, folder, extra):
    """A deck for this corner: the title, the corner's header, extra lines, then the bench."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
    title = source.read_text().splitlines()[0]
    lines = [line.replace("$ROOT", str(ROOT)) for line in run_burst.body(source, cells_of_netlist())]

    # Repeat the corner's parameters before .end: the last .param wins, and the bench sets its own vdd.
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    lines[end:end] = [line for line in header if line.lower().startswith(".param")]
    deck = folder / f"{source.stem}.run.sp"
    deck.write_text("\n".join([title, *header, *extra, *lines]) + "\n")
    return deck


def cells_of_netlist():
    return set(re.findall(r"^\.subckt\s+(\S+)", pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                          re.IGNORECASE | re.MULTILINE))


def simulate(deck, output):
    """One ngspice run on one thread; a failed line or a missing output fails it."""
    folder = deck.parent
    (folder / output).unlink(missing_ok=True)
    log = folder / f"{deck.stem.removesuffix('.run')}.log"
    print(f"run_model: starting {deck.name}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        code = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failed = run_burst.FAILURE.search(text)
    print(f"run_model: {deck.name} finished with exit code {code}", file=sys.stderr, flush=True)
    if code != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {code}"
        raise measure.MeasureError(f"{deck.name} failed ({reason}); see {log}")
    if not (folder / output).is_file():
        raise measure.MeasureError(f"{deck.name} wrote no {output}")
    return log


def simulate_all(jobs):
    """Runs (deck, output) pairs, two at a time, and returns their logs by deck stem."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {deck.stem.removesuffix(".run"): pool.submit(simulate, deck, output) for deck, output in jobs}
        return {name: future.result() for name, future in futures.items()}


def fit_blocks(folder, logs):
    """Model parameters from the block runs."""
    parameters = {}

    # first stage, inverting, so its transimpedance is taken from -V1
    freq, (v1,) = complex_columns(folder / "model_first_stage.txt", 1)
    first = fit_response(freq, -v1, zeros=1, poles=1, pair=True)
    parameters["first_transimpedance_ohm"] = first["gain"]
    parameters["first_pole_hz"], parameters["first_pole_q"] = first["pair"]
    parameters["first_zero_hz"] = first["zeros"][0]
    parameters["first_far_pole_hz"] = first["poles"][0]

    # final stage with the CTLE output admittance on its input
    freq_final, (outp, outn) = complex_columns(folder / "model_final_stage.txt", 2)
    final_stage = outp - outn
    final = fit_response(freq_final, final_stage, zeros=0, poles=0, pair=True)
    parameters["final_transimpedance_ohm"] = final["gain"]
    parameters["final_pole_hz"], parameters["final_pole_q"] = final["pair"]
    parameters["outp_swing_share"] = float(outp[0].real / final_stage[0].real)

    # CTLE short-circuit transconductance, the V1 drive over the final stage, inverting
    freq_ctle, (chain,) = complex_columns(folder / "model_ctle.txt", 1)
    if not np.array_equal(freq_ctle, freq_final):
        raise measure.MeasureError("the CTLE and final stage runs used different frequencies")
    ctle = fit_response(freq_ctle, -chain / final_stage, zeros=3, poles=3)
    parameters["ctle_transconductance_s"] = ctle["gain"]
    # Sections are named in ascending order, and the product does not depend on how zeros pair with poles.
    sections = ("ctle_low", "ctle", "ctle_second")
    for section, zero, pole in zip(sections, ctle["zeros"], ctle["poles"]):
        parameters[f"{section}_zero_hz"] = zero
        parameters[f"{section}_pole_hz"] = pole
    for name, fit in (("first", first), ("ctle", ctle), ("final", final)):
        if fit["gain"] <= 0:
            raise measure.MeasureError(f"the {name} block has the wrong polarity")

    # dark operating point, offset as an input current
    values = printed(logs["model_first_stage"])
    outp_v = need(values, "outp_v", "model_first_stage")
    outn_v = need(values, "outn_v", "model_first_stage")
    transimpedance = first["gain"] * ctle["gain"] * final["gain"]
    offset = outp_v - outn_v
    parameters["input_bias_v"] = need(values, "in_v", "model_first_stage")
    parameters["input_offset_a"] = offset / transimpedance
    parameters["output_common_mode_v"] = outp_v - parameters["outp_swing_share"] * offset
    parameters["supply_current_a"] = need(values, "idd_ma", "model_first_stage") / 1000

    # wake-up
    wake = wake_time(folder / "model_wake.txt")
    parameters["wake_tau_s"] = wake_tau(wake)

    # input-referred noise through the fitted response
    columns = measure.read_columns(folder / "model_noise.txt", 4)
    noise_freq, input_density = columns[0], columns[1]
    in_rms = need(printed(logs["model_noise"]), "in_rms_na", "model_noise") * 1e-9
    shape = (response(noise_freq, 1.0, first["zeros"], first["poles"], first["pair"])
             * response(noise_freq, 1.0, ctle["zeros"], ctle["poles"])
             * response(noise_freq, 1.0, pair=final["pair"]))
    parameters["noise_white_a2_hz"], parameters["noise_flicker_a2"] = fit_noise(
        noise_freq, input_density, in_rms, shape / abs(shape[0]))

    figures = {"wake_ns": wake * 1e9, "in_rms_na": in_rms * 1e9, "offset_mv": offset * 1e3,
               "first_fit_rms": first["rms"], "ctle_fit_rms": ctle["rms"], "final_fit_rms": final["rms"]}
    return parameters, figures


def main(folder):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ or not pathlib.Path(os.environ[name]).is_file():
            raise measure.MeasureError(f"{name} names no file; the bench runs under signoff")
    if not OSDI.is_file():
        raise measure.MeasureError(f"{OSDI} is missing; run make build")
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # transistor runs
    jobs = [(write_deck(BENCHES / f"{name}.sp", folder, [f".include {netlist}"]), output)
            for name, output in BLOCK_DECKS.items()]
    logs = simulate_all(jobs)

    # fit
    print("run_model: fitting the block responses", file=sys.stderr, flush=True)
    parameters, figures = fit_blocks(folder, logs)
    (folder / PARAMETERS).write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters, "figures": figures},
        indent=2) + "\n")

    # model run in the same harness
    deck = write_deck(BENCHES / f"{MODEL_DECK[0]}.sp", folder, model_card(parameters))
    model_log = simulate_all([(deck, MODEL_DECK[1])])[MODEL_DECK[0]]
    model_values = printed(model_log)
    model_noise = need(model_values, "model_in_rms_na", "model_response")
    quiet = need(model_values, "model_transient_noise_uv", "model_response")
    model_offset = need(model_values, "model_outp_v", "model_response") - need(model_values, "model_outn_v",
                                                                                "model_response")
    model_wake = wake_time(folder / "model_wake_response.txt")

    # compare
    transistor = post_ac.figures(folder / "ac.txt")
    model = post_ac.figures(folder / MODEL_DECK[1])
    error = 100 * abs(model["bw_mhz"] - transistor["bw_mhz"]) / transistor["bw_mhz"]
    print(f"bw_error_pct = {error:.4g}")
    print(f"bw_model_mhz = {model['bw_mhz']:.6g}")
    print(f"bw_transistor_mhz = {transistor['bw_mhz']:.6g}")
    print(f"tz_model_dbohm = {model['tz_dbohm']:.6g}")
    print(f"tz_transistor_dbohm = {transistor['tz_dbohm']:.6g}")
    print(f"model_in_rms_na = {model_noise:.6g}")
    print(f"model_offset_mv = {model_offset * 1e3:.6g}")
    print(f"model_wake_ns = {model_wake * 1e9:.4g}")
    print(f"model_transient_noise_uv = {quiet:.3g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in CARD:
        print(f"{name} = {parameters[name]:.6g}")

    if abs(model_noise / figures["in_rms_na"] - 1) > NOISE_MATCH:
        raise measure.MeasureError(f"the model's input noise, {model_noise:.4g} nA, misses the transistors' "
                                   f"{figures['in_rms_na']:.4g} nA")
    if quiet > QUIET_UV:
        raise measure.MeasureError(f"the model's dark output moved {quiet:.3g} uV in a transient")


if __name__ == "__main__":
    sys.exit(measure.run_post("run_model", main))
