* limiter_cin: the limiter's input capacitance at rest, 40 MHz
* The input and the LNA output sit together near the trip point, as they do at idle.
vdd vdd 0 {vdd}
vin in 0 dc {0.46*vdd} ac 1
vsense sense 0 dc {0.46*vdd}
xlim in sense vdd vdd 0 etaclamp_limiter

.control
op
let clamp_n_junction_ff = 1e15*@m.xlim.xmcn.msky130_fd_pr__nfet_01v8[capbs]
let clamp_p_junction_ff = 1e15*@m.xlim.xmcp.msky130_fd_pr__pfet_01v8[capbs]
print clamp_n_junction_ff clamp_p_junction_ff
ac lin 1 40meg 40meg
let limiter_cin_ff = 1e15*imag(-i(vin))/(2*pi*40e6)
let limiter_gamma = 2*limiter_cin_ff*1e-15/3.45e-12
print limiter_cin_ff limiter_gamma
.endc
