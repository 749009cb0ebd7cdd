#!/usr/bin/env python3
# ==============================================================================
# lna_bias_sch.py: types out the lna_bias schematic
# ==============================================================================

import os
import sys

CLEAD_SIDE = "5e-6"
RTAIL_L    = "30e-6"
PMOS_W     = "40u"
PMOS_L     = "0.5u"
PMOS_NG    = 8
COPY_W     = "37.2u"
STACK_W    = "2u"
STACK_NG   = 1
START_W    = "0.15u"
START_L    = "1u"
CLAMP_W    = "4u"

lines = []
label_count = [0]


def text(body, x, y, size=0.2):
    lines.append("T {%s} %d %d 0 0 %s %s {}" % (body, x, y, size, size))


def label(x, y, net, right):
    label_count[0] += 1
    lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}"
                 % (x, y, 1 if right else 0, label_count[0], net))


def npn(name, x, y, c, b, e, nx=1):
    lines.append("C {sg13g2_pr/npn13G2.sym} %d %d 0 0 {name=%s model=npn13G2 spiceprefix=X Nx=%d}"
                 % (x, y, name, nx))
    label(x + 20, y - 30, c, True)
    label(x - 20, y, b, False)
    label(x + 20, y + 30, e, True)
    label(x + 20, y, "vss", True)


def rppd(name, x, y, p, m, w, l):
    lines.append("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=vss spiceprefix=X b=0 m=1}"
                 % (x, y, name, w, l))
    label(x, y - 30, p, True)
    label(x, y + 30, m, True)


def cmim(name, x, y, c0, c1, side):
    lines.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s w=%s l=%s model=cap_cmim m=1 spiceprefix=X}"
                 % (x, y, name, side, side))
    label(x, y - 30, c0, True)
    label(x, y + 30, c1, True)


def mos(kind, name, x, y, d, g, s, w, l, ng):
    lines.append("C {sg13g2_pr/sg13_lv_%s.sym} %d %d 0 0 {name=%s w=%s l=%s ng=%d m=1 model=sg13_lv_%s spiceprefix=X}"
                 % (kind, x, y, name, w, l, ng, kind))
    body = "vss" if kind == "nmos" else "vdd"
    top, bottom = (d, s) if kind == "nmos" else (s, d)
    label(x + 20, y - 30, top, True)
    label(x - 20, y, g, False)
    label(x + 20, y + 30, bottom, True)
    label(x + 20, y, body, True)


# ------------------------------------------------------------------------------
# header and ports
# ------------------------------------------------------------------------------

lines += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {------------------------------------------------------------\n"
             "lna_bias.sch: HBT reference, loop buffer and power-down\n"
             "------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}")
text("Typed out by lna_bias_sch.py. Edit the script rather than this file.", -300, -330)

text("ports", -300, -260, 0.25)
ports = [("ipin", "iref"), ("ipin", "en"), ("opin", "bias"),
         ("opin", "nsink"), ("iopin", "vdd"), ("iopin", "vss")]
for i, (sym, net) in enumerate(ports):
    lines.append("C {%s.sym} -280 %d 0 0 {name=p%d lab=%s}" % (sym, -220 + 30 * i, i + 1, net))

# ------------------------------------------------------------------------------
# reference and base-feed replica
# ------------------------------------------------------------------------------

text("reference and base-feed replica", 0, -260, 0.25)
npn("Qref", 40, -120, "refcol", "refbase", "vss")
text("Nx=1 at 200 uA, the current\ndensity of Q1's 30 emitters", 80, -200)
rppd("Rreplica", 260, -120, "drive", "refbase", "1e-6", "139.7e-6")
text("36 kohm = 30 x (RB + Rfilter) in the\nsame width, so the base drop tracks\nQ1's at every beta", 280, -200)
cmim("Clead", 480, -120, "drive", "refbase", CLEAD_SIDE)
text("About 38 fF of lead across the replica\nfor loop phase margin", 500, -200)

# ------------------------------------------------------------------------------
# loop buffer
# ------------------------------------------------------------------------------

text("loop buffer", 0, 40, 0.25)
text("Sources Q1's base current from vdd and holds\nthe reference collector (refcol) near drive.", 0, 70)
mos("pmos", "M3", 40, 220, "mirror", "mirror", "vdd", "2u", "0.5u", 1)
mos("pmos", "M4", 220, 220, "drive", "mirror", "vdd", "8u", "0.5u", 4)
text("1 : 4 mirror, slews drive\nat up to 4x the tail", 260, 150)
mos("nmos", "M1", 40, 360, "mirror", "refcol", "tail", "1u", "0.5u", 1)
mos("nmos", "M2", 220, 360, "drive", "drive", "tail", "4u", "0.5u", 2)
text("M2 four times M1 so refcol\nsits within 30 mV of drive", 260, 290)
rppd("Rtail", 130, 480, "tail", "tailfoot", "1e-6", RTAIL_L)
mos("nmos", "Mtail", 110, 600, "tailfoot", "en", "vss", "2u", "0.13u", 1)
text("7.8 kohm: about 42 uA, and the\ntail grows while refcol is high", 150, 440)
text("Opens the tail when off, so M1's\nleakage is not mirrored into drive", 150, 560)
mos("nmos", "Mclamp", 620, 360, "refcol", "refcol", "drive", CLAMP_W, "0.13u", 1)
text("Wake clamp. Mclamp holds refcol within\none Vgs of drive and passes Mpcopy's\ncurrent into drive. Off in steady state.\nNo boost device from refcol to the mirror\nnode: with one, Newton from all-zero nodes\nfailed at some corners and mismatch draws.", 480, 230)

# ------------------------------------------------------------------------------
# filter
# ------------------------------------------------------------------------------

text("filter", 760, 40, 0.25)
rppd("Rfilter", 800, 180, "drive", "bias", "1e-6", "0.5e-6")
text("199 ohm: small beside RB, so the\nbase node keeps its own time constant", 820, 120)
cmim("Cfilter", 800, 320, "bias", "vss", "36e-6")
text("1.95 pF: 0.4 ns with Rfilter,\nbias near 18 ohm at 4.5 GHz", 820, 280)

# ------------------------------------------------------------------------------
# NMOS reference and copy mirror
# ------------------------------------------------------------------------------

text("NMOS reference and copy mirror", 0, 790, 0.25)
rppd("Rlink", 40, 950, "iref", "nsink", "2e-6", "0.5e-6")
text("100 ohm link joins the iref pin to nsink.\nMref's gate sits past it, so its drop\nonly raises the pin voltage", 80, 870)
mos("nmos", "Mref", 360, 950, "nsink", "nsink", "vss", "10u", "0.5u", 2)
text("Follower sink unit, 100 uA PTAT,\ncopied 45 times by lna_follower", 400, 870)
mos("nmos", "Mcopy", 620, 1010, "copydrain", "nsink", "vss", "20u", "0.5u", 4)
text("Two units of Mref: 2 x iref", 660, 1060)
mos("nmos", "Mcascode", 620, 890, "pgate", "cbias", "copydrain", "20u", "0.5u", 4)
text("Holds Mcopy's drain near nsink.\nAt l=0.5u an open drain at pgate\nwould copy up to 27% high", 660, 800)
mos("pmos", "Mpdiode", 880, 950, "pgate", "pgate", "vdd", PMOS_W, PMOS_L, PMOS_NG)
mos("pmos", "Mpcopy", 1060, 950, "refcol", "pgate", "vdd", COPY_W, PMOS_L, PMOS_NG)
text("Sources 200 uA into Qref's collector.\nMpcopy is 7% narrower than Mpdiode to\noffset Q1's higher Vce (Early effect)\nand the PMOS Vds mismatch", 1100, 860)

# ------------------------------------------------------------------------------
# cascode bias
# ------------------------------------------------------------------------------

text("cascode bias", 0, 1130, 0.25)
text("Mref's Vgs plus a cascode Vgs, made by two units\nat Mref's density from a 10 uA PTAT copy of pgate", 0, 1160)
mos("pmos", "Mpstack", 40, 1300, "cbias", "pgate", "vdd", "2u", "0.5u", 1)
mos("pmos", "Mstart", 220, 1300, "cbias", "en_n", "vdd", START_W, START_L, 1)
text("Small start-up current. pgate sits at vdd\nat wake, so Mpstack alone would\nnever turn the cascode on", 260, 1220)
mos("nmos", "Mstacktop", 400, 1300, "cbias", "cbias", "stackmid", STACK_W, "0.5u", STACK_NG)
mos("nmos", "Mstackfoot", 400, 1440, "stackmid", "stackmid", "vss", STACK_W, "0.5u", STACK_NG)
# ------------------------------------------------------------------------------
# enable and power-down
# ------------------------------------------------------------------------------

text("enable and power-down", 0, 1530, 0.25)
text("With nsink, refcol and drive held low, pgate held at\nvdd and the tail opened, the block draws only leakage\nwhen off.", 0, 1560)
text("en inverter, near minimum size.\nIt only drives switch gates", 80, 1640)
mos("pmos", "Minvp", 40, 1710, "en_n", "en", "vdd", "1u", "0.13u", 1)
mos("nmos", "Minvn", 40, 1830, "en_n", "en", "vss", "0.5u", "0.13u", 1)
mos("nmos", "Moffbias", 260, 1750, "bias", "en_n", "vss", "2u", "0.13u", 1)
text("Q1's base below 0.3 V", 300, 1680)
mos("nmos", "Moffdrive", 440, 1750, "drive", "en_n", "vss", "1u", "0.13u", 1)
mos("nmos", "Moffsink", 620, 1750, "nsink", "en_n", "vss", "2u", "0.13u", 1)
text("Sinks iref, so the pin sits\nnear 40 mV when off", 660, 1670)
mos("nmos", "Moffref", 800, 1750, "refcol", "en_n", "vss", "1u", "0.13u", 1)
text("Holds Qref at Vce = 0 when off", 840, 1690)
mos("pmos", "Moffpgate", 980, 1750, "pgate", "en", "vdd", "1u", "0.13u", 1)
text("Pulls pgate to vdd, which turns\nMpdiode and Mpcopy off at once", 1020, 1670)

target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "lna_bias.sch")
with open(target, "w") as handle:
    handle.write("\n".join(lines) + "\n")
