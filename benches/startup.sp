* startup: etaclamp_bias from three kinds of start, against a reference bias
.include ../spice/etaclamp_bias.spice
.include ../spice/etaclamp_follower.spice

.param tramp=1u ton_a=2u toff_c=4u ton_c=4.2u tstop=9.5u

* One bias with its loads: the unit copy that is read, a follower on vbn, the ready
* gate, and the wire loads that etaclamp_top estimates for these nets
.subckt startup_bias in en en_n ready_b vdd d
xenbuf in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xeninv in 0 0 vdd vdd en_n sky130_fd_sc_hd__inv_2
xbias en en_n vbn vbp ready_b vdd 0 etaclamp_bias
xload ready_b 0 0 vdd vdd ready sky130_fd_sc_hd__inv_1
xm d vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfol fin fout vbn vbp en en_n vdd 0 etaclamp_follower
rtop vdd fin 20k
rbot fin 0 20k
cdc fout load 1n
rload load 0 50
cw_en en 0 60f
cw_en_n en_n 0 60f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_ready_b ready_b 0 5f
.ends startup_bias

* Enable after the supply is up
vdd_a vdd_a 0 pwl(0 0 {tramp} {vdd})
va a_a 0 pwl(0 0 {ton_a} 0 {ton_a + 1n} {vdd})
ra a_a in_a 1k
xa in_a en_a en_n_a ready_b_a vdd_a d_a startup_bias
vm_a d_a 0 0.6

* Supply ramp with enable already high
vdd_b vdd_b 0 pwl(0 0 {tramp} {vdd})
vb a_b 0 pwl(0 0 {tramp} {vdd})
rb a_b in_b 1k
xb in_b en_b en_n_b ready_b_b vdd_b d_b startup_bias
vm_b d_b 0 0.6

* Enable toggled low for 200 ns, then high again
vdd_c vdd_c 0 pwl(0 0 {tramp} {vdd})
vc a_c 0 pwl(0 0 {ton_a} 0 {ton_a + 1n} {vdd} {toff_c} {vdd} {toff_c + 1n} 0 {ton_c} 0 {ton_c + 1n} {vdd})
rc a_c in_c 1k
xc in_c en_c en_n_c ready_b_c vdd_c d_c startup_bias
vm_c d_c 0 0.6

* Reference, on from the start and held near its operating point by .ic, so that its
* current does not depend on the start-up branch
vdd_ref vdd_ref 0 {vdd}
vref a_ref 0 {vdd}
rref a_ref in_ref 1k
xref in_ref en_ref en_n_ref ready_b_ref vdd_ref d_ref startup_bias
vm_ref d_ref 0 0.6
.ic v(xref.vbn)=0.5 v(xref.vbp)={vdd - 0.6}

.save i(vm_a) i(vm_b) i(vm_c) i(vm_ref) v(en_a) v(en_b) v(en_c) v(ready_b_a) v(ready_b_b) v(ready_b_c)
.tran 1n {tstop}

.include startup_ratio.inc
.end
