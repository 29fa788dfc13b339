* wake: enable from the settled disabled state with a 1 mV, 40 MHz tone
.include fixture.inc

.param pol=0 tpulse=100n rload=50

.param tone=1 vtone=1m tenable=200n
* The dc values hold enable high for the operating point of the final gain. The
* transients start from the waveforms instead, with enable low.
vemf emf 0 dc 0 ac 1 sin(0 {tone*vtone} 40meg)
ven ena 0 dc {vdd} pwl(0 0 {tenable} 0 {tenable + 1n} {vdd})

.control
set wr_singlescale
set wr_vecnames
alterparam tone = 1
reset
tran 100p 2u 0 200p
wrdata wake1.txt v(load) i(vdd) v(ready)
destroy all
alterparam tone = -1
reset
tran 100p 2u 0 200p
wrdata wake2.txt v(load) i(vdd)
destroy all
.endc

.include wake_gain.inc
