* op: operating points of the blocks on their schematics
.include schematic_top.inc

.param pol=0 tpulse=100n rload=50
vemf emf 0 dc 0 ac 1
ven ena 0 {vdd}

.control
op

* LNA operating point
let lna_current_ma = @m.xtop.xcore.xlna.xmn.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
let lna_gm_ms = (@m.xtop.xcore.xlna.xmn.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xtop.xcore.xlna.xmp.msky130_fd_pr__pfet_01v8_lvt[gm])*1e3
let lna_a0 = lna_gm_ms*1e-3/(@m.xtop.xcore.xlna.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xtop.xcore.xlna.xmp.msky130_fd_pr__pfet_01v8_lvt[gds])
let lna_vov_n_v = @m.xtop.xcore.xlna.xmn.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xtop.xcore.xlna.xmn.msky130_fd_pr__nfet_01v8_lvt[vth]
let lna_vov_p_v = abs(@m.xtop.xcore.xlna.xmp.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xtop.xcore.xlna.xmp.msky130_fd_pr__pfet_01v8_lvt[vth])
let lna_out_v = v(xtop.lna_out)
print lna_current_ma lna_gm_ms lna_a0 lna_vov_n_v lna_vov_p_v lna_out_v

* follower headroom and current
let margin_n = abs(@m.xtop.xfol.xn3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtop.xfol.xn3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_p = abs(@m.xtop.xfol.xp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtop.xfol.xp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_rn = abs(@m.xtop.xfol.xn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtop.xfol.xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_rp = abs(@m.xtop.xfol.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtop.xfol.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_sink = abs(@m.xtop.xfol.xn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtop.xfol.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let follower_margin_mv = margin_n*1e3
if margin_p*1e3 < follower_margin_mv
  let follower_margin_mv = margin_p*1e3
end
if margin_rn*1e3 < follower_margin_mv
  let follower_margin_mv = margin_rn*1e3
end
if margin_rp*1e3 < follower_margin_mv
  let follower_margin_mv = margin_rp*1e3
end
if margin_sink*1e3 < follower_margin_mv
  let follower_margin_mv = margin_sink*1e3
end
let follower_current_ma = @m.xtop.xfol.xn3.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
print follower_margin_mv follower_current_ma

* limiter at rest
let clamp_n_idle_ua = abs(@m.xtop.xcore.xlim.xmcn.msky130_fd_pr__nfet_01v8[id])*1e6
let clamp_p_idle_ua = abs(@m.xtop.xcore.xlim.xmcp.msky130_fd_pr__pfet_01v8[id])*1e6
print clamp_n_idle_ua clamp_p_idle_ua

* How far the LNA output moves each clamp gate at 40 MHz, the gain that reflects the
* clamps' gate capacitance into the feedback capacitance
ac lin 1 40meg 40meg
let gate_n_gain = abs(v(xtop.xcore.xlim.gn)/v(xtop.lna_out))
let gate_p_gain = abs(v(xtop.xcore.xlim.gp)/v(xtop.lna_out))
print gate_n_gain gate_p_gain

.endc
