* Power-down readout with no LNA output node
.param vdd=1.8

vdd vdd 0 {vdd}
rleak vdd 0 1.2meg
ven ena 0 dc {vdd} pwl(0 0 1 0)
bin in 0 v = 0.3 + 0.5*v(ena)/vdd

.include ../../benches/powerdown_measure.inc
.end
