# ==============================================================================
# noiseparams.py: two-port noise parameters from noise figures
# ==============================================================================

import numpy as np

from .wrdata import MeasureError

BOLTZMANN = 1.380649e-23
T0 = 290.0


# ------------------------------------------------------------------------------
# Noise parameters from several source admittances
# ------------------------------------------------------------------------------

def noise_parameters(source_admittance, noise_factor):
    """Fmin, Rn and Yopt at one frequency from the noise factor (linear, not
    dB) seen from four or more source admittances.

    F = Fmin + Rn/Gs |Ys - Yopt|^2 is linear in Rn, Fmin - 2 Rn Gopt,
    -2 Rn Bopt and Rn |Yopt|^2 once multiplied by Gs, and is solved by least
    squares (Lane's method).
    """
    admittance = np.asarray(source_admittance, dtype=complex).ravel()
    factor = np.asarray(noise_factor, dtype=float).ravel()
    if admittance.shape != factor.shape:
        raise MeasureError("noise_parameters: admittances and noise factors differ in number")
    if len(admittance) < 4:
        raise MeasureError("noise_parameters: four or more source admittances are needed")
    if not (np.all(np.isfinite(admittance)) and np.all(np.isfinite(factor))):
        raise MeasureError("noise_parameters: non-finite input")
    if np.any(admittance.real <= 0):
        raise MeasureError("noise_parameters: a source conductance is not positive")
    if np.any(factor < 1):
        raise MeasureError("noise_parameters: a noise factor is below 1")

    conductance, susceptance = admittance.real, admittance.imag
    matrix = np.column_stack([np.abs(admittance) ** 2, conductance, susceptance, np.ones_like(conductance)])
    scale = np.max(np.abs(matrix), axis=0)
    scale[scale == 0] = 1.0
    if np.linalg.matrix_rank(matrix / scale, tol=1e-9) < 4:
        raise MeasureError("noise_parameters: the source admittances do not set four unknowns")
    solution, *_ = np.linalg.lstsq(matrix / scale, factor * conductance, rcond=None)
    rn, linear, reactive, constant = solution / scale

    if rn <= 0:
        raise MeasureError(f"noise_parameters: Rn comes out at {rn:.4g} ohm")
    b_opt = -reactive / (2 * rn)
    g_opt_squared = constant / rn - b_opt ** 2
    if g_opt_squared <= 0:
        raise MeasureError("noise_parameters: Gopt comes out imaginary")
    g_opt = np.sqrt(g_opt_squared)
    f_min = linear + 2 * rn * g_opt
    if f_min < 1:
        raise MeasureError(f"noise_parameters: Fmin comes out at {f_min:.4g}")
    return float(f_min), float(rn), complex(g_opt, b_opt)


def noise_factor(f_min, rn, y_opt, source_admittance):
    """Noise factor of a two-port at the given source admittance."""
    admittance = np.asarray(source_admittance, dtype=complex)
    return f_min + rn / admittance.real * np.abs(admittance - y_opt) ** 2


# ------------------------------------------------------------------------------
# Equivalent input sources
# ------------------------------------------------------------------------------

def correlation(f_min, rn, y_opt):
    """The input-referred sources behind a set of noise parameters: Rn (the
    series voltage 4kT0 Rn), Gu (the uncorrelated shunt current 4kT0 Gu) and
    the correlation admittance Ycor, with the shunt current Ycor en + iu."""
    g_opt, b_opt = y_opt.real, y_opt.imag
    g_cor = (f_min - 1) / (2 * rn) - g_opt
    g_u = rn * (g_opt ** 2 - g_cor ** 2)
    if g_u < 0:
        raise MeasureError("correlation: the noise parameters are not physical (Gu < 0)")
    return rn, float(g_u), complex(g_cor, -b_opt)


def reflection(admittance, z0=50.0):
    """Reflection coefficient of an admittance in a z0 system."""
    return (1 - admittance * z0) / (1 + admittance * z0)
