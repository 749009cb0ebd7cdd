* ==============================================================================
* fixture.spice: bench supply and PTAT reference current
* ==============================================================================

* supply
Vdd    vdd    0  {vdd}

* PTAT reference through a PMOS mirror from its own supply
Vbench vbench 0  {vdd}
Bptat  pgate  0  I = 100u * (temper + 273.15) / 300.15
XMref  pgate pgate vbench vbench sg13_lv_pmos w=20u l=1u ng=4 m=1
XMout  irefm pgate vbench vbench sg13_lv_pmos w=20u l=1u ng=4 m=1
Viref  irefm iref  0
