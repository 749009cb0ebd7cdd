# ==============================================================================
# touchstone.py: S- and noise-parameter views, command bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import skrf

from .netlist import ROOT, cells_text, command_bench, run_ngspice, served_core_extracted
from .noiseparams import BOLTZMANN, T0, noise_factor, noise_parameters, reflection
from .sparams import network_from_table
from .wrdata import MeasureError, read_table, require

FIXTURE = ROOT / "benches/fixture.spice"
Z0 = 50.0

# 0.1 GHz steps, so 4.5 GHz is point 44
GRID = "lin 200 0.1e9 20e9"
POINTS = 200
START_HZ = 0.1e9
STOP_HZ = 20e9

MODES = {"hg": 0, "lg": 1}
MODE_NAMES = {"hg": "high gain (lowgain low)", "lg": "low gain (lowgain high)"}

# Source impedances of the noise runs: resistance, series inductance, series
# capacitance. Each L and C reaches 15 to 150 ohm of reactance over one decade,
# so every frequency has a source on each side of the real axis. The low
# resistances follow the optimum, which falls to a few ohm above 12 GHz. The
# 1 fH and 10 nF stand for a short, and their reactance is kept in the fit. A
# 1 F short made the noise factors scatter by 1e-3 from point to point,
# because its admittance swamps the matrix.
SHORT_L = 1e-15
SHORT_C = 10e-9
SOURCES = (
    (50.0,  SHORT_L, SHORT_C),
    (25.0,  SHORT_L, SHORT_C),
    (100.0, SHORT_L, SHORT_C),
    (10.0,  SHORT_L, SHORT_C),
    (50.0,  24e-9,   SHORT_C),
    (50.0,  2.4e-9,  SHORT_C),
    (50.0,  0.24e-9, SHORT_C),
    (50.0,  SHORT_L, 10.6e-12),
    (50.0,  SHORT_L, 1.06e-12),
    (50.0,  SHORT_L, 0.106e-12),
    (10.0,  2.4e-9,  SHORT_C),
    (10.0,  0.24e-9, SHORT_C),
    (10.0,  SHORT_L, 10.6e-12),
    (3.0,   0.15e-9, SHORT_C),
    (1.0,   0.15e-9, SHORT_C),
)

# Sources above this magnitude are left out of the fit at that frequency:
# their noise factors run into the thousands and ngspice's input noise loses
# digits there.
LARGEST_SOURCE_OHM = 500.0

# a linear two-port meets F = Fmin + Rn/Gs |Ys - Yopt|^2 exactly, so a larger
# residual means a source impedance or table went wrong
LARGEST_RESIDUAL = 1e-4


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

CONTROL_PINS = """\
* control pins through 1 kohm
Ven       ens 0       {{vdd}}
Ren       ens en      1k
Vlowgain  lgs 0       {{{lowgain} * vdd}}
Rlowgain  lgs lowgain 1k
"""


def sp_deck(header, cells, mode):
    return f"""touchstone: S-parameters of the LNA, {MODE_NAMES[mode]}
.include {header}
.include {cells}
.include {FIXTURE}

{CONTROL_PINS.format(lowgain=MODES[mode])}
* ports are the terminations, no mixer load
Vin  rfin  0 dc 0 ac 1 portnum 1 z0 {Z0:g}
Vout rfout 0 dc 0 ac 0 portnum 2 z0 {Z0:g}

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
set wr_singlescale
set wr_vecnames
sp {GRID} 0
wrdata touchstone_sp_{mode}.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
"""


def noise_deck(header, cells, mode, sources=SOURCES):
    # every noise run leaves two plots, the spectrum first, so run k's spectrum
    # is noise(2k+1); a wrong plot repeats a table and fails the residual check
    runs = []
    for index, (resistance, inductance, capacitance) in enumerate(sources):
        if index:
            runs += [f"alterparam rs = {resistance:.6g}", f"alterparam ls = {inductance:.6g}",
                     f"alterparam cs = {capacitance:.6g}", "reset"]
        runs += [f"noise v(rfout) Vsrc {GRID}", f"setplot noise{2 * index + 1}",
                 f"wrdata touchstone_noise_{mode}_{index}.txt inoise_spectrum", ""]
    resistance, inductance, capacitance = sources[0]
    control = "\n".join(runs)
    return f"""touchstone: input noise of the LNA at several source impedances, {MODE_NAMES[mode]}
.include {header}
.include {cells}
.include {FIXTURE}

.param rs = {resistance:.6g}
.param ls = {inductance:.6g}
.param cs = {capacitance:.6g}

{CONTROL_PINS.format(lowgain=MODES[mode])}
* Source resistor and load are noiseless: the source's own 4kT0 Rs is added
* in the noise factor, and the load's noise is no part of the two-port.
Vsrc  src   0     dc 0 ac 1
Rsrc  src   srcl  {{rs}} noisy=0
Lsrc  srcl  srcc  {{ls}}
Csrc  srcc  rfin  {{cs}}
Rload rfout 0     {Z0:g} noisy=0

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Noise factors and noise parameters
# ------------------------------------------------------------------------------

def source_impedance(frequency, resistance, inductance, capacitance):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return resistance + 1j * (omega * inductance - 1 / (omega * capacitance))


def same_grid(frequency, reference, what):
    if len(frequency) != len(reference) or not np.allclose(frequency, reference, rtol=1e-9, atol=0):
        raise MeasureError(f"{what}: frequency grid differs from the S-parameter run")


def read_noise_factors(folder, mode, frequency, sources=SOURCES):
    """Source admittances and noise factors, one row for each source."""
    admittances, factors = [], []
    for index, (resistance, inductance, capacitance) in enumerate(sources):
        path = Path(folder) / f"touchstone_noise_{mode}_{index}.txt"
        noise_frequency, vectors = read_table(path)
        same_grid(noise_frequency, frequency, path.name)
        (input_noise,) = require(vectors, ["inoise_spectrum"], path)
        if np.any(input_noise <= 0):
            raise MeasureError(f"{path.name}: input noise is not positive")
        impedance = source_impedance(frequency, resistance, inductance, capacitance)
        admittances.append(1 / impedance)
        factors.append(1 + input_noise ** 2 / (4 * BOLTZMANN * T0 * impedance.real))
    return np.array(admittances), np.array(factors)


def fit_noise_parameters(frequency, admittances, factors):
    """Fmin, Rn and Yopt at each frequency; any failed or poor fit raises."""
    f_min, rn, y_opt = [], [], []
    for point, hertz in enumerate(frequency):
        used = np.abs(1 / admittances[:, point]) <= LARGEST_SOURCE_OHM
        try:
            found = noise_parameters(admittances[used, point], factors[used, point])
        except MeasureError as error:
            raise MeasureError(f"at {hertz / 1e9:.4g} GHz: {error}") from None
        residual = np.max(np.abs(noise_factor(*found, admittances[used, point]) / factors[used, point] - 1))
        if residual > LARGEST_RESIDUAL:
            raise MeasureError(f"at {hertz / 1e9:.4g} GHz: the fit misses a noise factor by {residual:.2g}")
        f_min.append(found[0])
        rn.append(found[1])
        y_opt.append(found[2])
    return np.array(f_min), np.array(rn), np.array(y_opt)


# ------------------------------------------------------------------------------
# Touchstone files
# ------------------------------------------------------------------------------

def write_touchstone(path, network, f_min, rn, y_opt, comments, z0=Z0):
    """Touchstone 1.1 two-port file, real and imaginary parts, with the noise
    parameter block after the network data."""
    frequency = network.f
    s = network.s
    f_min, rn, y_opt = (np.asarray(value) for value in (f_min, rn, y_opt))
    if s.shape != (len(frequency), 2, 2):
        raise MeasureError("write_touchstone: the network is not a two-port")
    if any(len(value) != len(frequency) for value in (f_min, rn, y_opt)):
        raise MeasureError("write_touchstone: noise parameters and S-parameters differ in length")
    if not all(np.all(np.isfinite(value)) for value in (frequency, s, f_min, rn, y_opt)):
        raise MeasureError("write_touchstone: non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("write_touchstone: frequency is not positive and increasing")
    if np.any(f_min < 1) or np.any(rn <= 0):
        raise MeasureError("write_touchstone: Fmin below 1 or Rn not positive")

    lines = [f"! {line}" for line in comments]
    lines.append(f"# Hz S RI R {z0:g}")
    lines.append("! frequency  S11 (re im)  S21 (re im)  S12 (re im)  S22 (re im)")
    for hertz, matrix in zip(frequency, s):
        # Touchstone 1.1 orders a two-port's data S11 S21 S12 S22
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f"{hertz:.6e} " + " ".join(f"{value.real: .9e} {value.imag: .9e}" for value in values))

    gamma = reflection(y_opt, z0)
    lines.append("! frequency  NFmin (dB)  |Gamma_opt|  angle of Gamma_opt (deg)  Rn / "
                 f"{z0:g} ohm")
    for hertz, factor, optimum, resistance in zip(frequency, f_min, gamma, rn):
        lines.append(f"{hertz:.6e} {10 * np.log10(factor): .6e} {abs(optimum): .6e} "
                     f"{np.degrees(np.angle(optimum)): .6e} {resistance / z0: .6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_touchstone(path):
    """A written view read back by scikit-rf, which must find the noise block."""
    network = skrf.Network(str(path))
    if not network.noisy:
        raise MeasureError(f"{path}: no noise parameters")
    return network


# ------------------------------------------------------------------------------
# One gain mode
# ------------------------------------------------------------------------------

def measure_mode(folder, header, cells, mode, sources=SOURCES):
    """Runs the S-parameter and noise decks of one mode and returns the network
    with Fmin, Rn and Yopt on its grid."""
    folder = Path(folder)
    (folder / f"touchstone_sp_{mode}.sp").write_text(sp_deck(header, cells, mode))
    run_ngspice(folder, f"touchstone_sp_{mode}.sp", f"touchstone_sp_{mode}.log")
    network = network_from_table(folder / f"touchstone_sp_{mode}.txt", Z0)
    frequency = network.f
    if len(frequency) != POINTS or not np.isclose(frequency[0], START_HZ) or not np.isclose(frequency[-1], STOP_HZ):
        raise MeasureError(f"touchstone_sp_{mode}.txt: {len(frequency)} points, not the {GRID} grid")

    (folder / f"touchstone_noise_{mode}.sp").write_text(noise_deck(header, cells, mode, sources))
    run_ngspice(folder, f"touchstone_noise_{mode}.sp", f"touchstone_noise_{mode}.log")
    admittances, factors = read_noise_factors(folder, mode, frequency, sources)
    return (network, *fit_noise_parameters(frequency, admittances, factors))


def at_frequency(frequency, values, hertz):
    index = int(np.argmin(np.abs(frequency - hertz)))
    if abs(frequency[index] - hertz) > 1e3:
        raise MeasureError(f"no point at {hertz / 1e9:g} GHz")
    return values[index]


def figures(mode, network, f_min, rn, y_opt, hertz=4.5e9):
    frequency = network.f
    nf_50 = noise_factor(at_frequency(frequency, f_min, hertz), at_frequency(frequency, rn, hertz),
                         at_frequency(frequency, y_opt, hertz), 1 / Z0)
    return {
        f"s21_{mode}_4g5_db": 20 * np.log10(abs(at_frequency(frequency, network.s[:, 1, 0], hertz))),
        f"s11_{mode}_4g5_db": 20 * np.log10(abs(at_frequency(frequency, network.s[:, 0, 0], hertz))),
        f"nfmin_{mode}_4g5_db": 10 * np.log10(at_frequency(frequency, f_min, hertz)),
        f"nf50_{mode}_4g5_db": 10 * np.log10(nf_50),
        f"rn_{mode}_4g5_ohm": at_frequency(frequency, rn, hertz),
        f"gamma_opt_{mode}_4g5": abs(reflection(at_frequency(frequency, y_opt, hertz), Z0)),
    }


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def describe_core(netlist):
    return "extracted core (Magic, capacitance only)" if served_core_extracted(netlist) else "schematic core"


def comments(mode, core, corner, vdd, temperature):
    return [
        f"cuyladder-lna, lna in {MODE_NAMES[mode]}: S-parameters and noise parameters",
        "Generated by make touchstone (signoff sim signoff/lna.toml touchstone --corner tt,",
        "which runs python3 -m lnameas.touchstone); do not edit.",
        f"Circuit: {core} with the lumped coils L1 and L2, corner {corner}, {vdd} V, {temperature} C.",
        f"Bias: vdd {vdd} V, en high and lowgain {'high' if MODES[mode] else 'low'}, each through 1 kohm,",
        "iref 100 uA at 27 C (PTAT) from a PMOS mirror.",
        "Port 1 is rfin, port 2 is rfout. The 150 fF mixer load is not included.",
        "S-parameters: ngspice sp with 50 ohm port sources as the terminations.",
        f"Noise parameters: ngspice .noise at {len(SOURCES)} source impedances into a noiseless 50 ohm load,",
        "fitted by least squares at each frequency, reference temperature 290 K.",
    ]


def measure(folder, header, netlist, settings):
    corner, vdd, temperature = settings["SIGNOFF_CORNER"], settings["SIGNOFF_VDD"], settings["SIGNOFF_TEMP"]
    results = {}
    cells = folder / "touchstone_cells.spice"
    cells.write_text(cells_text(netlist))
    core = describe_core(netlist)
    for mode in MODES:
        network, f_min, rn, y_opt = measure_mode(folder, header, cells, mode)
        path = folder / f"lna_{mode}.s2p"
        write_touchstone(path, network, f_min, rn, y_opt, comments(mode, core, corner, vdd, temperature))
        back = read_touchstone(path)
        if not np.allclose(back.s, network.s, rtol=1e-6, atol=1e-9):
            raise MeasureError(f"{path.name}: S-parameters read back differ")
        if not (np.allclose(back.nfmin, f_min, rtol=1e-5) and np.allclose(back.rn, rn, rtol=1e-5)):
            raise MeasureError(f"{path.name}: noise parameters read back differ")
        results.update(figures(mode, network, f_min, rn, y_opt))
    return results


def main():
    return command_bench("touchstone", measure, ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"])


if __name__ == "__main__":
    sys.exit(main())
