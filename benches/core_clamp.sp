* core_clamp: the in port of the drawn core during the 100 V pulse
.include ../tests/fixtures/fdll914b.lib
.include transducer.inc

.param pol=1 tpulse=20n

vdd vdd 0 {vdd}
vemf emf 0 0

* enable and its complement, each through 1 kohm
ven enable 0 {vdd}
ren enable en 1k
vdis disable 0 0
rdis disable en_n 1k

xcore in lna_out en en_n vdd 0 etaclamp_core

* the follower's input, 0.8 pF of MIM as core_gain loads it
xload lna_out 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.csparam pulse_start_ns={tpulse*1e9}

.save v(in)

.control
set wr_singlescale
set wr_vecnames
echo "pulse_start_ns = $&pulse_start_ns"
alterparam pol = 1
reset
tran 50p 150n 0 200p
wrdata core_clamp1.txt v(in)
destroy all
alterparam pol = -1
reset
tran 50p 150n 0 200p
wrdata core_clamp2.txt v(in)
destroy all
.endc
