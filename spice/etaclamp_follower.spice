* Mirror unit: vbn sets nfet_01v8_lvt w=20 l=4 at 10 uA, vbp sets pfet_01v8_lvt w=40 l=4 at 10 uA
.subckt etaclamp_follower in out vbn vbp en en_n vdd vss
* vbp is not used by this circuit and stays on the port list for the interface.

* Replica stack
xsw1 top en_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 10 mV at 0.1 mA
xn1 top top mid mid sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ output NMOS over 16
xp1 rep rep mid mid sky130_fd_pr__pfet_01v8_lvt w=25 l=0.37 nf=4 ad=3.625 as=5.438 pd=26.16 ps=39.24  $ output PMOS over 16
xn2 rep vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=4 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5  $ ten units, 0.1 mA

* Gate bias and coupling
xr1 top gn vss sky130_fd_pr__res_high_po w=0.35 l=42  $ 43 kohm, 40 ns
xr2 rpb gp vss sky130_fd_pr__res_high_po w=0.35 l=28  $ 29 kohm, 40 ns
* The gp bias path is opened while disabled. Otherwise gp, pulled to vdd, forward-biases the
* replica PMOS drain into its own well and about 10 uA flows at ff.
xsw4 rpb en rep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small against 29 kohm
* The LNA output swings rail to rail in the pulse, and gn rests at the supply. xpass stops
* passing the swing once fin nears vdd less a threshold, so gn rises at most about 0.6 V
* above vdd.
xpass fin vdd in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 0.2 to 0.9 kohm at rest, cut off near vdd - 0.65 V, fin on the shared strip
xc1 fin gn sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, divider 0.87
xc2 in gp sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ 1.2 pF, divider 0.87

* Output pair
xn3 vdd gn src src sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5  $ 34 mS at 2 mA
xp3 vss gp src src sky130_fd_pr__pfet_01v8_lvt w=400 l=0.37 nf=64 ad=58 as=59.81 pd=418.6 ps=431.6  $ 15 mS, L against DIBL

* Series resistor, five in parallel
xr3 src out vss sky130_fd_pr__res_high_po w=5.73 l=0.6  $ 107 ohm each
xr4 src out vss sky130_fd_pr__res_high_po w=5.73 l=0.6  $ 107 ohm each
xr5 src out vss sky130_fd_pr__res_high_po w=5.73 l=0.6  $ 107 ohm each
xr6 src out vss sky130_fd_pr__res_high_po w=5.73 l=0.6  $ 107 ohm each
xr7 src out vss sky130_fd_pr__res_high_po w=5.73 l=0.6  $ 107 ohm each

* Power-down
xsw2 gn en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, gate only
xsw3 gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, gate only
.ends etaclamp_follower
