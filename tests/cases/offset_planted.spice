* ----------------------------------------------------------------------------
* offset_planted.spice
* Comparator with an offset planted by a series source
* ----------------------------------------------------------------------------
* The test includes the built schematic beside this file with its subcircuit
* renamed fia_comparator_core and the latch nodes lp and ln added to its
* ports, so that the bench still reaches them as xdut.lp and xdut.ln. The
* core sees INP - plant, so its trip point moves by +plant.

.param plant = 20m

.subckt fia_comparator INP INN CLK OUTP OUTN VDD VSS
VPLANT INP   inp_core {plant}
xcore  inp_core INN CLK OUTP OUTN VDD VSS lp ln fia_comparator_core
.ends fia_comparator
