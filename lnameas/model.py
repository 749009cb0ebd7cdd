# ==============================================================================
# model.py: Verilog-A model fitted from block runs, command bench
# ==============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .netlist import COIL, CORE, ROOT, TOP, cells_text, command_bench, logical_lines, run_ngspice, value
from .noiseparams import BOLTZMANN, T0, correlation, noise_parameters
from .wrdata import MeasureError, read_table, require

SOURCE = ROOT / "va/lna.va"
DECKS = {name: ROOT / f"benches/model_{name}.sp"
         for name in ("sp", "noise", "sweep", "twotone", "gain", "step", "follower", "stage_noise")}

FREQUENCY = 4.5e9
OMEGA = 2 * math.pi * FREQUENCY
# second frequency of the gain-stage runs, which parts CF + RF from Cmu
FREQUENCY_OTHER = 5.8e9
OMEGA_OTHER = 2 * math.pi * FREQUENCY_OTHER
Z0 = 50.0
LOAD_CAPACITANCE = 150e-15

# source impedances of the noise runs: name, resistance, reactance at 4.5 GHz
SOURCES = (("50_0", 50.0, 0.0), ("25_0", 25.0, 0.0), ("100_0", 100.0, 0.0),
           ("50_50", 50.0, 50.0), ("50_m50", 50.0, -50.0), ("25_25", 25.0, 25.0))
# a 1 F short makes .noise scatter by 1e-3 from run to run; 10 nF does not
NO_INDUCTANCE = 1e-15
NO_CAPACITANCE = 10e-9

# single-tone sweeps: available power of the 50 ohm source, each mode around
# its own compression point
SWEEP_DBM = {"lg": (-35.0, -30.0, -26.0, -22.0, -19.0, -16.0, -13.0, -10.0),
             "hg": (-45.0, -40.0, -36.0, -32.0, -29.0)}
SWEEP_STOP = 4.5e-9
# 4 ps is 55 points a period at 4.5 GHz; a 12 ns sweep at tt read the same
# IIP3 at 2 and 4 ps, in half the CPU time
SWEEP_STEP = 4e-12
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
# Ladder and wiring from the netlists
# ------------------------------------------------------------------------------

def coil_inductances(text=None):
    """L1 and L2, the ladder coils, from the top-level netlist."""
    found = {}
    for line in logical_lines(TOP.read_text() if text is None else text):
        words = line.split()
        name = words[0].lower()
        if name in ("xl1", "xl2"):
            settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "l" in settings:
                found[name[1:]] = value(settings["l"])
    if set(found) != {"l1", "l2"}:
        raise MeasureError("the top-level netlist lacks XL1 or XL2 with an inductance")
    return found["l1"], found["l2"]


def coil_q(text=None):
    """Q of the ladder coils at 4.5 GHz, from the coil's series-loss line."""
    match = re.search(r"^\.param\s+rs\s*=\s*\{.*\*\s*l\s*/\s*([\d.]+)\s*\}", COIL.read_text() if text is None else text,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError("coil.spice has no series loss of the form omega * l / Q")
    return float(match.group(1))


def served_core(netlist):
    """The body of the served lna_core."""
    match = re.search(r"^\s*\.subckt\s+lna_core\b[^\n]*\n(.*?)^\s*\.ends", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError("the served netlist holds no lna_core")
    return match.group(1)


def ladder_capacitor(netlist):
    """The line of the cap_cmim between rfin and vss in the served core."""
    found = []
    for line in logical_lines(served_core(netlist)):
        words = line.split()
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if nodes[-1:] == ["cap_cmim"] and sorted(nodes[:2]) == ["rfin", "vss"]:
            found.append(" ".join(word for word in words[1:] if "=" in word))
    if len(found) != 1:
        raise MeasureError(f"the served core has {len(found)} MIM capacitors from rfin to vss, expected one")
    return f"XC1 c1top 0 cap_cmim {found[0]}"


# served net names of the wiring nodes
WIRING_NETS = {"rfb": "rfb", "base": "base", "collector": "col", "emitter": "xfollow_emitter", "rfout": "rfout"}


def wiring(netlist):
    """Wiring capacitance of rfb, the base, the collector, the follower's
    emitter and rfout from the served extraction's capacitors, each summed
    over every other net, and the base-to-collector part on its own, which
    the stage sees across it."""
    total = {name: 0.0 for name in WIRING_NETS}
    coupling = 0.0
    count = 0
    for line in logical_lines(served_core(netlist)):
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        first, second = words[1].lower(), words[2].lower()
        capacitance = value(words[3])
        count += 1
        if {first, second} == {WIRING_NETS["base"], WIRING_NETS["collector"]}:
            coupling += capacitance
            continue
        for name, net in WIRING_NETS.items():
            if net in (first, second):
                total[name] += capacitance
    if count == 0:
        raise MeasureError("the served lna_core carries no wiring capacitors; is it the extraction?")
    return {f"{name}_wiring": capacitance for name, capacitance in total.items()} | {
        "base_collector_wiring": coupling}


LEAVES = ("lna_gain", "lna_step", "lna_follower", "lna_bias")
# left to the model, which carries it as emitter_wiring
MODEL_NETS = ("xfollow_emitter",)
# core nets driven by the bias cell
BIAS_NETS = ("bias", "nsink")


def leaf_instances(text=None):
    """Instance name of each leaf cell in lna_core, lower case."""
    found = {}
    for line in logical_lines(CORE.read_text() if text is None else text):
        words = line.split()
        if words[0][0].lower() == "x" and words[-1] in LEAVES:
            found[words[-1]] = words[0].lower()
    if set(found) != set(LEAVES):
        raise MeasureError("lna_core.spice does not place every leaf cell")
    return found


def block_cells(netlist):
    """The served leaf cells, each with the wiring of its own inner nets from
    the served extraction: between two inner nets of the same cell as it is,
    to anything else as to vss. The bias cell also takes that of the nets
    that it drives."""
    owners = {instance: cell for cell, instance in leaf_instances().items()}
    added = {cell: [] for cell in LEAVES}

    def owner(net):
        if net in BIAS_NETS:
            return "lna_bias", net
        instance, _, inner = net.partition("_")
        if instance in owners and inner and net not in MODEL_NETS:
            return owners[instance], inner
        return None, None

    for line in logical_lines(served_core(netlist)):
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        (first_cell, first), (second_cell, second) = owner(words[1].lower()), owner(words[2].lower())
        if first_cell and first_cell == second_cell:
            added[first_cell].append(f"Cwire{len(added[first_cell])} {first} {second} {words[3]}")
            continue
        for cell, net in ((first_cell, first), (second_cell, second)):
            if cell:
                added[cell].append(f"Cwire{len(added[cell])} {net} vss {words[3]}")
    text = []
    for cell in LEAVES:
        match = re.search(rf"^\s*\.subckt\s+{cell}\b.*?^\s*\.ends\b[^\n]*", netlist,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise MeasureError(f"the served netlist holds no {cell}")
        body, ends = match.group(0).rsplit("\n", 1)
        text.append("\n".join([body, *added[cell], ends]))
    return "* generated by lnameas.model: served leaf cells with their extracted wiring\n" + "\n\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------

MODES = ("hg", "lg")
# series resistance of an RFB branch that is only a capacitance
OPEN_SWITCH_OHM = 1.0

def series_rc(impedance, omega=OMEGA, name="impedance"):
    """Series resistance and capacitance that give this impedance."""
    if not np.isfinite(impedance) or impedance.real <= 0 or impedance.imag >= 0:
        raise MeasureError(f"{name} {impedance:.4g} ohm is not a resistor and a capacitor in series")
    return float(impedance.real), float(-1 / (omega * impedance.imag))


def parallel_gc(admittance, omega=OMEGA, name="admittance", negative=False):
    """Shunt conductance and capacitance that give this admittance; the
    conductance may be negative where negative is set."""
    if not np.isfinite(admittance) or (admittance.real < 0 and not negative) or admittance.imag < 0:
        raise MeasureError(f"{name} {admittance:.4g} S is not a conductance and a capacitor in parallel")
    return float(admittance.real), float(admittance.imag / omega)


def admittance_from_injections(voltages):
    """Y of a block from unit current injections: voltages[j] holds the node
    voltages for a unit current into node j."""
    impedance = np.array(voltages, dtype=complex).T
    if impedance.shape[0] != impedance.shape[1] or not np.all(np.isfinite(impedance)):
        raise MeasureError("the injection runs do not make a square impedance matrix")
    if np.linalg.cond(impedance) > 1e12:
        raise MeasureError("the injection runs make a singular impedance matrix")
    return np.linalg.inv(impedance)


def feedback_branch(y_feedback, y_other, omega, omega_other):
    """RF, CF and Q1's Cmu from the admittance across the stage at the fit
    frequency and at one other: RF + CF in series sets the conductance at
    both, G = CF^2 RF w^2 / (1 + CF^2 RF^2 w^2), and Cmu takes the rest of the
    susceptance at the fit frequency."""
    conductances = np.array([y_feedback.real, y_other.real])
    squares = np.array([omega, omega_other]) ** 2
    if np.any(conductances <= 0) or omega == omega_other:
        raise MeasureError("feedback_branch: the feedback shows no conductance at two frequencies")
    # G (1 + b w^2) = a w^2 with a = CF^2 RF and b = CF^2 RF^2
    a, b = np.linalg.solve(np.column_stack([squares, -conductances * squares]), conductances)
    if a <= 0 or b <= 0:
        raise MeasureError("feedback_branch: the conductance does not rise as RF + CF's would")
    rf = b / a
    cf = math.sqrt(a / rf)
    cmu = (y_feedback.imag - (1 / (rf + 1 / (1j * omega * cf))).imag) / omega
    if cmu < 0:
        raise MeasureError(f"feedback_branch: Cmu comes out at {cmu:.4g} F")
    return float(rf), float(cf), float(cmu)


def fit_gain_stage(y, rb_feed, y_other, omega=OMEGA, omega_other=OMEGA_OTHER):
    """The gain stage from its admittance matrices over (rfb, base, col) at the
    fit frequency and at one other, and RB from the operating point: Cb, Q1
    as rb, r_pi || c_pi, gm and Cmu, the feedback CF + RF, and the load RL
    with Q1's ccs."""
    y, y_other = np.asarray(y, dtype=complex), np.asarray(y_other, dtype=complex)
    if y.shape != (3, 3) or y_other.shape != (3, 3) or not (np.all(np.isfinite(y)) and np.all(np.isfinite(y_other))):
        raise MeasureError("fit_gain_stage: finite 3 x 3 admittance matrices are needed")
    if not rb_feed > 0:
        raise MeasureError(f"fit_gain_stage: RB of {rb_feed:.4g} ohm")
    rfb, base, col = range(3)

    y_cb = -y[rfb, base]
    y_forward = y[col, base] - y[base, col]
    y_device = y[base, base] + y[base, col] + y[rfb, base] - 1 / rb_feed
    y_load = y[col, col] + y[base, col]

    cb = y_cb.imag / omega
    rf, cf, cmu = feedback_branch(-y[base, col], -y_other[base, col], omega, omega_other)
    conductance, ccs = parallel_gc(y_load, omega, "the collector load")
    if cb <= 0 or conductance <= 0:
        raise MeasureError("fit_gain_stage: no Cb or no load conductance")

    # y_device = 1 / (rb + z_pi) and y_forward = gm z_pi y_device with gm real
    total = 1 / y_device
    ratio = y_forward / y_device
    if total.imag == 0:
        raise MeasureError("fit_gain_stage: the device input has no reactance")
    gm = ratio.imag / total.imag
    if gm <= 0:
        raise MeasureError(f"fit_gain_stage: gm comes out at {gm:.4g} S")
    rb = total.real - ratio.real / gm
    y_pi = gm / ratio
    if rb <= 0 or y_pi.real <= 0 or y_pi.imag < 0:
        raise MeasureError(f"fit_gain_stage: Q1 comes out as rb {rb:.4g} ohm, y_pi {y_pi:.4g} S")
    return {"cb": float(cb), "rb_feed": float(rb_feed), "gm": float(gm), "rb": float(rb),
            "r_pi": float(1 / y_pi.real), "c_pi": float(y_pi.imag / omega), "cmu": cmu, "rf": rf, "cf": cf,
            "rl": float(1 / conductance), "ccs": ccs}


def fit_step(y, mode, omega=OMEGA):
    """The step network in one mode from its admittance matrix over (base,
    col): the RFB branch and the RLS branch as series RC, each with its
    switch, and the shunt left at the base. The base shunt's conductance may
    come out negative, as the pi equivalent of the branch's bleeds to vss."""
    y = np.asarray(y, dtype=complex)
    if y.shape != (2, 2) or not np.all(np.isfinite(y)):
        raise MeasureError("fit_step: a finite 2 x 2 admittance matrix is needed")
    base, col = range(2)

    # With the switch off, the bleeds in the branch's middle give its
    # impedance a negative real part; the branch is then its capacitance
    # alone, which drops a few microsiemens across Q1.
    branch = -1 / y[base, col]
    if branch.real > 0:
        rfb, feedback_block = series_rc(branch, omega, f"the RFB branch ({mode})")
    elif -y[base, col].imag > 0:
        rfb, feedback_block = OPEN_SWITCH_OHM, float(-y[base, col].imag / omega)
    else:
        raise MeasureError(f"fit_step: the RFB branch ({mode}) is {branch:.4g} ohm")
    rls, step_block = series_rc(1 / (y[col, col] + y[base, col]), omega, f"the RLS branch ({mode})")
    shunt = y[base, base] + y[base, col]
    if shunt.imag < 0:
        raise MeasureError(f"fit_step: the shunt at the base ({mode}) is {shunt:.4g} S")
    return {f"rfb_{mode}": rfb, f"feedback_block_{mode}": feedback_block, f"rls_{mode}": rls,
            f"step_block_{mode}": step_block, f"step_base_conductance_{mode}": float(shunt.real),
            f"step_base_capacitance_{mode}": float(shunt.imag / omega)}


def mixer_load(omega=OMEGA):
    return 1 / Z0 + 1j * omega * LOAD_CAPACITANCE


def fit_follower(input_admittance, gain, output_impedance, rout, omega=OMEGA):
    """The follower from its run into the mixer load: the admittance that it
    puts on col and its gain from col to rfout, both with the load, the
    impedance of the follower alone at rfout with col held, and Rout at DC.
    The emitter is an open-circuit gain behind a resistance, then Cout."""
    if not rout > 0:
        raise MeasureError(f"fit_follower: Rout of {rout:.4g} ohm")
    # a follower into a capacitive load shows a negative input conductance
    conductance, capacitance = parallel_gc(complex(input_admittance), omega, "the follower's input", negative=True)
    branch = 1 / (1 / complex(output_impedance) - 1 / rout)
    emitter_resistance, cout = series_rc(branch, omega, "the follower's output branch")
    port = 1 / (1 / rout + mixer_load(omega))
    emitter_gain = abs(complex(gain) * (branch + port) / port)
    return {"follower_input_conductance": conductance, "follower_input_capacitance": capacitance,
            "emitter_gain": float(emitter_gain), "emitter_resistance": emitter_resistance, "cout": cout,
            "rout": float(rout)}


# ------------------------------------------------------------------------------
# The model's equations
# ------------------------------------------------------------------------------

def stage(parameters, mode, omega=OMEGA):
    """Base impedance and transimpedance (collector volts per ampere into the
    base) of the feedback stage with the step network in one mode, wiring and
    follower input included: the nodal equations of va/lna.va."""
    p, s = parameters, 1j * omega
    base, bint, fbmid, col, step_fb, step_load = range(6)
    y = np.zeros((6, 6), dtype=complex)

    def branch(first, second, admittance):
        y[first, first] += admittance
        if second is not None:
            y[second, second] += admittance
            y[first, second] -= admittance
            y[second, first] -= admittance

    branch(base, None, 1 / p["rb_feed"] + s * p["base_wiring"])
    branch(base, None, p[f"step_base_conductance_{mode}"] + s * p[f"step_base_capacitance_{mode}"])
    branch(base, bint, 1 / p["rb"])
    branch(bint, None, 1 / p["r_pi"] + s * p["c_pi"])
    y[col, bint] += p["gm"]
    branch(base, fbmid, 1 / p["rf"])
    branch(fbmid, col, s * p["cf"])
    branch(base, col, s * (p["cmu"] + p["base_collector_wiring"]))
    branch(col, None, 1 / p["rl"] + p["follower_input_conductance"])
    branch(col, None, s * (p["ccs"] + p["collector_wiring"] + p["follower_input_capacitance"]))
    branch(base, step_fb, 1 / p[f"rfb_{mode}"])
    branch(step_fb, col, s * p[f"feedback_block_{mode}"])
    branch(col, step_load, 1 / p[f"rls_{mode}"])
    branch(step_load, None, s * p[f"step_block_{mode}"])

    current = np.zeros(6, dtype=complex)
    current[base] = 1.0
    voltage = np.linalg.solve(y, current)
    return voltage[base], voltage[col]


def input_rc(parameters, mode, omega=OMEGA):
    """R_in and C_in at rfb, Cb included, in one mode."""
    z_base, _ = stage(parameters, mode, omega)
    return series_rc(1 / (1j * omega * parameters["cb"]) + z_base, omega, f"the stage's input ({mode})")


def coil(inductance, q, omega, frequency=FREQUENCY):
    return 1j * omega * inductance + 2 * math.pi * frequency * inductance / q


def model_response(parameters, mode, omega=OMEGA):
    """S11, S21, and collector volts per volt at rfin, of the model with 50 ohm
    ports and the 150 fF at rfout, at one frequency."""
    p, s = parameters, 1j * omega
    z_stage = p[f"r_in_{mode}"] + 1 / (s * p[f"c_in_{mode}"])
    z_rfb = 1 / (1 / z_stage + s * p["rfb_wiring"])
    z_after_l2 = coil(p["l2"], p["coil_q"], omega) + z_rfb
    y_rfin = 1 / coil(p["l1"], p["coil_q"], omega) + s * p["c1"] + 1 / z_after_l2
    s11 = (1 - Z0 * y_rfin) / (1 + Z0 * y_rfin)
    v_rfin = 1 / (1 + Z0 * y_rfin)
    _, transimpedance = stage(parameters, mode, omega)
    v_col = transimpedance * v_rfin / z_after_l2 * z_rfb / z_stage

    y_port = 1 / p["rout"] + s * p["rfout_wiring"] + mixer_load(omega)
    y_coupled = s * p["cout"] * y_port / (s * p["cout"] + y_port)
    v_emitter = p["emitter_gain"] * v_col / p["emitter_resistance"] / (
        1 / p["emitter_resistance"] + s * p["emitter_wiring"] + y_coupled)
    v_rfout = v_emitter * s * p["cout"] / (s * p["cout"] + y_port)
    return s11, 2 * v_rfout, v_col / v_rfin


def cubic_at_collector(kappa, sign, collector_gain):
    """a3 of the cubic at col from the sweep's kappa, which is referred to the
    amplitude at rfin: the collector swings |collector_gain| times as far.
    Its size is |kappa|, which sets the third-order products, and its sign is
    that of the core's gain across the sweep (sweep_kappa)."""
    if not np.isfinite(kappa) or not np.isfinite(collector_gain) or collector_gain == 0:
        raise MeasureError("cubic_at_collector: no kappa or no collector gain")
    if sign not in (-1.0, 1.0):
        raise MeasureError(f"cubic_at_collector: sign {sign!r} is not -1 or +1")
    return 4 / 3 * abs(kappa) * sign / abs(collector_gain) ** 2


def s21_error_db(core_s, model_s):
    """Difference of |S21| in dB between a core and a model at one point."""
    core_s, model_s = np.asarray(core_s, dtype=complex), np.asarray(model_s, dtype=complex)
    if core_s.shape != (2, 2) or model_s.shape != (2, 2):
        raise MeasureError("s21_error_db: two 2 x 2 S-matrices are needed")
    if not (np.all(np.isfinite(core_s)) and np.all(np.isfinite(model_s))) or core_s[1, 0] == 0 or model_s[1, 0] == 0:
        raise MeasureError("s21_error_db: an S21 is zero or not finite")
    return float(abs(20 * math.log10(abs(model_s[1, 0]) / abs(core_s[1, 0]))))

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
INJECTIONS = ("rfb", "base", "col")
# the follower's load hangs behind it in model_follower.sp
BLOCKING_CAPACITANCE = 10e-9
# ngspice's ac lin of two points gives one, so a third point is run and unused
GAIN_POINTS = (2 * FREQUENCY - FREQUENCY_OTHER, FREQUENCY, FREQUENCY_OTHER)


def noise_runs(output="rfout", prefix="inoise", sources=SOURCES, settings=()):
    blocks = []
    for name, resistance, reactance in sources:
        inductance, capacitance, _ = source_impedance(resistance, reactance)
        lines = [f"alterparam {setting} = {number}" for setting, number in settings]
        lines += [
            f"alterparam rs = {resistance:.6g}",
            f"alterparam ls = {inductance:.6g}",
            f"alterparam cs = {capacitance:.6g}",
            "reset",
            f"noise v({output}) Vsrc lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
            "let inoise = mean(inoise_spectrum)",
            f'echo "{prefix}_{name} = $&inoise"',
        ]
        blocks.append("\n".join(lines))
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


def ac_run(settings, table, vectors, points=(FREQUENCY,)):
    """One AC run, at the fit frequency or at points evenly spaced about it."""
    lines = [f"alterparam {name} = {number}" for name, number in settings]
    lines += ["reset", f"ac lin {len(points)} {min(points):.6g} {max(points):.6g}", f"wrdata {table} {' '.join(vectors)}"]
    return "\n".join(lines)


def gain_runs():
    return "\n\n".join(ac_run([(f"inj_{node}", 1 if node == driven else 0) for node in INJECTIONS],
                              f"gain_{driven}.txt", ["v(rfb)", "v(base)", "v(col)", "i(vc1)"], GAIN_POINTS)
                       for driven in INJECTIONS)


def step_runs():
    blocks = []
    for mode in MODES:
        blocks.append("\n".join([f"alterparam lg = {1 if mode == 'lg' else 0}", "alterparam ac_base = 0",
                                 "alterparam ac_col = 0", "reset", "op", "let idd_step = -i(vdd)",
                                 f'echo "idd_step_{mode}_a = $&idd_step"']))
        for driven in ("base", "col"):
            blocks.append(ac_run([("ac_base", int(driven == "base")), ("ac_col", int(driven == "col"))],
                                 f"step_{mode}_{driven}.txt", ["i(vbase)", "i(vcol)"]))
    return "\n\n".join(blocks)


def follower_runs():
    return "\n\n".join([ac_run([("ac_col", 1), ("ac_out", 0)], "follower_col.txt", ["v(rfout)", "i(vcol)"]),
                        ac_run([("ac_col", 0), ("ac_out", 1)], "follower_out.txt", ["v(rfout)"])])


def deck_text(name, header, cells, instance=None, runs="", osdi=None, operating_point=None):
    """A bench deck with the served cells (or the model card), the DUT where
    the deck has one, and the runs."""
    title, body = DECKS[name].read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    if instance is not None:
        body, count = re.subn(r"^DUT rfin rfout vdd 0 en lowgain iref$", instance, body, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"model_{name}.sp has {count} DUT lines, expected one")
    if operating_point is not None:
        lines = "\n".join(f".param {node} = {number:.9g}" for node, number in operating_point.items())
        body = re.sub(r"^OPERATING_POINT$", lambda _: lines, body, flags=re.MULTILINE)
    for placeholder in ("SOURCES", "LEVELS", "RUNS"):
        body = re.sub(rf"^{placeholder}$", lambda _: runs, body, flags=re.MULTILINE)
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


def needed(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def s_band(path):
    """Frequencies and 2 x 2 S-matrices of a wrdata table."""
    frequency, vectors = read_table(path)
    s11, s12, s21, s22 = require(vectors, ["s_1_1", "s_1_2", "s_2_1", "s_2_2"], path)
    return frequency, np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)


def frequency_index(scale, source, frequency=FREQUENCY):
    """Index of one frequency, which must be a point of the table."""
    match = np.nonzero(np.isclose(scale, frequency, rtol=1e-9, atol=0))[0]
    if len(match) != 1:
        raise MeasureError(f"{source}: no point at {frequency:g} Hz")
    return match[0]


def point(scale, s, source, frequency=FREQUENCY):
    """The S-matrix at one frequency, which must be a point of the band."""
    return s[frequency_index(scale, source, frequency)]


def s_matrix(path, frequency=FREQUENCY):
    """The S-matrix at one frequency of a wrdata table."""
    return point(*s_band(path), path, frequency)


def band_error_db(core_band, model_band):
    """Largest difference of |S21| in dB between two bands over their points."""
    (core_frequency, core), (model_frequency, model) = core_band, model_band
    if core_frequency.shape != model_frequency.shape or not np.allclose(core_frequency, model_frequency, rtol=1e-9):
        raise MeasureError("the core's and the model's S-parameters have different frequencies")
    return float(np.max(np.abs(20 * np.log10(np.abs(model[:, 1, 0]) / np.abs(core[:, 1, 0])))))


def ac_point(path, names, frequency=FREQUENCY):
    """Complex vectors of an AC table at one of its frequencies."""
    scale, vectors = read_table(path)
    index = frequency_index(scale, path, frequency)
    return [complex(column[index]) for column in require(vectors, names, path)]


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


def sweep_kappa(levels, inputs, outputs):
    """kappa from the levels within 1 dB of the small-signal gain, and the
    sign of the gain's change across those levels: -1 where the gain at the
    highest of them lies below the gain at the lowest, else +1. The model's
    cubic is real and holds no AM-PM. Where kappa is mostly imaginary (a step
    switch half closed), its real part can be positive while the magnitude
    falls, and a cubic with that sign would expand where the core compresses."""
    gain = transducer_gain_db(levels, outputs)
    linear = gain >= gain[0] - 1.0
    if np.count_nonzero(linear) < 3:
        raise MeasureError("fewer than three sweep levels lie within 1 dB of the small-signal gain")
    kappa, _ = cubic_ratio(np.abs(inputs[linear]), (outputs / inputs)[linear])
    return kappa, (-1.0 if gain[linear][-1] < gain[0] else 1.0)


def noise_figure_db(inoise, resistance=Z0):
    """Noise figure from the input-referred noise of a noiseless source."""
    if not inoise > 0:
        raise MeasureError(f"input-referred noise of {inoise:.4g} V/rtHz")
    return 10 * math.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * resistance))


def model_card(parameters):
    lines = [".model lna_fit lna", f"+ frequency = {FREQUENCY:.6g}"]
    lines += [f"+ {name} = {number:.8g}" for name, number in parameters.items() if name in CARD]
    return "* generated by lnameas.model: the model fitted at this corner\n" + "\n".join(lines) + "\n"


def compile_model(folder):
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(Path(folder) / "lna.osdi")],
                            capture_output=True, text=True)
    (Path(folder) / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (Path(folder) / "lna.osdi").is_file():
        raise MeasureError(f"openvaf failed, see {Path(folder) / 'openvaf.log'}")
    return Path(folder) / "lna.osdi"


def card_parameters(source=SOURCE):
    """Names of the model's parameters in va/lna.va."""
    return set(re.findall(r"^\s*parameter\s+real\s+(\w+)", Path(source).read_text(), re.MULTILINE))


CARD = card_parameters()


def write_table(path, header, rows):
    text = " ".join(header) + "\n" + "\n".join(" ".join(f"{number:.6f}" for number in row) for row in rows) + "\n"
    Path(path).write_text(text)


def run_deck(folder, name, text):
    (Path(folder) / f"{name}.sp").write_text(text)
    return run_ngspice(folder, f"{name}.sp", f"{name}.log")


# ------------------------------------------------------------------------------
# Block runs and fit
# ------------------------------------------------------------------------------

def run_blocks(folder, header, netlist):
    """The gain stage with the bias, the step network and the follower at the
    stage's operating point, and the stage's noise in both modes."""
    folder = Path(folder)
    cells = folder / "block_cells.spice"
    cells.write_text(block_cells(netlist))
    gain = run_deck(folder, "block_gain",
                    deck_text("gain", header, cells, runs=gain_runs()).replace("C1_LINE", ladder_capacitor(netlist)))
    operating = printed(gain)
    v_base, v_col, v_nsink = needed(operating, ["v_base", "v_col", "v_nsink"], "block_gain")
    point_voltages = {"v_base": v_base, "v_col": v_col, "v_nsink": v_nsink}
    step = run_deck(folder, "block_step", deck_text("step", header, cells, runs=step_runs(),
                                                     operating_point=point_voltages))
    follower = run_deck(folder, "block_follower", deck_text("follower", header, cells, runs=follower_runs(),
                                                             operating_point=point_voltages))
    noise = run_deck(folder, "block_noise", deck_text("stage_noise", header, cells, runs="\n\n".join(
        noise_runs("col", f"inoise_{mode}", settings=[("lg", int(mode == "lg"))]) for mode in MODES)))
    return {"gain": operating, "step": printed(step), "follower": printed(follower), "noise": printed(noise)}


def fit_blocks(folder, runs, l1, l2, q, wires):
    """The model's parameters from the block runs, the coils and the wiring."""
    folder = Path(folder)
    operating = runs["gain"]
    rb_current, v_bias, v_base, idd_gain = needed(operating, ["rb_current_a", "v_bias", "v_base", "idd_gain_a"],
                                                  "block_gain")
    if not rb_current > 0:
        raise MeasureError(f"block_gain: no base current through RB ({rb_current:.4g} A)")
    voltages, others, c1_current = [], [], None
    for driven in INJECTIONS:
        rfb, base, col, c1_current = ac_point(folder / f"gain_{driven}.txt", ["v(rfb)", "v(base)", "v(col)", "i(vc1)"])
        voltages.append([rfb, base, col])
        others.append(ac_point(folder / f"gain_{driven}.txt", ["v(rfb)", "v(base)", "v(col)"], FREQUENCY_OTHER))
    parameters = {"l1": l1, "l2": l2, "coil_q": q, "c1": -c1_current.imag / OMEGA}
    if not parameters["c1"] > 0:
        raise MeasureError("block_gain: C1 reads no capacitance")
    parameters.update(fit_gain_stage(admittance_from_injections(voltages), (v_bias - v_base) / rb_current,
                                     admittance_from_injections(others)))

    for mode in MODES:
        rows = [ac_point(folder / f"step_{mode}_{driven}.txt", ["i(vbase)", "i(vcol)"]) for driven in ("base", "col")]
        # a source's current flows into its + node, out of the block
        parameters.update(fit_step(-np.array(rows).T, mode))

    v_rfout, i_col = ac_point(folder / "follower_col.txt", ["v(rfout)", "i(vcol)"])
    (z_out,) = ac_point(folder / "follower_out.txt", ["v(rfout)"])
    idd_follower, rout = needed(runs["follower"], ["idd_follower_a", "rout_ohm"], "block_follower")
    blocked_load = 1 / (Z0 + 1 / (1j * OMEGA * BLOCKING_CAPACITANCE))
    output_impedance = 1 / (1 / z_out - blocked_load - 1j * OMEGA * LOAD_CAPACITANCE)
    parameters.update(fit_follower(-i_col, v_rfout, output_impedance, rout))
    parameters.update(wires)

    for mode in MODES:
        parameters[f"r_in_{mode}"], parameters[f"c_in_{mode}"] = input_rc(parameters, mode)
        prefix = f"inoise_{mode}_"
        rn, g_u, y_cor = correlation(*noise_fit({name[len(prefix):]: number for name, number in runs["noise"].items()
                                                  if name.startswith(prefix)}))
        parameters.update({f"rn_{mode}": rn, f"g_u_{mode}": g_u, f"g_cor_{mode}": y_cor.real,
                           f"b_cor_{mode}": y_cor.imag})
        (idd_step,) = needed(runs["step"], [f"idd_step_{mode}_a"], "block_step")
        parameters[f"idd_{mode}"] = idd_gain + idd_step + idd_follower
    reference_v, reference_a = needed(operating, ["iref_v", "iref_a"], "block_gain")
    if not (reference_v > 0 and reference_a > 0):
        raise MeasureError("block_gain: no iref operating point")
    parameters["r_iref"] = reference_v / reference_a
    return parameters


def fit_at_corner(folder, header, netlist):
    """Compiles the model, runs the blocks and the core's single-tone sweeps,
    fits the model card and writes it beside the compiled model. Returns the
    parameters, the core's sweeps, and the paths of the card and of the
    compiled model."""
    folder = Path(folder)
    osdi = compile_model(folder)
    (folder / "model_cells.spice").write_text(cells_text(netlist))
    cells = folder / "model_cells.spice"
    parameters = fit_blocks(folder, run_blocks(folder, header, netlist), *coil_inductances(), coil_q(),
                            wiring(netlist))

    runs = "\n\n".join(transient_runs(SWEEP_DBM[mode], SWEEP_STOP, SWEEP_STEP, f"core_sweep_{mode}",
                                      [("lg", int(mode == "lg"))]) for mode in MODES[::-1])
    run_deck(folder, "core_sweep", deck_text("sweep", header, cells, CORE_INSTANCE, runs))
    sweeps = {}
    for mode in MODES:
        sweeps[mode] = sweep(folder, f"core_sweep_{mode}", SWEEP_DBM[mode], SWEEP_WINDOW)
        _, _, collector_gain = model_response(parameters, mode)
        parameters[f"a3_{mode}"] = cubic_at_collector(*sweep_kappa(SWEEP_DBM[mode], *sweeps[mode]), collector_gain)
    (folder / "lna_fit.spice").write_text(model_card(parameters))
    return parameters, sweeps, folder / "lna_fit.spice", osdi


def two_tone(folder, header, cells, instance, levels, step, prefix, osdi=None):
    """Two-tone lines at rfout at every level, on the model or the core."""
    folder = Path(folder)
    runs = transient_runs(levels, TWO_TONE_SETTLE + TWO_TONE_WINDOW, step, prefix)
    run_deck(folder, prefix, deck_text("twotone", header, cells, instance, runs, osdi))
    rows = []
    for index, dbm in enumerate(levels):
        path = folder / f"{prefix}_{index}.txt"
        time, vectors = read_table(path)
        (load,) = require(vectors, ["v(rfout)"], path)
        fundamental, products = two_tone_lines(time, load, TONES, TWO_TONE_WINDOW)
        rows.append((dbm, fundamental, products))
    return rows


def output_dbm(amplitude, load=Z0):
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * load) / 1e-3)


def two_tone_powers(fundamental, products):
    """Output power of the weaker tone and of the stronger product, in dBm."""
    return output_dbm(np.min(np.abs(fundamental))), output_dbm(np.max(np.abs(products)))


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

# fitted values printed beside the figures: parameter, figure, scale
SHOWN = (("r_in_hg", "fit_r_in_hg", 1.0), ("c_in_hg", "fit_c_in_hg_pf", 1e12), ("r_in_lg", "fit_r_in_lg", 1.0),
         ("c_in_lg", "fit_c_in_lg_pf", 1e12), ("gm", "fit_gm_ms", 1e3), ("rl", "fit_rl", 1.0), ("rf", "fit_rf", 1.0),
         ("cf", "fit_cf_ff", 1e15), ("cmu", "fit_cmu_ff", 1e15), ("emitter_gain", "fit_emitter_gain", 1.0),
         ("base_wiring", "fit_base_wiring_ff", 1e15), ("collector_wiring", "fit_collector_wiring_ff", 1e15),
         ("emitter_wiring", "fit_emitter_wiring_ff", 1e15), ("a3_hg", "fit_a3_hg", 1.0), ("a3_lg", "fit_a3_lg", 1.0))


def run_references(folder, header, cells, instance, prefix, osdi=None):
    """S-parameters of both modes and the noise at 50 ohm, high gain."""
    sp = run_deck(folder, f"{prefix}_sp", deck_text("sp", header, cells, instance, osdi=osdi).replace(
        "wrdata model_sp_", f"wrdata {prefix}_sp_"))
    noise = run_deck(folder, f"{prefix}_noise", deck_text("noise", header, cells, instance,
                                                           noise_runs(sources=SOURCES[:1]), osdi))
    results = {"printed": printed(sp)}
    for mode in MODES:
        results[f"band_{mode}"] = s_band(Path(folder) / f"{prefix}_sp_{mode}.txt")
        results[f"s_{mode}"] = point(*results[f"band_{mode}"], f"{prefix}_sp_{mode}.txt")
    (inoise,) = needed(printed(noise), [f"inoise_{SOURCES[0][0]}"], f"{prefix}_noise")
    results["nf50"] = noise_figure_db(inoise, SOURCES[0][1])
    return results


def measure(folder, header, netlist, settings):
    folder = Path(folder)
    parameters, sweeps, card, osdi = fit_at_corner(folder, header, netlist)
    cells = folder / "model_cells.spice"
    core = run_references(folder, header, cells, CORE_INSTANCE, "core")
    model = run_references(folder, header, card, MODEL_INSTANCE, "model", osdi)
    run_deck(folder, "model_sweep", deck_text("sweep", header, card, MODEL_INSTANCE, transient_runs(
        SWEEP_DBM["lg"], SWEEP_STOP, SWEEP_STEP, "model_sweep_lg", [("lg", 1)]), osdi))
    tones = two_tone(folder, header, card, MODEL_INSTANCE, TWO_TONE_DBM, TWO_TONE_STEP, "twotone", osdi)

    # S21 at 4.5 GHz and over the band
    figures = {}
    for mode in MODES:
        figures[f"s21_core_{mode}_db"] = 20 * math.log10(abs(core[f"s_{mode}"][1, 0]))
        figures[f"s21_model_{mode}_db"] = 20 * math.log10(abs(model[f"s_{mode}"][1, 0]))
        figures[f"s21_error_{mode}_db"] = s21_error_db(core[f"s_{mode}"], model[f"s_{mode}"])
        figures[f"s21_band_error_{mode}_db"] = band_error_db(core[f"band_{mode}"], model[f"band_{mode}"])

    # noise figure at 4.5 GHz, 50 ohm, high gain
    figures["nf50_core_db"] = core["nf50"]
    figures["nf50_model_db"] = model["nf50"]
    figures["nf50_error_db"] = abs(model["nf50"] - core["nf50"])

    # low-gain compression of the core and of the model; the sweep's lowest
    # level is held to the core's S21 as a check of the transient chain
    levels = SWEEP_DBM["lg"]
    core_gain = transducer_gain_db(levels, sweeps["lg"][1])
    model_gain = transducer_gain_db(levels, sweep(folder, "model_sweep_lg", levels, SWEEP_WINDOW)[1])
    figures["sweep_gain_error_lg_db"] = abs(core_gain[0] - figures["s21_core_lg_db"])
    if figures["sweep_gain_error_lg_db"] > 0.2:
        raise MeasureError(f"the sweep's small-signal gain is {figures['sweep_gain_error_lg_db']:.2f} dB off S21")
    write_table(folder / "compression_lg.txt", ["pin_dbm", "core_gain_db", "model_gain_db"],
                zip(levels, core_gain, model_gain))
    for name, gain in (("core", core_gain), ("model", model_gain)):
        figures[f"p1db_{name}_lg_dbm"] = compression_point(levels, gain)

    # two tones on the model
    write_table(folder / "twotone_lg.txt", ["pin_dbm", "fundamental_dbm", "im3_dbm"],
                [(dbm, *two_tone_powers(fundamental, products)) for dbm, fundamental, products in tones])
    at = TWO_TONE_DBM.index(IIP3_LEVEL_DBM)
    figures["iip3_lg_dbm"] = intercept(IIP3_LEVEL_DBM, tones[at][1], tones[at][2])
    below = tones[at - 1]
    slope = (two_tone_powers(*tones[at][1:])[1] - two_tone_powers(*below[1:])[1]) / (IIP3_LEVEL_DBM - below[0])
    if not 2.8 <= slope <= 3.2:
        raise MeasureError(f"the third-order products grow {slope:.2f} dB/dB at {IIP3_LEVEL_DBM} dBm, not 3")
    figures["im3_slope_lg"] = slope

    # supply current and fitted parameters
    for mode in MODES:
        figures[f"idd_core_{mode}_ma"] = 1e3 * needed(core["printed"], [f"idd_{mode}_a"], "core_sp")[0]
        figures[f"idd_model_{mode}_ma"] = 1e3 * parameters[f"idd_{mode}"]
    for name, figure, scale in SHOWN:
        figures[figure] = parameters[name] * scale
    return figures


def main():
    return command_bench("model", measure)


if __name__ == "__main__":
    sys.exit(main())
