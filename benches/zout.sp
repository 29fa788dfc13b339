* zout: output impedance at the pin, 20 to 80 MHz
.include fixture.inc

* The coax is taken off, so the pin sees only the test current.
.param pol=0 tpulse=100n rload=1g
vemf emf 0 0
ven ena 0 {vdd}
itest 0 out dc 0 ac 1

.include zout_measure.inc
