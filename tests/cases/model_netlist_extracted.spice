* etaclamp_core as an extraction brings it: devices and parasitic capacitors
.subckt etaclamp_core in lna_out en en_n vdd vss
X0 lna_out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
X1 lna_out in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
C0 in vss 2.1e-15
.ends etaclamp_core
