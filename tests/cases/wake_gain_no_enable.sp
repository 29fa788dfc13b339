* Wake readout of the settled gain with no enable time
.param vdd=1.8 vtone=1m

vemf emf 0 dc 0 ac 1 sin(0 {vtone} 40meg)
ven ena 0 dc {vdd}
rpole emf load 1k

.include ../../benches/wake_gain.inc
.end
