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
    cold_load_drop: float = 0.268           # RL drop at 1.425 V, -40 C
    q1_instances: int = 2                   # npn13G2 Nx=10 each, rb near 6 ohm
    q1_emitters: int = 10
    beta: float = 700.0                     # tt, at 0.3 mA per emitter
    rf: float = 1600.0                      # series feedback resistor
    cf: float = 180e-15                     # feedback MIM, 11 um square
    rb_feed: float = 1000.0                 # base feed RB
    cb: float = 2.41e-12                    # input DC block, 40 um square
    rfb: float = 245.0                      # low-gain feedback RFB and its switch
    rls: float = 33.0                       # low-gain load RLS and its switch
    step_block: float = 2.41e-12            # series MIM of the RLS path
    feedback_blocks: tuple = (0.50e-12, 1.69e-12)   # base side, collector side
    load_capacitance: float = 139e-15       # follower input and collector wiring
    base_wiring: float = 45e-15
    follower_gain: float = 0.80             # rfout over col into 50 ohm || 150 fF
    follower_current: float = 6.0e-3        # Q2 at 27 C, four sink units
    follower_instances: int = 3             # npn13G2 Nx=10 each
    base_bleed: float = 20e3                # RBB, base side of the off feedback switch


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

def source_side(choices, ladder, frequency):
    """Source impedance seen from Q1's base through Cb and the lossy ladder, and
    the open-circuit voltage at the base per volt of each ladder source."""
    l1, c1, l2 = ladder
    s = 2j * np.pi * frequency
    z_l1 = coil_impedance(l1, frequency)
    z_shunt = eq.parallel(z_l1, 1 / (s * c1))
    source_and_c1 = eq.parallel(SOURCE + 0j, 1 / (s * c1))
    return {
        "z": eq.parallel(SOURCE + 0j, z_shunt) + coil_impedance(l2, frequency) + 1 / (s * choices.cb),
        "source": z_shunt / (SOURCE + z_shunt),
        "l1": source_and_c1 / (source_and_c1 + z_l1),
        "l2": 1.0,
    }


def noise_terms(choices, ladder, frequency=CENTRE_HZ, kelvin=300.15):
    """F - 1 contributions at one frequency, high gain.

    Each term is the noise at Q1's base, open circuit, over that of the 50 ohm
    source at 290 K. The stage's sources are first referred to one current at
    the base node, which the source impedance z_s turns into that voltage.
    Left out are the bias block (under 0.001), the follower's sink, MFP
    behind the off feedback switch and the MIM losses (about 0.002 each at
    tt), and the rest of the off low-gain branches.
    """
    result = stage(choices, frequency)
    q1 = result["q1"]
    q2 = device(choices.q1_emitters, choices.follower_instances)
    s = 2j * np.pi * frequency
    gm = result["gm"]

    # source side
    side = source_side(choices, ladder, frequency)
    z_s = side["z"]
    source = abs(side["source"]) ** 2 * eq.thermal(SOURCE, eq.T0)
    coil_loss = 2 * np.pi * CENTRE_HZ / COIL_Q

    # stage admittances at the base and collector
    z_pi = eq.parallel(choices.beta / gm + 0j, 1 / (s * result["c_pi"]))
    share = z_pi / (q1["rb"] + z_pi)
    y_device = 1 / (q1["rb"] + z_pi)
    y_feedback = 1 / result["z_feedback"]
    y_load = 1 / result["z_load"]
    y_forward = gm * share - y_feedback
    y_base = 1 / z_s + y_device + y_feedback + s * choices.base_wiring
    y_base += 1 / choices.rb_feed + 1 / choices.base_bleed

    def at_base(at_base_node, at_collector, density):
        current = eq.base_referred(at_base_node, at_collector, y_base, y_forward)
        return abs(z_s * current) ** 2 * density / source

    # feedback branch RF + CF carries RF's noise from collector to base
    y_branch = 1 / (choices.rf + 1 / (s * choices.cf))

    # follower noise in series with its base, over the collector's transimpedance
    gm2 = eq.gm_effective(choices.follower_current, q2["nf"], q2["re"])
    follower = eq.thermal(q2["rb"] + q2["re"], kelvin) + eq.shot(choices.follower_current) / gm2 ** 2
    transimpedance = eq.collector_per_base_current(y_base, y_feedback, y_load, y_forward)

    return {
        "ladder coil L1": abs(side["l1"]) ** 2 * eq.thermal(ladder[0] * coil_loss, kelvin) / source,
        "ladder coil L2": abs(side["l2"]) ** 2 * eq.thermal(ladder[2] * coil_loss, kelvin) / source,
        "Q1 base and emitter resistance": at_base(y_device, gm * share, eq.thermal(q1["rb"] + q1["re"], kelvin)),
        "Q1 base shot": at_base(-share, gm * share * q1["rb"], eq.shot(choices.collector_current / choices.beta)),
        "Q1 collector shot": at_base(0, 1, eq.shot(choices.collector_current)),
        "RB": at_base(1, 0, eq.thermal(1 / choices.rb_feed, kelvin)),
        "step bleed": at_base(1, 0, eq.thermal(1 / choices.base_bleed, kelvin)),
        "RF": at_base(y_branch, -y_branch, eq.thermal(choices.rf, kelvin)),
        "RL": at_base(0, 1, eq.thermal(1 / load_resistor(choices), kelvin)),
        "follower": abs(z_s / transimpedance) ** 2 * follower / source,
    }


def noise_figure(choices, ladder, frequency):
    """Noise figure in dB, high gain."""
    return 10 * np.log10(1 + sum(noise_terms(choices, ladder, frequency).values()))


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
    ]
    rows += [(f"NF at {frequency / 1e9:.1f} GHz", noise_figure(choices, ladder, frequency), "dB")
             for frequency in (BAND_HZ[0], CENTRE_HZ, BAND_HZ[1])]
    labels = [name for name, _, _ in rows] + ["  " + name for name in terms]
    width = max(len(label) for label in labels)
    for name, value, unit in rows:
        print(f"{name:<{width}}  {value:10.3f} {unit}", file=out)
    print(f"F-1 at {CENTRE_HZ / 1e9:.1f} GHz", file=out)
    for name, value in terms.items():
        print(f"{'  ' + name:<{width}}  {value:10.4f}", file=out)
    return dict(ladder=ladder, r_in=r_in, c_in=c_in, r_in_lg=r_in_lg, c_in_lg=c_in_lg)


if __name__ == "__main__":
    report()
