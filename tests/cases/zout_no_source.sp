* Output impedance readout with no test current
vout out 0 dc 0 ac 1
rout out 0 50

.include ../../benches/zout_measure.inc
.end
