# ==============================================================================
# loop.py: bias servo phase margin by Tian's method, command bench
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

from .netlist import ROOT, cells_text, command_bench, instance_paths, logical_lines, nodes_and_model, parse, run_ngspice, same_net
from .wrdata import MeasureError, read_table, require

DECK = ROOT / "benches/loop.sp"

# servo input: the gate of the sg13_lv NMOS whose gate is on refcol and whose
# source is on tail (Mclamp also has its gate on refcol)
BREAK_MODEL = "sg13_lv_nmos"
BREAK_NETS = {1: "refcol", 2: "tail"}
BREAK_TERMINAL = 1

PROBE_NODE = "loopbreak"
PROBE_VOLTAGE = "vloopbreak"
PROBE_CURRENT = "iloopbreak"
LEAST_Q1_LOAD_V = 0.1


# ------------------------------------------------------------------------------
# Loop gain and phase margin
# ------------------------------------------------------------------------------

def loop_gain(probe_voltage_run, branch_current_run):
    """Loop gain from the two sweeps of Tian's probe.

    probe_voltage_run: voltage at the load side of the series source while it
    drives 1 V (its other side is the driving net). branch_current_run: ngspice
    branch current of the series source while 1 A is pushed into the driving
    net. Middlebrook's voltage and current ratios are formed and combined as
    T = (Tv Ti - 1) / (Tv + Ti + 2), which holds where neither side of the
    break has a low impedance.
    """
    load_voltage = np.asarray(probe_voltage_run, dtype=complex)
    branch = np.asarray(branch_current_run, dtype=complex)
    if load_voltage.shape != branch.shape or load_voltage.ndim != 1 or len(load_voltage) == 0:
        raise MeasureError("loop_gain: the two sweeps do not match")
    if np.any(load_voltage == 0) or np.any(branch == 0):
        raise MeasureError("loop_gain: a probe reading is zero, so the break is not in the loop")

    # the series source carries its branch current from the load side to the
    # driving side, so the current into the load side is its negative
    load_current = -branch
    voltage_ratio = -(load_voltage - 1) / load_voltage
    current_ratio = (1 - load_current) / load_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unity_crossings(frequency, gain):
    """Frequency and phase margin in degrees of every unity crossing of the
    loop gain, with the phase unwrapped from the lowest frequency.

    The loop must be negative feedback with more than unity gain at the lowest
    frequency and less than unity at the highest; otherwise the margin is not
    defined by the sweep and MeasureError is raised.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise MeasureError("phase_margin: frequency and loop gain must be equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("phase_margin: non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("phase_margin: frequency is not positive and increasing")

    magnitude = np.abs(gain)
    if np.all(magnitude < 1) or np.all(magnitude > 1):
        raise MeasureError("phase_margin: the loop gain has no unity crossing in the sweep")
    if magnitude[0] <= 1:
        raise MeasureError("phase_margin: loop gain is not above unity at the lowest frequency")
    if magnitude[-1] >= 1:
        raise MeasureError("phase_margin: loop gain is still above unity at the highest frequency")
    if gain[0].real <= 0:
        raise MeasureError("phase_margin: the loop is not negative feedback at the lowest frequency")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude)
    decade = np.log10(frequency)
    crossings = []
    above = level > 0
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = level[index] / (level[index] - level[index + 1])
        at = 10 ** (decade[index] + share * (decade[index + 1] - decade[index]))
        crossing = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((float(at), float(180.0 + crossing)))
    return crossings


def phase_margin(frequency, gain):
    """Smallest phase margin in degrees over every unity crossing."""
    return min(margin for _, margin in unity_crossings(frequency, gain))


# ------------------------------------------------------------------------------
# Netlist and probe
# ------------------------------------------------------------------------------

def matches(nodes, nets):
    """Whether a MOS's nodes carry the wanted nets. Drain and source (terminals
    0 and 2) may be exchanged, because an extraction names them by geometry."""
    swapped = {({0: 2, 2: 0}.get(index, index)): name for index, name in nets.items()}
    return any(max(wanted) < len(nodes) and all(same_net(nodes[index], name) for index, name in wanted.items())
               for wanted in (nets, swapped))


def insert_probe(text, top="lna", prefix="xdut", model=BREAK_MODEL, nets=BREAK_NETS, terminal=BREAK_TERMINAL):
    """The netlist with Tian's probe at one device terminal, found by the
    device's model and the nets on its terminals, and the instance path of the
    cell that holds it. Fails unless the terminal is found exactly once."""
    lines = logical_lines(text)
    cells = parse(lines)
    if top not in cells:
        raise MeasureError(f"no subcircuit {top} in the netlist")

    found = []
    for current, cell in cells.items():
        for number, words in zip(cell["numbers"], cell["devices"]):
            nodes, device_model = nodes_and_model(words)
            if device_model.lower() != model.lower() or len(nodes) <= max(nets):
                continue
            if matches(nodes, nets):
                found += [(number, current, nodes, path) for path in instance_paths(cells, current, top, prefix)]
    wanted = ", ".join(f"terminal {index} on {name}" for index, name in nets.items())
    if len(found) != 1:
        raise MeasureError(f"{len(found)} placed {model} devices with {wanted} below {top}, expected exactly one")

    number, cell, nodes, path = found[0]
    driving = nodes[terminal]
    words = lines[number].split()
    position = [index for index, word in enumerate(words) if "=" not in word][1 + terminal]
    words[position] = PROBE_NODE
    lines[number] = " ".join(words)
    lines[number + 1:number + 1] = [
        f"{PROBE_VOLTAGE} {PROBE_NODE} {driving} dc 0 ac {{loop_voltage}}",
        f"{PROBE_CURRENT} 0 {driving} dc 0 ac {{loop_current}}",
    ]
    return "\n".join(lines) + "\n", path


def deck_text(header, cells_file, path):
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT)).replace("PROBE", path)
    return f"{title}\n.include {header}\n.include {cells_file}\n{body}"


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def read_sweeps(folder, path):
    node = f"v({path}.{PROBE_NODE})"
    branch = f"i(v.{path}.{PROBE_VOLTAGE})"
    frequency, voltage_run = read_table(Path(folder) / "loop_voltage.txt")
    (load_voltage, _) = require(voltage_run, [node, branch], "loop_voltage.txt")
    current_frequency, current_run = read_table(Path(folder) / "loop_current.txt")
    (_, branch_current) = require(current_run, [node, branch], "loop_current.txt")
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise MeasureError("the two sweeps have different frequencies")
    return frequency, loop_gain(load_voltage, branch_current)


def figure(log, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"ngspice printed {name} {len(values)} times")
    return float(values[0])


def measure(folder, header, netlist, settings):
    cells, path = insert_probe(cells_text(netlist))
    (folder / "loop_cells.spice").write_text(cells)
    (folder / "loop.sp").write_text(deck_text(header, folder / "loop_cells.spice", path))
    log = run_ngspice(folder, "loop.sp", "loop.log")
    q1_load = figure(log, "q1_load_v")
    if q1_load < LEAST_Q1_LOAD_V:
        raise MeasureError(f"Q1 is not biased at the operating point (RL drop {q1_load:.3f} V)")
    frequency, gain = read_sweeps(folder, path)
    unity, margin = min(unity_crossings(frequency, gain), key=lambda crossing: crossing[1])
    return {
        "q1_load_v": q1_load,
        "loop_dc_gain_db": 20 * np.log10(np.abs(gain[0])),
        "unity_mhz": unity / 1e6,
        "phase_margin_deg": margin,
    }


def main():
    return command_bench("loop", measure)


if __name__ == "__main__":
    sys.exit(main())
