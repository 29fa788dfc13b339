* transducer, pulser, coupling capacitor and load around etaclamp_top, without the diode card
.include ../spice/etaclamp_core.spice
.include ../spice/etaclamp_top.spice
.include environment.inc

xtop in out en ready vdd 0 etaclamp_top
