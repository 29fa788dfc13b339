* Wake readout of the settled gain on a known pole and an enabled gain stage
.param vdd=1.8 tone=1 vtone=1m tenable=200n acmag=1

vemf emf 0 dc 0 ac {acmag} sin(0 {tone*vtone} 40meg)
ven ena 0 dc {vdd} pwl(0 0 {tenable} 0 {tenable + 1n} {vdd})

* pole at 40 MHz, then a gain of 2 with enable high and none with it low
rpole emf pole 1k
cpole pole 0 3.9789p
bstage load 0 v = 2*v(pole)*v(ena)/vdd

.include ../../benches/wake_gain.inc
.end
