* loop_core_extracted: a short etaclamp_core as extraction writes it, with the sizes of spice/ in fewer fingers
.subckt etaclamp_core in lna_out en en_n vdd vss
X0 net_4_10 in lna_out vss sky130_fd_pr__nfet_01v8_lvt ad=8.7 pd=61.2 as=8.7 ps=61.2 w=60 l=0.5
X1 lna_out in net_4_10 vss sky130_fd_pr__nfet_01v8_lvt ad=8.7 pd=61.2 as=8.7 ps=61.2 w=60 l=0.5
X2 net_4_20 in lna_out vdd sky130_fd_pr__pfet_01v8_lvt ad=8.7 pd=61.2 as=8.7 ps=61.2 w=60 l=0.5
X3 lna_out in net_4_20 vdd sky130_fd_pr__pfet_01v8_lvt ad=8.7 pd=61.2 as=8.7 ps=61.2 w=60 l=0.5
X4 net_4_20 in lna_out vdd sky130_fd_pr__pfet_01v8_lvt ad=8.7 pd=61.2 as=8.7 ps=61.2
+ w=60 l=0.5
X5 net_4_10 en vss vss sky130_fd_pr__nfet_01v8 ad=21.8 pd=150.6 as=21.8 ps=150.6 w=150 l=0.35
X6 vdd en_n net_4_20 vdd sky130_fd_pr__pfet_01v8 ad=72.5 pd=501 as=72.5 ps=501 w=500 l=0.35
X7 lna_out lna_out net_9_30 vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.41 as=0.12 ps=1.41 w=0.42 l=20
X8 net_9_30 lna_out vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.41 as=0.12 ps=1.41 w=0.42 l=20
X9 lna_out lna_out net_9_40 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.48 pd=3.93 as=0.48 ps=3.93 w=1.68 l=20
X10 net_9_40 lna_out vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.48 pd=3.93 as=0.48 ps=3.93 w=1.68 l=20
X11 vdd lna_out net_20_5 vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.15
X12 net_20_5 lna_out vdd vss sky130_fd_pr__nfet_01v8_lvt ad=1.14 pd=8.57 as=0.56 ps=4.28 w=4 l=0.15
X13 net_20_8 lna_out vss vdd sky130_fd_pr__pfet_01v8_lvt ad=2.28 pd=16.57 as=1.12 ps=8.28 w=8 l=0.35
X14 vss lna_out net_20_8 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=0.35
X15 vdd net_30_1 in vss sky130_fd_pr__nfet_01v8 ad=21.8 pd=150.6 as=21.8 ps=150.6 w=150 l=0.15
X16 in net_30_1 vdd vss sky130_fd_pr__nfet_01v8 ad=21.8 pd=150.6 as=21.8 ps=150.6 w=150 l=0.15
X17 vss net_30_2 in vdd sky130_fd_pr__pfet_01v8 ad=72.5 pd=501 as=72.5 ps=501 w=500 l=0.15
X18 in net_30_2 vss vdd sky130_fd_pr__pfet_01v8 ad=72.5 pd=501 as=72.5 ps=501 w=500 l=0.15
X19 net_30_1 net_30_1 vss vss sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.77 as=0.17 ps=1.77 w=0.6 l=0.15
X20 net_30_2 net_30_2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.43 pd=3.57 as=0.43 ps=3.57 w=1.5 l=0.15
X21 in net_20_5 vss sky130_fd_pr__res_high_po_0p35 l=2
X22 in net_20_8 vss sky130_fd_pr__res_high_po_0p35 l=2
X23 lna_out net_40_1 vss sky130_fd_pr__res_high_po_0p35 l=61.5
X24 net_40_1 in vss sky130_fd_pr__res_high_po_0p35 l=61.5
X25 in lna_out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X26 net_30_1 vss sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X27 vdd net_30_2 sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Cw0 in lna_out 2.29e-14
Cw1 in vss 2.14e-13
Cw2 lna_out vss 1.1e-13
Cw3 in net_30_2 1.55e-14
.ends etaclamp_core
