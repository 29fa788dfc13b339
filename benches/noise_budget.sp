* noise_budget: output noise 10 to 120 MHz by device, for the noise budget
.include fixture.inc
.param pol=0 tpulse=100n rload=50

vemf emf 0 dc 0 ac 1
ven ena 0 {vdd}

.options sparse

.control
noise v(load) vemf lin 221 10meg 120meg 221
setplot noise2
print all > noise_devices.txt
.endc
