* Power-down readout on a known supply current and known node levels
.param vdd=1.8 rleak=1.2meg in_parked=0.3 in_enabled=0.8 out_parked=0.9 out_enabled=0.7

vdd vdd 0 {vdd}
rleak vdd 0 {rleak}

* enable low in the transient and high at the operating point, as in the bench
ven ena 0 dc {vdd} pwl(0 0 1 0)

* The extra supply current with enable high must not reach idd_ua.
bsupply vdd 0 i = 1m*v(ena)/vdd

bin in 0 v = in_parked + (in_enabled - in_parked)*v(ena)/vdd
.subckt levels ena vss
blna lna_out vss v = out_parked + (out_enabled - out_parked)*v(ena)/vdd
.ends levels
xtop ena 0 levels

.include ../../benches/powerdown_measure.inc
.end
