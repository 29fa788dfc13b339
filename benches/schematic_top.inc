* the macro with its core as the leaf blocks' schematics, for probes of device terminals
* that the extracted core does not keep
.include ../tests/fixtures/fdll914b.lib
.include environment.inc

.subckt etaclamp_core_schematic in lna_out en en_n vdd vss
xlna in lna_out en en_n vdd vss etaclamp_lna
xlim in lna_out en vdd vss etaclamp_limiter
.ends etaclamp_core_schematic

* etaclamp_top with the core above, wire loads as in spice/etaclamp_top.spice
.subckt etaclamp_top_schematic in out en ready vdd vss
xctrl en ready_b en_i en_n ready vdd vss etaclamp_ctrl
xbias en_i en_n vbn vbp ready_b vdd vss etaclamp_bias
xcore in lna_out en_i en_n vdd vss etaclamp_core_schematic
xfol lna_out out vbn vbp en_i en_n vdd vss etaclamp_follower
cw_lna_out lna_out vss 30f
cw_en_i en_i vss 60f
cw_en_n en_n vss 60f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_ready_b ready_b vss 5f
cw_in in vss 40f
.ends etaclamp_top_schematic

xtop in out en ready vdd 0 etaclamp_top_schematic
