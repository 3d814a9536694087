* Arkramp transfer bench for integrator 1 as drawn: the transfer deck, with the blocks around
* integrator 1 (switch drivers, bias mirror, quantizer) from their schematics as its fixture
.include design/switch_drivers.spice
.include design/bias_mirror.spice
.include design/quantizer.spice
.include benches/transfer.sp
