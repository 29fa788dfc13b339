* limiter_cin: the limiter's input capacitance at rest, 40 MHz
* The input and the LNA output sit together near the trip point, as they do at idle.
vdd vdd 0 {vdd}
vin in 0 dc {0.46*vdd} ac 1
vsense sense 0 dc {0.46*vdd}
xlim in sense vdd vdd 0 etaclamp_limiter

.control
ac lin 1 40meg 40meg
let limiter_cin_ff = 1e15*imag(-i(vin))/(2*pi*40e6)
let limiter_gamma = 2*limiter_cin_ff*1e-15/3.45e-12
print limiter_cin_ff limiter_gamma
.endc
