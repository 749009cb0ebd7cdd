# ==============================================================================
# lna_design.py: first-cut sizes of the LNA from its equations
# ==============================================================================

import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import minimize

from . import equations as eq
from .modelcard import device

BAND_HZ = (3.1e9, 5.8e9)
CENTRE_HZ = 4.5e9
SOURCE = 50.0
COIL_Q = 12.0
LADDER_ITERATIONS = 400


# ------------------------------------------------------------------------------
# Design choices
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Choices:
    collector_current: float = 6.0e-3       # Q1 at 27 C, PTAT
    cold_current: float = 4.7e-3            # Q1 at -40 C
    cold_load_drop: float = 0.254           # RL drop at 1.425 V, -40 C
    q1_instances: int = 2                   # npn13G2 Nx=10 each, rb near 6 ohm
    q1_emitters: int = 10
    beta: float = 700.0                     # tt, at 0.3 mA per emitter
    rf: float = 1200.0                      # series feedback resistor
    cf: float = 180e-15                     # feedback MIM, 11 um square
    rb_feed: float = 1000.0                 # base feed RB
    cb: float = 2.41e-12                    # input DC block, 40 um square
    rfb: float = 250.0                      # low-gain feedback RFB and its switch
    rls: float = 36.0                       # low-gain load RLS and its switch
    step_block: float = 2.41e-12            # series MIM of the RLS path
    feedback_blocks: tuple = (0.50e-12, 1.69e-12)   # base side, collector side
    load_capacitance: float = 139e-15       # follower input and collector wiring
    base_wiring: float = 45e-15
    follower_gain: float = 0.80             # rfout over col into 50 ohm || 150 fF


def load_resistor(choices):
    """RL from the cold headroom: the collector sits a follower Vbe and the
    sink's headroom above ground."""
    return choices.cold_load_drop / choices.cold_current


# ------------------------------------------------------------------------------
# Small-signal stage
# ------------------------------------------------------------------------------

def stage(choices, frequency, low_gain=False):
    """Input impedance at rfb and collector voltage per volt at rfb."""
    q1 = device(choices.q1_emitters, choices.q1_instances)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    s = 1j * omega
    gm = eq.gm_effective(choices.collector_current, q1["nf"], q1["re"])
    c_pi = q1["cje"] + gm * q1["tf"]
    r_pi = choices.beta / gm

    z_feedback = eq.parallel(choices.rf + 1 / (s * choices.cf), 1 / (s * q1["cmu"]))
    z_load = eq.parallel(load_resistor(choices) + 0j, 1 / (s * (choices.load_capacitance + q1["ccs"])))
    if low_gain:
        base_block, collector_block = choices.feedback_blocks
        z_step = choices.rfb + 1 / (s * base_block) + 1 / (s * collector_block)
        z_feedback = eq.parallel(z_feedback, z_step)
        z_load = eq.parallel(z_load, choices.rls + 1 / (s * choices.step_block))

    z_pi = eq.parallel(r_pi + 0j, 1 / (s * c_pi))
    share = z_pi / (q1["rb"] + z_pi)
    collector_per_base = (1 / z_feedback - gm * share) / (1 / z_feedback + 1 / z_load)
    admittance_base = 1 / (q1["rb"] + z_pi) + (1 - collector_per_base) / z_feedback
    admittance_base += s * choices.base_wiring + 1 / choices.rb_feed

    z_rfb = 1 / (s * choices.cb) + 1 / admittance_base
    base_per_rfb = (1 / admittance_base) / z_rfb
    return {
        "z_rfb": z_rfb,
        "gain_rfb": base_per_rfb * collector_per_base,
        "gm": gm,
        "loop": gm * load_resistor(choices),
        "c_pi": c_pi,
        "q1": q1,
        "z_feedback": z_feedback,
        "z_load": z_load,
    }


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

def coil_impedance(inductance, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1j * omega * inductance + 2 * np.pi * CENTRE_HZ * inductance / COIL_Q


def two_port(choices, ladder, frequency, low_gain=False):
    """S11 at rfin and S21 to rfout with the lossy ladder and the stage."""
    l1, c1, l2 = ladder
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    result = stage(choices, frequency, low_gain)
    z_after_l2 = coil_impedance(l2, frequency) + result["z_rfb"]
    z_shunt = eq.parallel(coil_impedance(l1, frequency), 1 / (1j * omega * c1))
    z_in = eq.parallel(z_shunt, z_after_l2)
    s11 = (z_in - SOURCE) / (z_in + SOURCE)

    v_rfin = z_in / (z_in + SOURCE)
    v_rfb = v_rfin * result["z_rfb"] / z_after_l2
    s21 = 2 * v_rfb * result["gain_rfb"] * choices.follower_gain
    return s11, s21


def size_ladder(choices, points=28):
    """L1, C1 and L2 for the lowest worst-case S11 over the band in both modes,
    started from the thesis values."""
    frequency = np.linspace(*BAND_HZ, points)
    start = eq.ladder_thesis(*BAND_HZ, SOURCE)

    def worst(log_values):
        ladder = np.exp(log_values)
        return max(
            np.max(np.abs(two_port(choices, ladder, frequency, mode)[0]))
            for mode in (False, True)
        )

    initial = np.log([start["l1"], start["c1"], start["l2"]])
    best = minimize(worst, initial, method="Nelder-Mead",
                    options={"maxiter": LADDER_ITERATIONS, "xatol": 1e-4, "fatol": 1e-5})
    return tuple(np.exp(best.x))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_terms(choices, ladder, frequency=CENTRE_HZ):
    """F - 1 contributions at one frequency, each referred to a 50 ohm source."""
    result = stage(choices, frequency)
    q1 = result["q1"]
    omega = 2 * np.pi * frequency
    vt = eq.thermal_voltage()
    l1, _, l2 = ladder
    coil_loss = coil_impedance(l2, frequency).real / SOURCE
    coil_loss += SOURCE * coil_impedance(l1, frequency).real / (omega * l1) ** 2
    gm = result["gm"]
    z_feedback = abs(choices.rf + 1 / (1j * omega * choices.cf))
    return {
        "ladder coils": coil_loss,
        "Q1 base resistance": q1["rb"] / SOURCE,
        "Q1 collector shot": SOURCE / (2 * gm) * (result["c_pi"] + q1["cmu"]) ** 2 * omega ** 2,
        "Q1 base shot": SOURCE * choices.collector_current / (2 * choices.beta * vt),
        "RB": SOURCE / choices.rb_feed,
        "RF": SOURCE * choices.rf / z_feedback ** 2,
        "RL": 1 / (gm ** 2 * load_resistor(choices) * SOURCE),
    }


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(choices=Choices(), out=sys.stdout):
    ladder = size_ladder(choices)
    centre = stage(choices, CENTRE_HZ)
    r_in, c_in = eq.series_rc(centre["z_rfb"], CENTRE_HZ)
    r_in_lg, c_in_lg = eq.series_rc(stage(choices, CENTRE_HZ, True)["z_rfb"], CENTRE_HZ)
    band = np.linspace(*BAND_HZ, 55)
    s11_hg, s21_hg = two_port(choices, ladder, band)
    s11_lg, s21_lg = two_port(choices, ladder, band, True)
    index = np.argmin(abs(band - CENTRE_HZ))
    terms = noise_terms(choices, ladder)
    noise_figure = 10 * np.log10(1 + sum(terms.values()))

    rows = [
        ("Q1 collector current", choices.collector_current * 1e3, "mA"),
        ("gm_eff", centre["gm"] * 1e3, "mS"),
        ("loop gain T", centre["loop"], ""),
        ("RL", load_resistor(choices), "ohm"),
        ("RF", choices.rf, "ohm"),
        ("CF", choices.cf * 1e15, "fF"),
        ("RB", choices.rb_feed, "ohm"),
        ("Cb", choices.cb * 1e12, "pF"),
        ("R_in at rfb, high gain", r_in, "ohm"),
        ("C_in at rfb, high gain", c_in * 1e12, "pF"),
        ("R_in at rfb, low gain", r_in_lg, "ohm"),
        ("C_in at rfb, low gain", c_in_lg * 1e12, "pF"),
        ("L1", ladder[0] * 1e9, "nH"),
        ("C1", ladder[1] * 1e12, "pF"),
        ("L2", ladder[2] * 1e9, "nH"),
        ("S11 worst, high gain", 20 * np.log10(np.max(abs(s11_hg))), "dB"),
        ("S11 worst, low gain", 20 * np.log10(np.max(abs(s11_lg))), "dB"),
        ("S21 lowest, high gain", 20 * np.log10(np.min(abs(s21_hg))), "dB"),
        ("gain step at 4.5 GHz", 20 * np.log10(abs(s21_hg[index]) / abs(s21_lg[index])), "dB"),
        ("NF at 4.5 GHz", noise_figure, "dB"),
    ]
    width = max(len(name) for name, _, _ in rows)
    for name, value, unit in rows:
        print(f"{name:<{width}}  {value:10.3f} {unit}", file=out)
    for name, value in terms.items():
        print(f"{'  F-1 ' + name:<{width}}  {value:10.4f}", file=out)
    return dict(ladder=ladder, r_in=r_in, c_in=c_in, r_in_lg=r_in_lg, c_in_lg=c_in_lg)


if __name__ == "__main__":
    report()
