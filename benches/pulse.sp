* pulse: input excursion during the 100 V pulse, and an echo 600 ns later
.include fixture.inc

.param pol=1 tpulse=100n rload=50

.param echo=1 techo={tpulse + 600n}
bemf emf 0 v = echo*((time > techo) && (time < techo + 100n) ? 1m*0.5*(1 - cos(2*pi*(time - techo)/100n))*sin(2*pi*40e6*(time - techo)) : 0)
ven ena 0 {vdd}

* times for the readout
.csparam pulse_start_ns={tpulse*1e9}
.csparam echo_start_ns={techo*1e9}

.save v(in) v(load) v(xtop.lna_out)

* Runs: pulse up and echo in phase, pulse up and echo inverted, the same with the
* pulse down, and the echo alone with the pulser silent.
.control
set wr_singlescale
set wr_vecnames
echo "pulse_start_ns = $&pulse_start_ns"
echo "echo_start_ns = $&echo_start_ns"
alterparam pol = 1
alterparam echo = 1
reset
tran 50p 810n 0 200p
wrdata pulse1.txt v(in) v(load) v(xtop.lna_out)
destroy all
alterparam pol = 1
alterparam echo = -1
reset
tran 50p 810n 0 200p
wrdata pulse2.txt v(in) v(load) v(xtop.lna_out)
destroy all
alterparam pol = -1
alterparam echo = 1
reset
tran 50p 810n 0 200p
wrdata pulse3.txt v(in) v(load) v(xtop.lna_out)
destroy all
alterparam pol = -1
alterparam echo = -1
reset
tran 50p 810n 0 200p
wrdata pulse4.txt v(in) v(load) v(xtop.lna_out)
destroy all
alterparam pol = 0
alterparam echo = 1
reset
tran 50p 810n 0 200p
wrdata pulse5.txt v(in) v(load) v(xtop.lna_out)
destroy all
.endc
