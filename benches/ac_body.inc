* ac bench body, shared with the diode-capacitance sweep
.param pol=0 tpulse=100n rload=50

vemf emf 0 dc 0 ac 1
icharge 0 in dc 0 ac 0
ven ena 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
* charge gain: a test current into the input, read as the capacitance that the LNA
* output answers with (Cf plus the loading that finite gain lets through)
alter vemf acmag=0
alter icharge acmag=1
ac lin 1 40meg 40meg
let cf_eff_ff = 1e15*imag(-1/v(xtop.lna_out))/(2*pi*40e6)
print cf_eff_ff
destroy all
alter vemf acmag=1
alter icharge acmag=0

ac dec 40 1meg 1g
wrdata ac.txt v(load)
.endc
