* loop_bisection: a limiter-like loop of an inverting amplifier and two BSIM4 restore followers
* The test adds the hold source, the probe's control lines and .end.
vdd vdd 0 1.8
vmid mid 0 0.9

* probe at the amplifier's input
vprobe probe_x in dc 0 ac 1
iprobe 0 probe_x dc 0 ac 0

* amplifier with its feedback
elna amp 0 mid probe_x 100
rout amp lna_out 1k
rf lna_out in 100k
cf lna_out in 0.15p
cin in 0 2p

* restore followers, gates shifted by vsense, rail ends read by vrail_n and vrail_p
vsense sense lna_out dc 0
vrail_n vdd rail_n dc 0
vrail_p rail_p 0 dc 0
mfn rail_n sense fn 0 nfollower w=4u l=0.15u
rfn fn in 4.6k
mfp rail_p sense fp vdd pfollower w=8u l=0.35u
rfp fp in 4.6k
.model nfollower nmos level=54 version=4.8.2
.model pfollower pmos level=54 version=4.8.2
