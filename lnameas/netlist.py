# ==============================================================================
# netlist.py: served netlists, searched and flattened for command benches
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from .wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice/lna_core.spice"
TOP = ROOT / "spice/lna.spice"
COIL = ROOT / "spice/coil.spice"

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def nodes_and_model(words):
    """Nodes and model (or subcircuit) of an X or M device line."""
    fields = [word for word in words[1:] if "=" not in word]
    return fields[:-1], fields[-1] if fields else ""


def parameters(words):
    """Instance parameters of a device line, by lower-case name."""
    return dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)


def value(text):
    """A SPICE number with its scale suffix (5u, 0.1397m, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def same_net(net, name):
    """Whether a netlist net is the schematic net `name`, also after the
    flattening of an extraction (xbias/refcol written as xbias_refcol)."""
    net, name = net.lower(), name.lower()
    return net == name or any(net.endswith(separator + name) for separator in "_./:")


def parse(lines):
    """Subcircuits by name: ports, device lines and their line numbers.

    ngspice keeps the first definition of a subcircuit and ignores the
    others, so a later one is skipped here too (signoff serves a parent's
    netlist with its children ahead of the children's own).
    """
    cells, current = {}, None
    for number, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            current = None if name in cells else name
            if current is not None:
                cells[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word],
                                  "devices": [], "numbers": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            cells[current]["devices"].append(words)
            cells[current]["numbers"].append(number)
    return cells


def instance_paths(cells, cell, top, prefix):
    """Every instance path of `cell` below `top`, whose own path is prefix."""
    if top == cell:
        return [prefix]
    paths = []
    for words in cells.get(top, {"devices": []})["devices"]:
        if words[0][0].lower() != "x":
            continue
        _, child = nodes_and_model(words)
        if child.lower() in cells:
            paths += instance_paths(cells, cell, child.lower(), f"{prefix}.{words[0].lower()}")
    return paths


def flatten(cells, top, prefix, nets):
    """Every kit device placed below `top`, whose instance path is prefix and
    whose ports meet the deck nodes `nets`: instance path, model, nodes as
    ngspice names them, and parameters."""
    mapping = dict(zip(cells[top]["ports"], [net.lower() for net in nets]))
    devices = []
    for words in cells[top]["devices"]:
        nodes, model = nodes_and_model(words)
        path = f"{prefix}.{words[0].lower()}"
        placed = [node.lower() if node == "0" else mapping.get(node.lower(), f"{prefix}.{node.lower()}")
                  for node in nodes]
        if model.lower() in cells:
            devices += flatten(cells, model.lower(), path, placed)
        else:
            devices.append({"path": path, "model": model.lower(), "nodes": placed, "parameters": parameters(words)})
    return devices


def cells_text(netlist):
    """The cells that signoff serves, with the levels above that it does not."""
    parts = [netlist]
    if not re.search(r"^\s*\.subckt\s+lna_core\b", netlist, re.MULTILINE | re.IGNORECASE):
        parts.append(CORE.read_text())
    parts.append(COIL.read_text())
    parts.append("\n".join(line for line in TOP.read_text().splitlines()
                           if not line.lower().startswith(".include")))
    return "\n".join(parts)


def run_ngspice(folder, deck, log):
    """Runs one deck in folder, keeps its output in the log file, and fails on
    an ngspice error. signoff's bench time-out bounds the run."""
    folder = Path(folder)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed, see {folder / log}")
    return text


def served_core_extracted(netlist):
    """Whether the served lna_core is the Magic extraction (signoff heads it
    with a comment line) rather than the schematic."""
    return bool(re.search(r"^\*\s*lna_core, extracted", netlist, re.MULTILINE | re.IGNORECASE))


def command_bench(name, measure, settings=()):
    """Runs a command bench. measure(folder, header, netlist, settings) gets
    signoff's run folder, header and served netlist text, and the named
    SIGNOFF_ variables; its figures are printed as `name = number`. Returns the
    exit code: 1 when the environment is incomplete or a run or measure fails."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        values = {setting: os.environ[setting] for setting in settings}
    except KeyError as error:
        print(f"{name}: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    try:
        figures = measure(folder, header, netlist, values)
    except (MeasureError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    # signoff labels a command's figures as schematic ones, so each says
    # which core it was served
    figures["served_core_extracted"] = 1.0 if served_core_extracted(netlist) else 0.0
    for figure, number in figures.items():
        print(f"{figure} = {number:.5f}")
    return 0
