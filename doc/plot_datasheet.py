# ==============================================================================
# plot_datasheet.py: generates the datasheet plots from a sign-off run
# ==============================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lnameas.envelope import envelope
from lnameas.group_delay import group_delay
from lnameas.model import IIP3_LEVEL_DBM
from lnameas.sparams import band, mu, network_from_table
from lnameas.wake import ENABLE_S, TONE_HZ, settled_amplitude
from lnameas.wrdata import MeasureError, read_table, require

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:orange",
           "fast_cold": "tab:cyan", "fast_hot": "tab:red"}
MODES = {"hg": ("high gain", "-"), "lg": ("low gain", "--")}
BAND_HZ = (3.1e9, 5.8e9)
FIGURE_INCHES = (5.0, 3.2)
DPI = 100

# a plotted curve must give back the printed row within these
DB_TOLERANCE = 0.01
# the table pairs the weaker tone with the stronger product; the row takes the
# weaker side, which is the same pair unless the sides differ by this much
IIP3_TOLERANCE = 0.05
MU_TOLERANCE = 1e-3

PLOTS = ("s21", "s11", "gd", "nf", "wake", "mu", "compression", "twotone")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

class Values:
    """Rows of a sign-off values.csv, looked up by row name and place."""

    def __init__(self, path):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        self.path = path
        self.rows = {}
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise MeasureError(f"{path}: header lacks row, where and value")
            for line in reader:
                self.rows.setdefault((line["row"], line["where"]), []).append(line["value"])

    def get(self, row, where):
        found = self.rows.get((row, where))
        if not found:
            raise MeasureError(f"{self.path}: no value of row {row} at {where}")
        if len(found) > 1:
            raise MeasureError(f"{self.path}: row {row} at {where} appears {len(found)} times")
        try:
            value = float(found[0])
        except (TypeError, ValueError):
            raise MeasureError(f"{self.path}: row {row} at {where} is not a number ({found[0]!r})") from None
        if not np.isfinite(value):
            raise MeasureError(f"{self.path}: row {row} at {where} is not finite")
        return value


def agree(plotted, printed, tolerance, what):
    if abs(plotted - printed) > tolerance:
        raise MeasureError(f"{what}: data gives {plotted:.4f}, values.csv {printed:.4f}; "
                           "the data files are not from this run")


def table(path, scale_name, names):
    scale, vectors = read_table(path)
    header = path.read_text().split(None, 1)[0]
    if header != scale_name:
        raise MeasureError(f"{path}: first column is {header}, not {scale_name}")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: {scale_name} is not increasing")
    return scale, require(vectors, names, path)


def sparams(spec, values):
    curves = {}
    for corner in CORNERS:
        for mode in MODES:
            path = spec / "sp" / corner / f"sp_{mode}.txt"
            network = band(network_from_table(path), *BAND_HZ)
            s21 = 20 * np.log10(np.abs(network.s[:, 1, 0]))
            s11 = 20 * np.log10(np.abs(network.s[:, 0, 0]))
            if mode == "hg":
                agree(s21.min(), values.get("s21_hg", corner), DB_TOLERANCE, f"{path} lowest S21")
            agree(s11.max(), values.get(f"s11_{mode}", corner), DB_TOLERANCE, f"{path} highest S11")
            curves[corner, mode] = (network.f, s21, s11)
    return curves


def delays(spec, values):
    curves = {}
    for corner in CORNERS:
        path = spec / "sp" / corner / "sp_hg.txt"
        network = band(network_from_table(path), *BAND_HZ)
        s21 = network.s[:, 1, 0]
        agree(20 * np.log10(np.abs(s21)).min(), values.get("s21_hg", corner), DB_TOLERANCE, f"{path} lowest S21")
        curves[corner] = (network.f, group_delay(network.f, s21) * 1e12)
    return curves


def noise(spec, values):
    curves = {}
    for corner in CORNERS:
        path = spec / "noise" / corner / "noise_hg.txt"
        frequency, (nf,) = table(path, "frequency", ["nf"])
        agree(nf.max(), values.get("nf_hg", corner), DB_TOLERANCE, f"{path} highest NF")
        curves[corner] = (frequency, nf)
    return curves


def wake(spec, values):
    curves = {}
    for mode in MODES:
        folder = spec / "wake" / "tt"
        time, (output,) = table(folder / f"wake_{mode}.txt", "time", ["v(rfout)"])
        middle, amplitude = envelope(time, output, TONE_HZ)
        settled_time, (settled_output,) = table(folder / f"settled_{mode}.txt", "time", ["v(rfout)"])
        settled = settled_amplitude(settled_time, settled_output)
        settle_ns = values.get(f"wake_{mode}", "tt")
        curves[mode] = ((middle - ENABLE_S) * 1e9, amplitude * 1e3, settled * 1e3, settle_ns)
    return curves


def stability(spec, values):
    curves = {}
    for corner in CORNERS:
        for mode in MODES:
            path = spec / "stability" / corner / f"stability_{mode}.txt"
            network = network_from_table(path)
            factor = mu(network)
            if not np.all(np.isfinite(factor)):
                raise MeasureError(f"{path}: mu is not finite")
            agree(factor.min(), values.get(f"mu_{mode}", corner), MU_TOLERANCE, f"{path} lowest mu")
            curves[corner, mode] = (network.f, factor)
    return curves


def compression(spec, values):
    path = spec / "model" / "tt" / "compression_lg.txt"
    pin, (core, model) = table(path, "pin_dbm", ["core_gain_db", "model_gain_db"])
    return pin, core, model


def twotone(spec, values):
    path = spec / "model" / "tt" / "twotone_lg.txt"
    pin, (fundamental, im3) = table(path, "pin_dbm", ["fundamental_dbm", "im3_dbm"])
    iip3 = values.get("iip3_lg", "tt")
    at = level_index(pin, IIP3_LEVEL_DBM, path)
    agree(extrapolated_iip3(pin[at], fundamental[at], im3[at]), iip3, IIP3_TOLERANCE, f"{path} IIP3")
    return pin, fundamental, im3, iip3, at


def level_index(pin, level, path):
    at = np.flatnonzero(np.isclose(pin, level, atol=1e-6))
    if at.size != 1:
        raise MeasureError(f"{path}: no row at {level} dBm")
    return int(at[0])


def extrapolated_iip3(pin, fundamental, im3):
    """Input power where the slope-1 line through the fundamental and the
    slope-3 line through the product cross, from one input level."""
    return pin + (fundamental - im3) / 2


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def new_figure(xlabel, ylabel):
    figure, axes = plt.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def corner_legend(axes, modes=True):
    handles = [plt.Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    if modes:
        handles += [plt.Line2D([], [], color="grey", linestyle=style, label=name)
                    for name, style in MODES.values()]
    axes.legend(handles=handles, fontsize=6, ncol=2, loc="best")


def save(figure, path, run):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={
        "Description": f"generated by doc/plot_datasheet.py from {run}"})
    plt.close(figure)
    print(f"plot_datasheet.py: wrote {path}")


def draw_sparameter(curves, index, ylabel, path, run):
    figure, axes = new_figure("Frequency (GHz)", ylabel)
    for (corner, mode), columns in curves.items():
        axes.plot(columns[0] / 1e9, columns[index], color=COLOURS[corner],
                  linestyle=MODES[mode][1], linewidth=1)
    axes.set_xlim(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9)
    corner_legend(axes)
    save(figure, path, run)


def draw_high_gain(curves, ylabel, path, run):
    """One curve a corner across the band, high gain only."""
    figure, axes = new_figure("Frequency (GHz)", ylabel)
    for corner, (frequency, curve) in curves.items():
        axes.plot(frequency / 1e9, curve, color=COLOURS[corner], linewidth=1)
    axes.set_xlim(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9)
    corner_legend(axes, modes=False)
    save(figure, path, run)


def draw_wake(curves, path, run):
    figure, axes = new_figure("Time from enable (ns)", "Output amplitude, tt (mV)")
    for mode, (time_ns, amplitude_mv, settled_mv, settle_ns) in curves.items():
        name, style = MODES[mode]
        line, = axes.plot(time_ns, amplitude_mv, linestyle=style, linewidth=1,
                          label=f"{name}, within 1 dB at {settle_ns:.0f} ns")
        axes.axhline(settled_mv, color=line.get_color(), linewidth=0.5, linestyle=":")
        axes.axvline(settle_ns, color=line.get_color(), linewidth=0.5, linestyle=":")
    axes.set_xlim(left=-ENABLE_S * 1e9)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, path, run)


def draw_mu(curves, path, run):
    figure, axes = new_figure("Frequency (GHz)", "mu")
    for (corner, mode), (frequency, factor) in curves.items():
        axes.semilogx(frequency / 1e9, factor, color=COLOURS[corner],
                      linestyle=MODES[mode][1], linewidth=1)
    axes.axhline(1.0, color="grey", linewidth=0.8)
    corner_legend(axes)
    save(figure, path, run)


def draw_compression(data, path, run):
    pin, core, model = data
    figure, axes = new_figure("Available input power (dBm)", "Gain, low gain, tt (dB)")
    axes.plot(pin, core, marker="o", markersize=3, linewidth=1, label="extracted core")
    axes.plot(pin, model, linestyle="--", linewidth=1, label="model")
    axes.legend(fontsize=7)
    save(figure, path, run)


def draw_twotone(data, path, run):
    pin, fundamental, im3, iip3, at = data
    figure, axes = new_figure("Input power per tone (dBm)", "Output power per tone (dBm)")
    axes.plot(pin, fundamental, marker="o", markersize=3, linewidth=1, label="fundamental")
    axes.plot(pin, im3, marker="s", markersize=3, linewidth=1, label="third-order product")
    # slope-1 and slope-3 lines through the level the row reads (index at), crossing at the IIP3
    reach = np.linspace(pin[0], max(pin[-1], iip3) + 2, 50)
    axes.plot(reach, fundamental[at] + (reach - pin[at]), color="grey", linewidth=0.5, linestyle=":")
    axes.plot(reach, im3[at] + 3 * (reach - pin[at]), color="grey", linewidth=0.5, linestyle=":")
    axes.axvline(iip3, color="tab:red", linewidth=0.8, label=f"IIP3 {iip3:.1f} dBm (row iip3_lg)")
    crossing = fundamental[at] + (iip3 - pin[at])
    axes.set_ylim(bottom=min(im3.min(), fundamental.min()) - 5,
                  top=max(fundamental.max(), crossing) + 8)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, path, run)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

READERS = {"s21": sparams, "s11": sparams, "gd": delays, "nf": noise, "wake": wake,
           "mu": stability, "compression": compression, "twotone": twotone}

DRAWERS = {
    "s21":         lambda data, path, run: draw_sparameter(data, 1, "S21 (dB)", path, run),
    "s11":         lambda data, path, run: draw_sparameter(data, 2, "S11 (dB)", path, run),
    "gd":          lambda data, path, run: draw_high_gain(data, "Group delay, high gain (ps)", path, run),
    "nf":          lambda data, path, run: draw_high_gain(data, "NF, high gain (dB)", path, run),
    "wake":        draw_wake,
    "mu":          draw_mu,
    "compression": draw_compression,
    "twotone":     draw_twotone,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py")
    parser.add_argument("run", nargs="?", default="build/signoff/lna",
                        help="sign-off run folder holding spec/values.csv")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    options = parser.parse_args(arguments)

    run = Path(options.run)
    spec = run / "spec"
    out = Path(options.out)

    # every input is read before any file is written, so a bad run leaves
    # the committed plots as they were
    try:
        values = Values(spec / "values.csv")
        data = {}
        for name in options.only:
            reader = READERS[name]
            if reader not in data:
                data[reader] = reader(spec, values)
    except (MeasureError, ValueError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name in options.only:
        DRAWERS[name](data[READERS[name]], out / f"datasheet_{name}.png", run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
