* Start-up readout on known unit currents, enable edges and ready flags
.param vdd=1.8 tramp=1u ton_a=2u toff_c=4u ton_c=4.2u tstop=9.5u
.param unit_a=9.6u unit_b=10.4u unit_c=8u unit_ref=10u ready_delay=100n

* enable edges
ven_a en_a 0 pwl(0 0 {ton_a} 0 {ton_a + 10n} {vdd})
ven_b en_b 0 pwl(0 0 {tramp} {vdd})
ven_c en_c 0 pwl(0 0 {ton_a} 0 {ton_a + 10n} {vdd} {toff_c} {vdd} {toff_c + 10n} 0 {ton_c} 0 {ton_c + 10n} {vdd})

* Ready flags. b has a glitch during the supply ramp, and c is still high from its
* first start when it is enabled again.
vready_a ready_b_a 0 pwl(0 0 {ton_a + ready_delay} 0 {ton_a + ready_delay + 10n} {vdd})
vready_b ready_b_b 0 pwl(0 0 0.1u 0 0.11u 1.2 0.2u 1.2 0.21u 0 {tramp + ready_delay} 0 {tramp + ready_delay + 10n} {vdd})
vready_c ready_b_c 0 pwl(0 0 {ton_a + ready_delay} 0 {ton_a + ready_delay + 10n} {vdd} {toff_c + 20n} {vdd} {toff_c + 30n} 0 {ton_c + ready_delay} 0 {ton_c + ready_delay + 10n} {vdd})

* unit currents, sunk from the drain as the unit copies do
iunit_a d_a 0 pwl(0 0 {ton_a} 0 {ton_a + 0.5u} {unit_a})
vm_a d_a 0 0.6
iunit_b d_b 0 pwl(0 0 {tramp/2} 0 {tramp/2 + 0.5u} {unit_b})
vm_b d_b 0 0.6
iunit_c d_c 0 pwl(0 0 {ton_a} 0 {ton_a + 0.5u} {unit_c} {toff_c} {unit_c} {toff_c + 10n} 0 {ton_c} 0 {ton_c + 0.5u} {unit_c})
vm_c d_c 0 0.6
iunit_ref d_ref 0 {unit_ref}
vm_ref d_ref 0 0.6

.tran 1n {tstop}

.include ../../benches/startup_ratio.inc
.end
