* noise bench body, shared with the diode-capacitance sweep
.param pol=0 tpulse=100n rload=50

vemf emf 0 dc 0 ac 1
ven ena 0 {vdd}

.include snr_measure.inc
