# ==============================================================================
# served.py: schematic and flat core netlists for the tests
# ==============================================================================

import re

import pytest

from conftest import ROOT


def built_cells():
    netlists = sorted((ROOT / "build/xschem").glob("lna_*.spice"))
    if len(netlists) != 4:
        pytest.fail("build/xschem holds no leaf netlists: run make netlists")
    return "\n".join(path.read_text() for path in netlists)


def flat_core(leaves):
    """lna_core flattened as an extraction writes it: leaf nets as INSTANCE_NET,
    devices renumbered, leaf subcircuits gone."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", leaves, re.MULTILINE | re.DOTALL):
        name, ports, body = match.groups()
        cells[name] = ([port for port in ports.split() if "=" not in port],
                       [line.split() for line in body.splitlines() if line.strip() and line[0] not in "*."])
    core = (ROOT / "spice/lna_core.spice").read_text()
    header, *lines = [line.split(";")[0].split() for line in core.splitlines()
                      if line.strip() and line[0] not in "*" and not line.startswith(".ends")]
    devices = []
    for words in lines:
        fields = [word for word in words if "=" not in word]
        cell = fields[-1]
        if cell not in cells:
            devices.append(words[1:])
            continue
        ports, body = cells[cell]
        mapping = dict(zip(ports, fields[1:-1]))
        for device in body:
            nodes = [word for word in device[1:] if "=" not in word]
            renamed = [mapping.get(node, f"{words[0].lower()}_{node}") for node in nodes[:-1]]
            devices.append(renamed + [nodes[-1]] + [word for word in device if "=" in word])
    body = "\n".join(f"X{index} {' '.join(words)}" for index, words in enumerate(devices))
    return f"{' '.join(header)}\n{body}\n.ends lna_core\n"


def served_schematic():
    """The cells as signoff serves them for a bench whose cells are lna_core
    and its leaves: the core's netlist with its leaves ahead, then each leaf."""
    leaves = built_cells()
    return f"{leaves}\n{(ROOT / 'spice/lna_core.spice').read_text()}\n{leaves}"
