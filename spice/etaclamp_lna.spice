* etaclamp_lna: self-biased push-pull inverter charge amplifier

.subckt etaclamp_lna in out en en_n vdd vss

* inverter
xmn out in nsrc vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.06
* with the PMOS, gm 20 mS and A0 38 at ss 1.62 V 0 C
xmp out in psrc vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 nf=18 ad=26.1 as=29.0 pd=5.22 ps=25.8
* Wp 1.5 Wn puts the trip point near vdd/2

* power switches
* Standard-Vth at L 0.35 um, because low-Vth switches leak tens of microamperes into the
* parked sources at ff, 85 C.
xmfoot nsrc en vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.35 nf=15 ad=21.8 as=24.7 pd=4.4 ps=28.7
* 30 mV at 2.9 mA, tt
xmhead psrc en_n vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=50 ad=72.5 as=75.4 pd=14.5 ps=45
* gm 20 mS left at ss 1.62 V 0 C

* parking switches
* While disabled the switches' own leakage would charge psrc and nsrc and turn the inverter
* halves on against the keeper (0.6 V off at 85 C), so both sources are parked beyond
* their devices' gates.
xmparkp psrc en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmparkn nsrc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, because each carries only the leakage of its power switch

* feedback
xrf out in vss sky130_fd_pr__res_high_po_0p35 l=123
* 130 kohm in the 0.35 um model that extraction uses, low corner near 10 MHz with Cf
xcf in out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 53 fF, the inverter Cgd makes up the rest of Cf. Top plate on the input, so the bottom plate's
* parasitic loads the output instead

* keeper
* Two long devices in series on each side keep the keeper at 0.2 uA at tt and 0.35 uA at
* ff 85 C, so it can stay on in every mode.
xkn1 out out kn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn2 kn out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp1 out out kp vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.49 as=0.49 pd=4.1 ps=4.1
xkp2 kp out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=20 ad=0.49 as=0.49 pd=4.1 ps=4.1
* Wp 4 Wn, so the parked level stays within 0.12 V of the enabled one at every corner

.ends etaclamp_lna
