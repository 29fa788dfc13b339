* Supply current and parked LNA levels with enable low, against the enabled levels

* The transient runs with enable low, and the operating point with enable high, from
* the two values of the enable source (its transient waveform and its dc value).
.control
tran 1n 2u
meas tran idd_avg avg i(vdd) from=1u to=2u
meas tran parked_in_v avg v(in) from=1u to=2u
meas tran parked_out_v avg v(xtop.lna_out) from=1u to=2u
let idd_ua = -idd_avg*1e6
print idd_ua
set parked_in = "$&parked_in_v"
set parked_out = "$&parked_out_v"

op
let enabled_in_v = v(in)
let enabled_out_v = v(xtop.lna_out)
let offset_in = abs(enabled_in_v - ($parked_in))
let offset_out = abs(enabled_out_v - ($parked_out))
let parked_offset_v = (offset_in + offset_out + abs(offset_in - offset_out))/2
print enabled_in_v enabled_out_v parked_offset_v
.endc
