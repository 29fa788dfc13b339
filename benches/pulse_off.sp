* pulse_off: input excursion during the 100 V pulse with the macro powered down
.include fixture.inc

.param pol=1 tpulse=1u rload=50

vemf emf 0 0
ven ena 0 0

.csparam pulse_start_ns={tpulse*1e9}

.save v(in)

* The run starts from the disabled operating point and stays there for tpulse.
.control
set wr_singlescale
set wr_vecnames
echo "pulse_start_ns = $&pulse_start_ns"
alterparam pol = 1
reset
tran 50p 1.3u 0 200p
wrdata pulse_off1.txt v(in)
destroy all
alterparam pol = -1
reset
tran 50p 1.3u 0 200p
wrdata pulse_off2.txt v(in)
destroy all
.endc
