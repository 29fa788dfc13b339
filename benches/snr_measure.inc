* SNR of a 1 mV echo: its peak at the load over the rms output noise, 10 to 120 MHz

* KLU gives wrong noise densities in this ngspice, so the sparse solver is asked for.
.options sparse

.control
noise v(load) vemf lin 221 10meg 120meg
let noise_out_uv = onoise_total*1e6
print noise_out_uv
set noise_total = "$&onoise_total"
ac lin 1 40meg 40meg
let gain40 = mag(v(load))/@vemf[acmag]
let snr_db = 20*log10(gain40*1e-3/$noise_total)
print snr_db
.endc
