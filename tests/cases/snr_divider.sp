* SNR readout on a resistor divider with one noisy resistor
.param acmag=1 rnoisy=10k

vemf emf 0 dc 0 ac {acmag}
rnoisy emf load {rnoisy}
rdivider load 0 10k noisy=0

.include ../../benches/snr_measure.inc
.end
