# ==============================================================================
# model.py: Verilog-A model fitted at the corner, command bench
# ==============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .netlist import ROOT, TOP, cells_text, command_bench, logical_lines, run_ngspice, value
from .noiseparams import BOLTZMANN, T0, correlation, noise_parameters
from .wrdata import MeasureError, read_table, require

SOURCE = ROOT / "va/lna.va"
DECKS = {name: ROOT / f"benches/model_{name}.sp" for name in ("sp", "noise", "sweep", "twotone")}

FREQUENCY = 4.5e9
OMEGA = 2 * math.pi * FREQUENCY
Z0 = 50.0
LOAD_CAPACITANCE = 150e-15
BLEED_OHM = 1e3

# source impedances of the noise runs: name, resistance, reactance at 4.5 GHz
SOURCES = (("50_0", 50.0, 0.0), ("25_0", 25.0, 0.0), ("100_0", 100.0, 0.0),
           ("50_50", 50.0, 50.0), ("50_m50", 50.0, -50.0), ("25_25", 25.0, 25.0))
# a 1 F short makes .noise scatter by 1e-3 from run to run; 10 nF does not
NO_INDUCTANCE = 1e-15
NO_CAPACITANCE = 10e-9

# single-tone sweeps: available power of the 50 ohm source, each mode around
# its own compression point
SWEEP_DBM = {"lg": (-35.0, -30.0, -26.0, -22.0, -19.0, -16.0, -13.0),
             "hg": (-45.0, -40.0, -36.0, -32.0, -29.0)}
SWEEP_STOP = 4.5e-9
SWEEP_STEP = 2e-12
SWEEP_WINDOW = 2e-9

# two-tone run on the model
TONES = (4.495e9, 4.505e9)
TWO_TONE_DBM = (-40.0, -35.0, -30.0, -25.0, -20.0, -15.0)
TWO_TONE_SETTLE = 5e-9
TWO_TONE_WINDOW = 200e-9
TWO_TONE_STEP = 2e-12
IIP3_LEVEL_DBM = -30.0


# ------------------------------------------------------------------------------
# Levels and lines of a spectrum
# ------------------------------------------------------------------------------

def available_amplitude(dbm, impedance=Z0):
    """Open-circuit peak voltage of a source that makes dbm available."""
    return math.sqrt(8 * impedance * 1e-3 * 10 ** (dbm / 10))


def spectrum_lines(time, signal, frequencies, duration, points_per_period=32):
    """Complex peak amplitudes of the given lines over the last `duration` of a
    transient. Every line must fit a whole number of periods in the window,
    so no line leaks into another; the samples are resampled uniformly."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise MeasureError("spectrum_lines: time and signal must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("spectrum_lines: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("spectrum_lines: time is not increasing")
    if np.any(frequencies <= 0):
        raise MeasureError("spectrum_lines: a line is not at a positive frequency")
    cycles = frequencies * duration
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6 * np.maximum(cycles, 1)):
        raise MeasureError("spectrum_lines: a line does not fit whole periods in the window")
    start = time[-1] - duration
    if start < time[0] - 1e-15:
        raise MeasureError("spectrum_lines: the transient is shorter than the window")

    count = int(math.ceil(duration * np.max(frequencies) * points_per_period))
    grid = start + duration * np.arange(count) / count
    samples = np.interp(grid, time, signal)
    return np.array([2 / count * np.sum(samples * np.exp(-2j * np.pi * line * grid)) for line in frequencies])


# ------------------------------------------------------------------------------
# Cubic term, compression and intercept
# ------------------------------------------------------------------------------

def cubic_ratio(amplitude, response):
    """kappa of the fundamental's describing function H(A) = h (1 + kappa A^2
    + ...), where A is the input's peak amplitude and H the complex ratio of
    output to input at the fundamental. A memoryless y = a1 x + a3 x^3 gives
    kappa = 3 a3 / (4 a1). H is fitted as a polynomial in A^2 of the highest
    degree that the levels leave overdetermined, up to A^4."""
    amplitude = np.asarray(amplitude, dtype=float)
    response = np.asarray(response, dtype=complex)
    if amplitude.ndim != 1 or amplitude.shape != response.shape:
        raise MeasureError("cubic_ratio: amplitudes and responses must be equal 1-D arrays")
    if len(amplitude) < 3:
        raise MeasureError("cubic_ratio: three or more levels are needed")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(response))):
        raise MeasureError("cubic_ratio: non-finite input")
    if np.any(amplitude <= 0) or len(np.unique(amplitude)) != len(amplitude):
        raise MeasureError("cubic_ratio: levels must be positive and distinct")

    degree = 2 if len(amplitude) >= 4 else 1
    powers = np.column_stack([amplitude ** (2 * order) for order in range(degree + 1)])
    coefficients, *_ = np.linalg.lstsq(powers.astype(complex), response, rcond=None)
    if coefficients[0] == 0:
        raise MeasureError("cubic_ratio: no small-signal gain")
    return complex(coefficients[1] / coefficients[0]), complex(coefficients[0])


def cubic_coefficient(a1, kappa):
    """a3 of a real cubic whose intercept and compression sign match kappa."""
    return 4 / 3 * a1 * abs(kappa) * (1.0 if kappa.real >= 0 else -1.0)


def compression_point(input_dbm, gain_db, step_db=1.0):
    """Input level at which the gain has fallen step_db below its value at the
    lowest level, interpolated between levels."""
    level = np.asarray(input_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if level.ndim != 1 or level.shape != gain.shape or len(level) < 2:
        raise MeasureError("compression_point: levels and gains must be equal 1-D arrays")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(gain))):
        raise MeasureError("compression_point: non-finite input")
    order = np.argsort(level)
    level, gain = level[order], gain[order]
    if np.any(np.diff(level) <= 0):
        raise MeasureError("compression_point: a level is repeated")
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= step_db)[0]
    if len(beyond) == 0:
        raise MeasureError(f"compression_point: the gain never falls {step_db:g} dB in the sweep")
    index = beyond[0]
    if index == 0:
        raise MeasureError("compression_point: compressed at the lowest level")
    share = (step_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(level[index - 1] + share * (level[index] - level[index - 1]))


def intercept(input_dbm, fundamental, products):
    """Input-referred third-order intercept in dBm from one level: the input
    level plus half the distance from each fundamental to the product on its
    own side, the lower of the two sides. fundamental and products hold the
    two tones' peak amplitudes and the products at 2 f1 - f2 and 2 f2 - f1,
    in the same order as the tones."""
    fundamental = np.abs(np.asarray(fundamental, dtype=complex))
    products = np.abs(np.asarray(products, dtype=complex))
    if fundamental.shape != (2,) or products.shape != (2,):
        raise MeasureError("intercept: two tones and two products are needed")
    if not (np.all(np.isfinite(fundamental)) and np.all(np.isfinite(products)) and math.isfinite(input_dbm)):
        raise MeasureError("intercept: non-finite input")
    if np.any(fundamental <= 0) or np.any(products <= 0):
        raise MeasureError("intercept: a line is zero")
    return float(input_dbm + np.min(20 * np.log10(fundamental / products)) / 2)


def two_tone_lines(time, signal, tones, duration):
    """Peak amplitudes of the two tones and of 2 f1 - f2 and 2 f2 - f1."""
    first, second = tones
    lines = spectrum_lines(time, signal, [first, second, 2 * first - second, 2 * second - first], duration)
    return lines[:2], lines[2:]


# ------------------------------------------------------------------------------
# Fit of the two-port at 4.5 GHz
# ------------------------------------------------------------------------------

def fit_two_port(s, l_coil, load_capacitance=LOAD_CAPACITANCE, bleed=BLEED_OHM, omega=OMEGA, z0=Z0):
    """Input shunt inductance, conductance and capacitance, a1, and the
    output's series resistance and coupling capacitance, so that a unilateral
    model gives the measured S11, S21 and S22 with the mixer load on port 2.
    The input's inductance is the ladder coil l_coil unless the input is more
    inductive than the coil alone, when the capacitance is zero and the
    inductance takes the whole susceptance. s is the 2 x 2 matrix at one
    frequency; S12 is not modelled."""
    s = np.asarray(s, dtype=complex)
    if s.shape != (2, 2) or not np.all(np.isfinite(s)):
        raise MeasureError("fit_two_port: a finite 2 x 2 S-matrix is needed")
    if abs(s[0, 0] - 1) < 1e-12 or abs(s[1, 1] + 1) < 1e-12:
        raise MeasureError("fit_two_port: an open input or shorted output")

    input_admittance = (1 - s[0, 0]) / (z0 * (1 + s[0, 0]))
    conductance = input_admittance.real
    if conductance <= 0:
        raise MeasureError(f"fit_two_port: input admittance {input_admittance:.4g} S has no loss")
    inductance = l_coil
    capacitance = (input_admittance.imag + 1 / (omega * l_coil)) / omega
    if capacitance < 0:
        inductance, capacitance = -1 / (omega * input_admittance.imag), 0.0

    load = 1 / z0 + 1j * omega * load_capacitance
    output_admittance = (1 - s[1, 1]) / (z0 * (1 + s[1, 1])) - 1j * omega * load_capacitance
    series = 1 / (output_admittance - 1 / bleed)
    if series.real <= 0 or series.imag >= 0:
        raise MeasureError(f"fit_two_port: output impedance {series:.4g} ohm is not a resistor and a capacitor in series")
    r_out = series.real
    c_out = -1 / (omega * series.imag)

    # S21 = 2 a1 / ((1 + z0 Yin) Zs (Yout + Yload)), Zs the series output branch
    a1 = s[1, 0] * (1 + z0 * input_admittance) * series * (output_admittance + load) / 2
    return {"l_in": inductance, "g_in": conductance, "c_in": capacitance, "a1": abs(a1), "r_out": r_out,
            "c_out": c_out}


def coil_inductance(text=None):
    """L1, the shunt ladder coil at rfin, from the top-level netlist."""
    lines = logical_lines(TOP.read_text() if text is None else text)
    for line in lines:
        words = line.split()
        if words[0].lower() == "xl1" and words[1].lower() == "rfin":
            settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "l" in settings:
                return value(settings["l"])
    raise MeasureError("no shunt coil XL1 at rfin in the top-level netlist")


def source_impedance(resistance, reactance, omega=OMEGA):
    """The source network's elements and its impedance as simulated."""
    inductance = reactance / omega if reactance > 0 else NO_INDUCTANCE
    capacitance = -1 / (omega * reactance) if reactance < 0 else NO_CAPACITANCE
    return inductance, capacitance, complex(resistance, omega * inductance - 1 / (omega * capacitance))


def noise_fit(printed):
    """Noise parameters from the noise runs' input-referred noise, by name."""
    admittance, factor = [], []
    for name, resistance, reactance in SOURCES:
        if name not in printed:
            raise MeasureError(f"no noise figure for source {name}")
        _, _, impedance = source_impedance(resistance, reactance)
        admittance.append(1 / impedance)
        factor.append(1 + printed[name] ** 2 / (4 * BOLTZMANN * T0 * resistance))
    return noise_parameters(admittance, factor)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

CORE_INSTANCE = "Xdut rfin rfout vdd 0 en lowgain iref lna"
MODEL_INSTANCE = "Ndut rfin rfout vdd 0 en lowgain iref lna_fit"


def noise_runs():
    blocks = []
    for name, resistance, reactance in SOURCES:
        inductance, capacitance, _ = source_impedance(resistance, reactance)
        blocks.append("\n".join([
            f"alterparam rs = {resistance:.6g}",
            f"alterparam ls = {inductance:.6g}",
            f"alterparam cs = {capacitance:.6g}",
            "reset",
            f"noise v(rfout) Vsrc lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
            "let inoise = mean(inoise_spectrum)",
            f'echo "inoise_{name} = $&inoise"',
        ]))
    return "\n\n".join(blocks)


def transient_runs(levels, stop, step, prefix, settings=()):
    blocks = []
    for index, dbm in enumerate(levels):
        lines = [f"alterparam {name} = {setting}" for name, setting in settings]
        lines += [
            f"alterparam amplitude = {available_amplitude(dbm):.8g}",
            "reset",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            f"wrdata {prefix}_{index}.txt v(rfin) v(rfout)",
        ]
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks)


def deck_text(name, header, cells, instance, runs="", osdi=None):
    """A bench deck with the served cells (or the model card) and the DUT."""
    title, body = DECKS[name].read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    body, count = re.subn(r"^DUT rfin rfout vdd 0 en lowgain iref$", instance, body, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"model_{name}.sp has {count} DUT lines, expected one")
    for placeholder in ("SOURCES", "LEVELS"):
        body = re.sub(rf"^{placeholder}$", runs, body, flags=re.MULTILINE)
    head = [title, f".include {header}", f".include {cells}"]
    if osdi is not None:
        body = body.replace(".control\n", f".control\npre_osdi {osdi}\n", 1)
    return "\n".join(head) + "\n" + body


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def printed(log, prefix=""):
    """Every `name = number` line that ngspice echoed, by name."""
    figures = {}
    for name, text in re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE):
        if name in figures:
            raise MeasureError(f"ngspice printed {name} twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise MeasureError(f"ngspice printed {name} as {text}") from None
    return {name[len(prefix):]: number for name, number in figures.items() if name.startswith(prefix)}


def s_band(path):
    """Frequencies and 2 x 2 S-matrices of a wrdata table."""
    frequency, vectors = read_table(path)
    s11, s12, s21, s22 = require(vectors, ["s_1_1", "s_1_2", "s_2_1", "s_2_2"], path)
    return frequency, np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)


def point(scale, s, source, frequency=FREQUENCY):
    """The S-matrix at one frequency, which must be a point of the band."""
    match = np.nonzero(np.isclose(scale, frequency, rtol=1e-9, atol=0))[0]
    if len(match) != 1:
        raise MeasureError(f"{source}: no point at {frequency:g} Hz")
    return s[match[0]]


def s_matrix(path, frequency=FREQUENCY):
    """The S-matrix at one frequency of a wrdata table."""
    return point(*s_band(path), path, frequency)


def band_error_db(core_band, model_band):
    """Largest difference of |S21| in dB between two bands over their points."""
    (core_frequency, core), (model_frequency, model) = core_band, model_band
    if core_frequency.shape != model_frequency.shape or not np.allclose(core_frequency, model_frequency, rtol=1e-9):
        raise MeasureError("the core's and the model's S-parameters have different frequencies")
    return float(np.max(np.abs(20 * np.log10(np.abs(model[:, 1, 0]) / np.abs(core[:, 1, 0])))))


def sweep(folder, prefix, levels, window):
    """Fundamental at rfin and rfout for each level of a single-tone sweep."""
    inputs, outputs = [], []
    for index in range(len(levels)):
        path = Path(folder) / f"{prefix}_{index}.txt"
        time, vectors = read_table(path)
        source, load = require(vectors, ["v(rfin)", "v(rfout)"], path)
        inputs.append(spectrum_lines(time, source, [FREQUENCY], window)[0])
        outputs.append(spectrum_lines(time, load, [FREQUENCY], window)[0])
    return np.array(inputs), np.array(outputs)


def transducer_gain_db(levels, outputs):
    """Gain from the source's available power to the 50 ohm load, in dB."""
    return np.array([20 * math.log10(2 * abs(output) / available_amplitude(dbm)) for dbm, output in zip(levels, outputs)])


def cubic_from_sweep(levels, inputs, outputs, a1):
    """a3 from the levels within 1 dB of the small-signal gain."""
    gain = transducer_gain_db(levels, outputs)
    linear = gain >= gain[0] - 1.0
    if np.count_nonzero(linear) < 3:
        raise MeasureError("fewer than three sweep levels lie within 1 dB of the small-signal gain")
    kappa, _ = cubic_ratio(np.abs(inputs[linear]), (outputs / inputs)[linear])
    return cubic_coefficient(a1, kappa), kappa


def model_card(parameters):
    lines = [".model lna_fit lna", f"+ frequency = {FREQUENCY:.6g}", f"+ r_bleed = {BLEED_OHM:.6g}"]
    lines += [f"+ {name} = {number:.8g}" for name, number in parameters.items()]
    return "* generated by lnameas.model: the model fitted at this corner\n" + "\n".join(lines) + "\n"


def compile_model(folder):
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(Path(folder) / "lna.osdi")],
                            capture_output=True, text=True)
    (Path(folder) / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (Path(folder) / "lna.osdi").is_file():
        raise MeasureError(f"openvaf failed, see {Path(folder) / 'openvaf.log'}")
    return Path(folder) / "lna.osdi"


def write_table(path, header, rows):
    text = " ".join(header) + "\n" + "\n".join(" ".join(f"{number:.6f}" for number in row) for row in rows) + "\n"
    Path(path).write_text(text)


def run_decks(folder, header, cells, instance, prefix, osdi=None):
    """sp, noise and both sweeps on one DUT; returns what they printed and
    measured."""
    folder = Path(folder)
    decks = {
        "sp": "",
        "noise": noise_runs(),
        "sweep": "\n\n".join(transient_runs(SWEEP_DBM[mode], SWEEP_STOP, SWEEP_STEP, f"{prefix}_sweep_{mode}",
                                            [("lg", 1 if mode == "lg" else 0)]) for mode in ("lg", "hg")),
    }
    log = ""
    for name, runs in decks.items():
        deck = f"{prefix}_{name}.sp"
        (folder / deck).write_text(deck_text(name, header, cells, instance, runs, osdi).replace(
            "wrdata model_sp_", f"wrdata {prefix}_sp_"))
        log += run_ngspice(folder, deck, f"{prefix}_{name}.log")

    results = {"printed": printed(log)}
    for mode in ("hg", "lg"):
        results[f"band_{mode}"] = s_band(folder / f"{prefix}_sp_{mode}.txt")
        results[f"s_{mode}"] = point(*results[f"band_{mode}"], f"{prefix}_sp_{mode}.txt")
        results[f"sweep_{mode}"] = sweep(folder, f"{prefix}_sweep_{mode}", SWEEP_DBM[mode], SWEEP_WINDOW)
    results["noise"] = noise_fit({name[len("inoise_"):]: number for name, number in results["printed"].items()
                                  if name.startswith("inoise_")})
    return results


def fit(core, l_in):
    parameters = {}
    for mode in ("hg", "lg"):
        two_port = fit_two_port(core[f"s_{mode}"], l_in)
        inputs, outputs = core[f"sweep_{mode}"]
        a3, _ = cubic_from_sweep(SWEEP_DBM[mode], inputs, outputs, two_port["a1"])
        parameters.update({f"{name}_{mode}": number for name, number in two_port.items()})
        parameters[f"a3_{mode}"] = a3
        current = core["printed"].get(f"idd_{mode}_a")
        if current is None or current <= 0:
            raise MeasureError(f"no supply current in {mode}")
        parameters[f"idd_{mode}"] = current
    rn, g_u, y_cor = correlation(*core["noise"])
    parameters.update({"rn": rn, "g_u": g_u, "g_cor": y_cor.real, "b_cor": y_cor.imag})
    reference_v, reference_a = core["printed"].get("iref_hg_v"), core["printed"].get("iref_hg_a")
    if not reference_v or not reference_a or reference_v <= 0 or reference_a <= 0:
        raise MeasureError("no iref operating point")
    parameters["r_iref"] = reference_v / reference_a
    return parameters


def two_tone(folder, header, cells, instance, levels, step, prefix, osdi=None):
    """Two-tone lines at rfout at every level, on the model or the core."""
    folder = Path(folder)
    runs = transient_runs(levels, TWO_TONE_SETTLE + TWO_TONE_WINDOW, step, prefix)
    (folder / f"{prefix}.sp").write_text(deck_text("twotone", header, cells, instance, runs, osdi))
    run_ngspice(folder, f"{prefix}.sp", f"{prefix}.log")
    rows = []
    for index, dbm in enumerate(levels):
        path = folder / f"{prefix}_{index}.txt"
        time, vectors = read_table(path)
        (load,) = require(vectors, ["v(rfout)"], path)
        fundamental, products = two_tone_lines(time, load, TONES, TWO_TONE_WINDOW)
        rows.append((dbm, fundamental, products))
    return rows


def fit_at_corner(folder, header, netlist):
    """Compiles the model, runs the served cells, fits the model card and
    writes it beside the compiled model. Returns the core's results, the
    parameters, and the paths of the card and of the compiled model."""
    folder = Path(folder)
    osdi = compile_model(folder)
    l_in = coil_inductance()
    (folder / "model_cells.spice").write_text(cells_text(netlist))
    core = run_decks(folder, header, folder / "model_cells.spice", CORE_INSTANCE, "core")
    parameters = fit(core, l_in)
    (folder / "lna_fit.spice").write_text(model_card(parameters))
    return core, parameters, folder / "lna_fit.spice", osdi


def output_dbm(amplitude, load=Z0):
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * load) / 1e-3)


def two_tone_powers(fundamental, products):
    """Output power of the weaker tone and of the stronger product, in dBm."""
    return output_dbm(np.min(np.abs(fundamental))), output_dbm(np.max(np.abs(products)))


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def measure(folder, header, netlist, settings):
    core, parameters, card, osdi = fit_at_corner(folder, header, netlist)
    model = run_decks(folder, header, card, MODEL_INSTANCE, "model", osdi)
    tones = two_tone(folder, header, card, MODEL_INSTANCE, TWO_TONE_DBM, TWO_TONE_STEP, "twotone", osdi)

    # S21 at 4.5 GHz
    figures = {}
    for mode in ("hg", "lg"):
        core_db = 20 * math.log10(abs(core[f"s_{mode}"][1, 0]))
        model_db = 20 * math.log10(abs(model[f"s_{mode}"][1, 0]))
        figures[f"s21_core_{mode}_db"] = core_db
        figures[f"s21_model_{mode}_db"] = model_db
        figures[f"s21_error_{mode}_db"] = abs(model_db - core_db)
        figures[f"s21_band_error_{mode}_db"] = band_error_db(core[f"band_{mode}"], model[f"band_{mode}"])

    # noise at 4.5 GHz, high gain
    for name, result in (("core", core), ("model", model)):
        f_min, rn, y_opt = result["noise"]
        figures[f"nfmin_{name}_db"] = 10 * math.log10(f_min)
        figures[f"rn_{name}_ohm"] = rn
        figures[f"nf50_{name}_db"] = 10 * math.log10(f_min + rn / (1 / Z0) * abs(1 / Z0 - y_opt) ** 2)

    # low-gain compression of the core and of the model; the sweep's lowest
    # level is held to the core's S21 as a check of the transient chain
    levels = SWEEP_DBM["lg"]
    core_gain = transducer_gain_db(levels, core["sweep_lg"][1])
    model_gain = transducer_gain_db(levels, model["sweep_lg"][1])
    figures["sweep_gain_error_lg_db"] = abs(core_gain[0] - figures["s21_core_lg_db"])
    if figures["sweep_gain_error_lg_db"] > 0.2:
        raise MeasureError(f"the sweep's small-signal gain is {figures['sweep_gain_error_lg_db']:.2f} dB off S21")
    write_table(folder / "compression_lg.txt", ["pin_dbm", "core_gain_db", "model_gain_db"],
                zip(levels, core_gain, model_gain))
    for name, gain in (("core", core_gain), ("model", model_gain)):
        try:
            figures[f"p1db_{name}_lg_dbm"] = compression_point(levels, gain)
        except MeasureError as error:
            print(f"model: p1db_{name}_lg_dbm not printed, {error}", file=sys.stderr)

    # two tones on the model
    write_table(folder / "twotone_lg.txt", ["pin_dbm", "fundamental_dbm", "im3_dbm"],
                [(dbm, *two_tone_powers(fundamental, products)) for dbm, fundamental, products in tones])
    at = TWO_TONE_DBM.index(IIP3_LEVEL_DBM)
    figures["iip3_lg_dbm"] = intercept(IIP3_LEVEL_DBM, tones[at][1], tones[at][2])
    below = tones[at - 1]
    slope = (output_dbm(np.max(np.abs(tones[at][2]))) - output_dbm(np.max(np.abs(below[2])))) / (IIP3_LEVEL_DBM - below[0])
    if not 2.8 <= slope <= 3.2:
        raise MeasureError(f"the third-order products grow {slope:.2f} dB/dB at {IIP3_LEVEL_DBM} dBm, not 3")
    figures["im3_slope_lg"] = slope
    figures["a3_lg"] = parameters["a3_lg"]
    figures["a3_hg"] = parameters["a3_hg"]
    return figures


def main():
    return command_bench("model", measure)


if __name__ == "__main__":
    sys.exit(main())
