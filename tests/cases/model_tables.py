# ==============================================================================
# model_tables.py: synthetic model bench tables of a known cubic
# ==============================================================================

import numpy as np

# a memoryless cubic y = a1 x + a3 x^3 into 50 ohm, matched at the input
IMPEDANCE = 50.0


def amplitude(dbm):
    return np.sqrt(2 * IMPEDANCE * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def power_dbm(peak):
    return 10 * np.log10(np.asarray(peak) ** 2 / (2 * IMPEDANCE) / 1e-3)


def coefficients(gain_db, iip3_dbm):
    """a1 and a3 of a compressing cubic with this small-signal gain and IIP3."""
    a1 = 10 ** (gain_db / 20)
    return a1, -4 / 3 * a1 / amplitude(iip3_dbm) ** 2


def two_tone(pin_dbm, gain_db=6.0, iip3_dbm=-8.0):
    """Output power per tone of the fundamental and of the third-order
    product, in dBm, for two equal tones of pin_dbm each."""
    a1, a3 = coefficients(gain_db, iip3_dbm)
    tone = amplitude(pin_dbm)
    return (power_dbm(np.abs(a1 * tone + 2.25 * a3 * tone ** 3)),
            power_dbm(np.abs(0.75 * a3 * tone ** 3)))


def write(folder, gain_db=6.0, iip3_dbm=-8.0, model_offset_db=0.2,
          pin_dbm=np.arange(-40.0, -15.0, 2.0)):
    """Write compression_lg.txt and twotone_lg.txt in the model bench layout."""
    a1, a3 = coefficients(gain_db, iip3_dbm)
    tone = amplitude(pin_dbm)

    core = 20 * np.log10(np.abs(a1 + 0.75 * a3 * tone ** 2))
    rows = [f"{p:.3f} {c:.6f} {c + model_offset_db:.6f}" for p, c in zip(pin_dbm, core)]
    (folder / "compression_lg.txt").write_text("pin_dbm core_gain_db model_gain_db\n" + "\n".join(rows) + "\n")

    fundamental, im3 = two_tone(pin_dbm, gain_db, iip3_dbm)
    rows = [f"{p:.3f} {f:.6f} {i:.6f}" for p, f, i in zip(pin_dbm, fundamental, im3)]
    (folder / "twotone_lg.txt").write_text("pin_dbm fundamental_dbm im3_dbm\n" + "\n".join(rows) + "\n")
