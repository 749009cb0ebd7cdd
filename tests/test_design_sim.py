# ==============================================================================
# test_design_sim.py: design equations against the simulated first cut
# ==============================================================================
# The equations lump rb, take beta and Cje at one bias point and leave out the
# substrate network and the follower's input conductance. On the first cut
# they land within 6% on R_in and 3% on C_in, so 15% and 10% are held: tight
# enough to catch a lost Miller factor or a wrong emitter count, loose enough
# for the lumped model.

import numpy as np
import pytest

from conftest import ROOT
from design import equations as eq
from design.lna_design import CENTRE_HZ, Choices, stage
from kit import TT_LIBRARIES, figures, run_deck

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
