* release: clamp currents and drain-source voltages, read at the clamps' own terminals
.include schematic_top.inc

.param pol=1 tpulse=100n rload=50 trelease={tpulse + 600n}
vemf emf 0 0
ven ena 0 {vdd}

.csparam pulse_start_ns={tpulse*1e9}
.csparam release_ns={trelease*1e9}

.save v(in) @m.xtop.xcore.xlim.xmcn.msky130_fd_pr__nfet_01v8[id] @m.xtop.xcore.xlim.xmcp.msky130_fd_pr__pfet_01v8[id] v(xtop.xcore.xlim.dn) v(xtop.xcore.xlim.dp)

.control
set wr_singlescale
set wr_vecnames
echo "pulse_start_ns = $&pulse_start_ns"
echo "release_ns = $&release_ns"
alterparam pol = 1
reset
tran 50p 720n 0 50p
wrdata release1.txt v(in) @m.xtop.xcore.xlim.xmcn.msky130_fd_pr__nfet_01v8[id] @m.xtop.xcore.xlim.xmcp.msky130_fd_pr__pfet_01v8[id] v(xtop.xcore.xlim.dn) v(xtop.xcore.xlim.dp)
destroy all
alterparam pol = -1
reset
tran 50p 720n 0 50p
wrdata release2.txt v(in) @m.xtop.xcore.xlim.xmcn.msky130_fd_pr__nfet_01v8[id] @m.xtop.xcore.xlim.xmcp.msky130_fd_pr__pfet_01v8[id] v(xtop.xcore.xlim.dn) v(xtop.xcore.xlim.dp)
destroy all
.endc
