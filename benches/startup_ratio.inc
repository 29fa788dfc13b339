* Start-up ratio: each start's unit current 1 us after its enable edge, over the reference's

* Each start must show its enable edge and then its ready flag, or the run is void
.meas tran enable_a when v(en_a)='vdd/2' rise=1
.meas tran enable_b when v(en_b)='vdd/2' rise=1
.meas tran disable_c when v(en_c)='vdd/2' fall=1
.meas tran enable_c when v(en_c)='vdd/2' rise=2
.meas tran ready_a when v(ready_b_a)='vdd/2' rise=1 from={ton_a}
.meas tran ready_b when v(ready_b_b)='vdd/2' rise=1 from={tramp/2}
.meas tran ready_c when v(ready_b_c)='vdd/2' rise=1 from={ton_c}
.meas tran ready_a_ns param='(ready_a - enable_a)*1e9'
.meas tran ready_b_ns param='(ready_b - enable_b)*1e9'
.meas tran ready_c_ns param='(ready_c - enable_c)*1e9'
.meas tran off_c_ns param='(enable_c - disable_c)*1e9'

* Readings 1 us after each enable edge (the ramped enable crosses vdd/2 halfway up),
* averaged over 50 ns because trapezoidal ringing alternates point by point
.meas tran early_a avg i(vm_a) from={ton_a + 1u} to={ton_a + 1.05u}
.meas tran early_b avg i(vm_b) from={tramp/2 + 1u} to={tramp/2 + 1.05u}
.meas tran early_c avg i(vm_c) from={ton_c + 1u} to={ton_c + 1.05u}

* The reference over the last 0.5 us. reference_check follows a ramp from 5 uA to 20 uA
* across that window and finds a crossing only for a reference inside that range.
* reference_ua carries it, so that outside the range every ratio fails with it.
.meas tran reference avg i(vm_ref) from={tstop - 0.5u} to={tstop}
.meas tran reference_check when par('-i(vm_ref)*1e6 - 5 - 30*(time - tstop + 0.5u)*1e6')=0 from={tstop - 0.5u} to={tstop}
.meas tran reference_ua param='-reference*1e6 + 0*reference_check'

.meas tran ratio_a param='-early_a*1e6/reference_ua'
.meas tran ratio_b param='-early_b*1e6/reference_ua'
.meas tran ratio_c param='-early_c*1e6/reference_ua'
.meas tran bias_ratio param='min(min(ratio_a, ratio_b), ratio_c)'
