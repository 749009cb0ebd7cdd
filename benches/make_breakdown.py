#!/usr/bin/env python3
# ==============================================================================
# make_breakdown.py: types out breakdown.sp from the leaf netlists
# ==============================================================================
# Every npn13G2 and sg13_lv device of the core gets its probes, so the deck
# must be typed out again after any schematic change (tests check this).

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice/lna_core.spice"
NETLISTS = ROOT / "build/xschem"
DECK = ROOT / "benches/breakdown.sp"

# Deck instance of lna and lna's instance of the core
TOP_PORTS = {"rfin": "rfin", "rfout": "rfout", "vdd": "vdd", "vss": "0",
             "en": "en", "lowgain": "lowgain", "iref": "iref"}
CORE_PATH = "xdut.xcore"

# DC resistance from each HBT group's base to its driver: the resistors in the
# path, by instance, summed at their drawn size
BASE_PATHS = {
    "q1":   ["xgain.xrb", "xbias.xrfilter"],
    "q2":   ["xgain.xrl"],
    "qref": ["xbias.xrreplica"],
}


def subcircuits(text):
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        name, ports, body = match.groups()
        lines = [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]
        cells[name.lower()] = (ports.split(), lines)
    return cells


def rppd_ohms(parameters):
    width = float(parameters["w"])
    length = float(parameters["l"])
    bends = float(parameters.get("b", 0))
    return 70e-6 / width + 260.0 * ((bends + 1) * length + (1.081 * (width + 6e-9) + 0.18e-6) * bends) / (width + 6e-9)


def flatten():
    """Every kit device in the core, with its nets as the deck names them."""
    cells = subcircuits(CORE.read_text())
    for path in sorted(NETLISTS.glob("lna_*.spice")):
        cells.update(subcircuits(path.read_text()))
    core_ports, core_lines = cells["lna_core"]
    core_nets = dict(zip(core_ports, ["rfin", "rfb", "rfout", "vdd", "vss", "en", "lowgain", "iref"]))

    def core_net(net):
        if net in core_nets:
            outer = core_nets[net]
            return TOP_PORTS.get(outer, f"xdut.{outer}")
        return f"{CORE_PATH}.{net}"

    devices = []
    for words in core_lines:
        instance, *rest = words
        nets = [word for word in rest if "=" not in word]
        cell = nets[-1].lower()
        if cell not in cells or not cell.startswith("lna_"):
            continue
        ports, lines = cells[cell]
        mapping = {port: core_net(net) for port, net in zip(ports, nets[:-1])}
        prefix = f"{CORE_PATH}.{instance.lower()}"
        for device in lines:
            name, *fields = device
            nodes = [field for field in fields if "=" not in field]
            parameters = dict(field.split("=", 1) for field in fields if "=" in field)
            model = nodes[-1]
            path = lambda net: mapping.get(net, f"{prefix}.{net}")
            devices.append({
                "name": f"{instance.lower()}.{name.lower()}",
                "path": f"{prefix}.{name.lower()}",
                "model": model,
                "nodes": [path(net) for net in nodes[:-1]],
                "parameters": parameters,
            })
    return devices


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def difference(first, second):
    if second == "0":
        return voltage(first)
    if first == "0":
        return f"-{voltage(second)}"
    return f"{voltage(first)} - {voltage(second)}"


# Each sequence runs twice, the second time with the weak-avalanche term of
# every HBT's model (VBIC avc1) at zero; held keeps lowgain high from DC
SEQUENCES = [
    {"name": "switched", "held": 0, "stop": "110n", "power_down": "(time lt 10n) + (time gt 100n)"},
    {"name": "held",     "held": 1, "stop": "80n",  "power_down": "(time lt 10n) + (time gt 70n)"},
]


def deck_text(devices):
    resistors = {device["name"]: rppd_ohms(device["parameters"]) for device in devices if device["model"] == "rppd"}
    groups = {}
    for device in devices:
        if device["model"] == "npn13G2":
            collector, base, emitter = device["nodes"][:3]
            groups.setdefault((collector, base, emitter), []).append(device)

    saves, lets, base_lets, names, base_names, models = [], [], [], [], [], []
    for (collector, base, emitter), members in groups.items():
        label = members[0]["name"].split(".")[1][1:]
        if len(members) > 1:
            label = label[:-1]
        if label not in BASE_PATHS:
            raise SystemExit(f"make_breakdown: no base path for HBT group {label}")
        base_ohms = sum(resistors[name] for name in BASE_PATHS[label])
        ic = " + ".join(f"@q.{member['path']}.qnpn13g2[ic]" for member in members)
        ib = " + ".join(f"@q.{member['path']}.qnpn13g2[ib]" for member in members)
        saves += [f"@q.{member['path']}.qnpn13g2[{kind}]" for member in members for kind in ("ic", "ib")]
        saves += [node for node in (collector, base, emitter) if node != "0"]
        models += [f"altermod @{member['path']}:npn13g2_nx_vbic[avc1] = 0" for member in members]
        lets += [
            f"let {label}_vce = {difference(collector, emitter)}",
            f"let {label}_vbe = {difference(base, emitter)}",
            f"let {label}_ic = {ic}",
            f"let {label}_ib = {ib}",
            f"let {label}_rbase = {base_ohms:.1f} + 0 * time",
        ]
        base_lets += [f"let {label}_ic = {ic}", f"let {label}_ib = {ib}"]
        names += [f"{label}_{field}" for field in ("vce", "vbe", "ic", "ib", "rbase")]
        base_names += [f"{label}_ic", f"{label}_ib"]

    for device in devices:
        if not device["model"].startswith("sg13_lv_"):
            continue
        drain, gate, source = device["nodes"][:3]
        label = device["name"].replace(".x", "_").lstrip("x")
        saves += [node for node in (drain, gate, source) if node != "0"]
        lets += [f"let {label}_vgs = {difference(gate, source)}", f"let {label}_vgd = {difference(gate, drain)}"]
        names += [f"{label}_vgs", f"{label}_vgd"]

    unique = list(dict.fromkeys(voltage(save) if not save.startswith("@") else save for save in saves))
    save_lines = "\n".join(f"save {' '.join(unique[index:index + 4])}" for index in range(0, len(unique), 4))
    write_lines = "\n".join(f"+ {' '.join(names[index:index + 6])}" for index in range(0, len(names), 6))

    runs = []
    for sequence in SEQUENCES:
        reset = "" if sequence is SEQUENCES[0] else f"alterparam held = {sequence['held']}\nreset\n"
        runs.append(RUN.format(
            reset=reset, saves=save_lines, lets="\n".join(lets), names=write_lines,
            base_lets="\n".join(base_lets), base_names=" ".join(base_names), models="\n".join(models),
            **sequence))
    return TEMPLATE.format(runs="\n".join(runs))


TEMPLATE = """breakdown: every HBT and sg13_lv device through every state at 1.575 V
* ==============================================================================
* breakdown.sp: device voltages through every state with a tone
* ==============================================================================
* Typed out by benches/make_breakdown.py from the leaf netlists; edit that
* script, not this deck. A -10 dBm tone runs throughout both sequences.
*
* switched: power-down to 10 ns, en rises at 10 ns, lowgain rises at 50 ns
* and falls at 65 ns, en falls at 80 ns; power-down is judged from 100 ns.
* held: lowgain high from DC, en rises at 10 ns and falls at 50 ns; power-down
* is judged from 70 ns.
*
* Each sequence is run again with avc1 = 0 in every HBT, so that the post
* script can tell avalanche current from displacement current in the base.

.include $ROOT/spice/lna.spice
.include $ROOT/benches/fixture.spice

.param held = 0

* control pins through 1 kohm, 50 ps edges
Ven       ens 0       PULSE(0 {{vdd}} 10n 50p 50p {{70n - 30n * held}} 1u)
Ren       ens en      1k
Vlowgain  lgs 0       PULSE({{held * vdd}} {{vdd}} 50n 50p 50p 15n 1u)
Rlowgain  lgs lowgain 1k

* -10 dBm tone from 50 ohm
Vtone src   0     SIN(0 0.2 4.5e9)
Rsrc  src   rfin  50
Rload rfout 0     50
Cmix  rfout 0     150f

Xdut rfin rfout vdd 0 en lowgain iref lna

.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

RUN = """
* ------------------------------------------------------------------------------
* {name}
* ------------------------------------------------------------------------------
{reset}{saves}
tran 4p {stop} 0 8p

let pdwin = {power_down}
{lets}

wrdata {name}.txt pdwin
{names}

* avalanche off
{models}
tran 4p {stop} 0 8p
{base_lets}
wrdata {name}_noavl.txt {base_names}
"""


def main():
    text = deck_text(flatten())
    if len(sys.argv) > 1 and sys.argv[1] == "--print":
        sys.stdout.write(text)
    else:
        DECK.write_text(text)


if __name__ == "__main__":
    main()
