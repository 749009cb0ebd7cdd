# ==============================================================================
# test_design_sim.py: design equations against the simulated first cut
# ==============================================================================
# The equations lump rb, take beta and Cje at one bias point and leave out the
# substrate network and the follower's input conductance. On the first cut
# they land within 6% on R_in and 3% on C_in, so 15% and 10% are held: tight
# enough to catch a lost Miller factor or a wrong emitter count, loose enough
# for the lumped model.
#
# The noise equations take rb at zero bias and leave out the substrate
# transistor's base resistance, the sink, MFP, the MIM losses and the bias
# block. Over the band they land 0.016 to 0.026 dB under .noise, so 0.1 dB is
# held, about 6% of F - 1. Every term of F - 1 above 0.06 (each coil, Q1's
# resistance and collector shot, RB, RF) then fails the test when doubled or
# halved.

import numpy as np
import pytest

from conftest import ROOT
from design import equations as eq
from design.lna_design import BAND_HZ, CENTRE_HZ, Choices, noise_figure, size_ladder, stage
from kit import TT_LIBRARIES, bench_text, figures, run_deck

DECK = """input: series R and C at rfb, tt
{libraries}
.include {root}/build/xschem/lna_gain.spice
.include {root}/build/xschem/lna_step.spice
.include {root}/build/xschem/lna_follower.spice
.include {root}/build/xschem/lna_bias.spice
.include {root}/spice/lna_core.spice
.include {root}/benches/fixture.spice

Ven   en      0 {{vdd}}
Vlg   lowgain 0 {{{lowgain} * vdd}}
Vrfb  rfb     0 dc 0 ac 1
Rload rfout   0 50
Cmix  rfout   0 150f
Xcore 0 rfb rfout vdd 0 en lowgain iref lna_core

.control
ac lin 1 {frequency} {frequency}
let z = -1 / i(vrfb)
let r_in = real(z)
let c_in = -1 / (2 * pi * {frequency} * imag(z))
echo "r_in = $&r_in"
echo "c_in = $&c_in"
.endc
.end
"""


@pytest.mark.parametrize("low_gain", [False, True])
def test_series_input_against_simulation(tmp_path, low_gain):
    deck = DECK.format(libraries=TT_LIBRARIES, root=ROOT, lowgain=int(low_gain), frequency=CENTRE_HZ)
    simulated = figures(run_deck(deck, tmp_path))
    r_in, c_in = eq.series_rc(stage(Choices(), CENTRE_HZ, low_gain)["z_rfb"], CENTRE_HZ)
    assert r_in == pytest.approx(simulated["r_in"], rel=0.15)
    assert c_in == pytest.approx(simulated["c_in"], rel=0.10)


# ==============================================================================
# Noise figure over the band
# ==============================================================================

NOISE_TOLERANCE_DB = 0.1
NOISE_POINTS = 55
LEAVES = ("lna_gain", "lna_step", "lna_follower", "lna_bias")

EVERY_POINT = """let nf_hg_4g5_db = nf[28]
let point = 0
while point < length(nf)
  let value = nf[point]
  echo "nf_$&point = $&value"
  let point = point + 1
end"""


def test_noise_figure_against_simulation(tmp_path):
    includes = "".join(f".include {ROOT}/build/xschem/{leaf}.spice\n" for leaf in LEAVES)
    deck = bench_text("noise.sp", {
        ".include $ROOT/spice/lna.spice": includes + ".include $ROOT/spice/lna.spice",
        "let nf_hg_4g5_db = nf[28]": EVERY_POINT,
    })
    simulated = figures(run_deck(deck, tmp_path))
    assert len([name for name in simulated if name.startswith("nf_") and name[3:].isdigit()]) == NOISE_POINTS

    choices = Choices()
    ladder = size_ladder(choices)
    frequencies = np.linspace(*BAND_HZ, NOISE_POINTS)
    errors = [noise_figure(choices, ladder, frequency) - simulated[f"nf_{point}"]
              for point, frequency in enumerate(frequencies)]
    worst = int(np.argmax(np.abs(errors)))
    assert abs(errors[worst]) < NOISE_TOLERANCE_DB, \
        f"{errors[worst]:+.3f} dB at {frequencies[worst] / 1e9:.2f} GHz"
