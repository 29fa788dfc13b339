* Output impedance readout on R in series with L, with C across
.param acmag=1 rout=50 lout=1p cout=20p

itest 0 out dc 0 ac {acmag}
rout out mid {rout}
lout mid 0 {lout}
cout out 0 {cout}

.include ../../benches/zout_measure.inc
.end
