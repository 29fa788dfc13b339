* etaclamp_limiter: follower clamps armed from replica rests, restore followers on the LNA output

.subckt etaclamp_limiter in sense en vdd vss
* The limiter stays armed while disabled, so en is not used inside. It stays on the port
* list for the interface.

* follower clamps
* Drains on the rails through poly and sources on the input, so each clamp turns on by itself
* once the input passes a rail, with no loop delay and no pumped gate charge.
xmcn dn gn in vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=45 as=43.5 pd=28 ps=17.4
* 5 um fingers, so each finger's gate poly is short and the gate holds still while the
* input's first edge passes
xmcp dp gp in vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=100 ad=148 as=145 pd=60 ps=58
* wide, so the 43 mA peak needs little overdrive beyond the rest's own threshold

* drain resistors
* The pulser sets the clamp current through the coupling capacitor, so the drain poly takes
* what the clamp would see beyond 1.95 V and leaves it saturated, 0.74 V clear at ss, 85 C.
* Each side is six 5.73 x 0.52 um segments in parallel, 14.7 to 19.5 ohm, which carry the
* 43 mA peak for about 10 ns a pulse at 1.25 mA per um of width. That is beyond the 0.5 mA
* per um up to which the kit states the resistor model valid, an item left open.
xrdn1 vdd dn vss sky130_fd_pr__res_high_po_5p73 l=0.52
xrdn2 vdd dn vss sky130_fd_pr__res_high_po_5p73 l=0.52
xrdn3 vdd dn vss sky130_fd_pr__res_high_po_5p73 l=0.52
xrdn4 vdd dn vss sky130_fd_pr__res_high_po_5p73 l=0.52
xrdn5 vdd dn vss sky130_fd_pr__res_high_po_5p73 l=0.52
xrdn6 vdd dn vss sky130_fd_pr__res_high_po_5p73 l=0.52
xrdp1 dp vss vss sky130_fd_pr__res_high_po_5p73 l=0.52
xrdp2 dp vss vss sky130_fd_pr__res_high_po_5p73 l=0.52
xrdp3 dp vss vss sky130_fd_pr__res_high_po_5p73 l=0.52
xrdp4 dp vss vss sky130_fd_pr__res_high_po_5p73 l=0.52
xrdp5 dp vss vss sky130_fd_pr__res_high_po_5p73 l=0.52
xrdp6 dp vss vss sky130_fd_pr__res_high_po_5p73 l=0.52

* replica rests
* The drain poly costs each clamp 40 to 60 mV of level through DIBL, so the rests carry three
* times the current that drains on the rails would need, which wins it back.
xrn vdd gn vss sky130_fd_pr__res_high_po_0p35 l=160
* 4.5 to 8.7 uA
xmrn gn gn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
* 1/500 of xmcn, so xmcn carries about 3 mA with the input at vss
xccn gn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5 pF, holds gn within 50 mV while xmcn's gate charge moves in the pulse
xrp gp vss vss sky130_fd_pr__res_high_po_0p35 l=160
* as xrn
xmrp gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
* 1/1330 of xmcp, which rests gp about 40 mV further from vdd than 1/670 and wins back
* what the drawn input metal and finger contacts cost the p side
xccp vdd gp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5 pF, as xccn

* restore followers
* The LNA output drives one small follower to each rail, so a current left on the input after
* the pulse is taken with the output near its operating point. Their dead band is their
* threshold, and the series poly sets the loop's transconductance.
xmfn vdd sense fn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* saturated at 100 uA behind xrfn, limiter loop margin 61 deg or more
xrfn fn in vss sky130_fd_pr__res_high_po_0p35 l=2
* 2.1 kohm
xmfp vss sense fp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* twice xmfn for the PMOS, body on vdd to keep it off at rest at ff, 85 C
xrfp fp in vss sky130_fd_pr__res_high_po_0p35 l=2
* 2.1 kohm, as xrfn

.ends etaclamp_limiter
