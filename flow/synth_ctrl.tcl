# Yosys synthesis of etaclamp_ctrl to sky130_fd_sc_hd (tt Liberty)

set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/ctrl
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $lib]} {
    error "Liberty file not found: $lib"
}
file mkdir $out

yosys read_liberty -lib $lib
yosys read_slang $root/rtl/etaclamp_ctrl.sv
yosys hierarchy -check -top etaclamp_ctrl
yosys synth -flatten -top etaclamp_ctrl

# Map to cells
yosys abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
yosys opt_clean -purge

# Switch drivers
# The switch gates take 0.41 pF on en_i and 1.0 pF on en_n. We buffer the en_i
# feedthrough with buf_8 and swap the inverter that abc picks for en_n for inv_16, whose
# 1.13 pF limit at ss_100C_1v60 covers en_n with its wire, where inv_8 allows 0.66 pF.
yosys insbuf -buf sky130_fd_sc_hd__buf_8 A X
yosys select -assert-count 1 w:en_n %ci1 t:sky130_fd_sc_hd__inv_* t:sky130_fd_sc_hd__clkinv_* %u %i
yosys chtype -set sky130_fd_sc_hd__inv_16 w:en_n %ci1 t:sky130_fd_sc_hd__inv_* t:sky130_fd_sc_hd__clkinv_* %u %i
yosys select -assert-count 1 w:en_i %ci1 t:sky130_fd_sc_hd__buf_8 %i
yosys select -assert-count 1 w:en_n %ci1 t:sky130_fd_sc_hd__inv_16 %i

# Checks and outputs
yosys check -assert
yosys tee -o $out/stat.txt stat -liberty $lib
yosys select etaclamp_ctrl
yosys write_json -selected $out/etaclamp_ctrl.json
yosys select -clear
yosys write_verilog -noattr $out/etaclamp_ctrl.v
