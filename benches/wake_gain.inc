* Settled gain of the chain at 40 MHz, for the wake readout

* readout inputs
.csparam wake_enable_s={tenable}
.csparam wake_tone_v={vtone}

.control
op
ac lin 1 40meg 40meg
let wake_final_gain_db = db(v(load)/@vemf[acmag])
let wake_enable_ns = wake_enable_s*1e9
let wake_tone_mv = wake_tone_v*1e3
print wake_final_gain_db wake_enable_ns wake_tone_mv
.endc
