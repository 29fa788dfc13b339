* Output impedance at out, 20 to 80 MHz, from the ac test current itest

.control
ac dec 40 10meg 100meg
let zout = vm(out)/@itest[acmag]
meas ac zout_min_ohm min zout from=20meg to=80meg
meas ac zout_max_ohm max zout from=20meg to=80meg
.endc
