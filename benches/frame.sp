* frame: enable, the 100 V pulse 1 us later, and an echo 600 ns after the pulse
.include fixture.inc

.param pol=1 rload=50 echo=1 tenable=100n tpulse=1100n techo={tpulse + 600n}
bemf emf 0 v = echo*((time > techo) && (time < techo + 100n) ? 1m*0.5*(1 - cos(2*pi*(time - techo)/100n))*sin(2*pi*40e6*(time - techo)) : 0)
ven ena 0 pwl(0 0 {tenable} 0 {tenable + 1n} {vdd})

* times for the readout
.csparam enable_ns={tenable*1e9}
.csparam pulse_start_ns={tpulse*1e9}
.csparam echo_start_ns={techo*1e9}

.save v(in) v(load)

* Runs: pulse up with the echo in phase and inverted, then the same with the pulse down
.control
set wr_singlescale
set wr_vecnames
echo "enable_ns = $&enable_ns"
echo "pulse_start_ns = $&pulse_start_ns"
echo "echo_start_ns = $&echo_start_ns"
alterparam pol = 1
alterparam echo = 1
reset
tran 50p 1810n 0 200p
wrdata frame1.txt v(in) v(load)
destroy all
alterparam pol = 1
alterparam echo = -1
reset
tran 50p 1810n 0 200p
wrdata frame2.txt v(in) v(load)
destroy all
alterparam pol = -1
alterparam echo = 1
reset
tran 50p 1810n 0 200p
wrdata frame3.txt v(in) v(load)
destroy all
alterparam pol = -1
alterparam echo = -1
reset
tran 50p 1810n 0 200p
wrdata frame4.txt v(in) v(load)
destroy all
.endc
