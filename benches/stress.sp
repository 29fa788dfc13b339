* stress: every node of the macro through the 100 V pulse, both polarities
.include fixture.inc

.param pol=1 tpulse=100n rload=50 techo={tpulse + 600n}
vemf emf 0 0
ven ena 0 {vdd}

.csparam pulse_start_ns={tpulse*1e9}
.csparam echo_start_ns={techo*1e9}

* The post holds this list to the nets of etaclamp_top, etaclamp_follower and etaclamp_bias
* in the simulated netlist, and fails on any that is missing. reset drops a save made in
* the control section, so each run repeats it.
.control
set wr_singlescale
set wr_vecnames
set nodes = ( v(in) v(out) v(en) v(ready) v(vdd) )
set nodes = ( $nodes v(xtop.lna_out) v(xtop.en_i) v(xtop.en_n) v(xtop.vbn) v(xtop.vbp) v(xtop.ready_b) )
set nodes = ( $nodes v(xtop.xfol.top) v(xtop.xfol.mid) v(xtop.xfol.rep) v(xtop.xfol.rpb) )
set nodes = ( $nodes v(xtop.xfol.fin) v(xtop.xfol.gn) v(xtop.xfol.gp) v(xtop.xfol.src) )
set nodes = ( $nodes v(xtop.xbias.ndeg) v(xtop.xbias.copy) v(xtop.xbias.sense) v(xtop.xbias.low) v(xtop.xbias.kick) )
echo "pulse_start_ns = $&pulse_start_ns"
echo "echo_start_ns = $&echo_start_ns"
alterparam pol = 1
reset
save $nodes
tran 50p 720n 0 200p
wrdata stress1.txt $nodes
destroy all
alterparam pol = -1
reset
save $nodes
tran 50p 720n 0 200p
wrdata stress2.txt $nodes
destroy all
.endc
