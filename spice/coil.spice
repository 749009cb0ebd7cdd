* ==============================================================================
* coil.spice: lumped ladder coil, Q of 12 at 4.5 GHz
* ==============================================================================
* Series loss is fixed at omega L / Q for 4.5 GHz, so Q rises with frequency
* as it does in a real spiral below its self-resonance.

.subckt coil a b l=1n
.param rs = {2 * 3.14159265 * 4.5e9 * l / 12}
L1 a mid {l}
R1 mid b {rs}
.ends coil
