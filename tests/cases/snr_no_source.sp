* SNR readout with the echo source under another name
vin emf 0 dc 0 ac 1
rnoisy emf load 10k
rdivider load 0 10k noisy=0

.include ../../benches/snr_measure.inc
.end
