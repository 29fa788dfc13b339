* transducer, pulser, coupling capacitor, supply, enable and load around the macro xtop
.include transducer.inc

* supply
vdd vdd 0 {vdd}

* enable, through a kit buffer on a bench supply
vbench vbench 0 {vdd}
ren ena enb 1k
xenbuf enb 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* coax behind its DC block
cblock out load 1n
rload load 0 {rload}
