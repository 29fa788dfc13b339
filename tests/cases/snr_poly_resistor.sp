* SNR readout on a kit poly resistor into a noiseless one
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vemf emf 0 dc 0 ac 1
xr emf load 0 sky130_fd_pr__res_high_po w=0.35 l=10
rdivider load 0 20k noisy=0

* a copy with 0.1 V across, for the resistance
vsense top 0 0.1
xcopy top 0 0 sky130_fd_pr__res_high_po w=0.35 l=10

.control
op
let resistance_ohm = -0.1/i(vsense)
print resistance_ohm
.endc

.include ../../benches/snr_measure.inc
.end
