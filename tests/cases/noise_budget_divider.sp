* Noise budget readout on a divider of a transducer and a load resistor, 10 to 120 MHz
.param rtransducer=1k rtermination=3k

vemf emf 0 dc 0 ac 1
rtx emf load {rtransducer}
rload load 0 {rtermination}

.control
noise v(load) vemf lin 221 10meg 120meg 221
setplot noise2
print all
.endc
.end
