* core_gain: charge gain of the drawn core at 40 MHz from a 1 pF source
.param kappa=0.15 chv=3.45p

vdd vdd 0 {vdd}

* enable and its complement, each through 1 kohm
ven enable 0 {vdd}
ren enable en 1k
vdis disable 0 0
rdis disable en_n 1k

* source capacitor, pad parasitic and the follower's input as load
vsrc src 0 dc 0 ac 1
csrc src in 1p
cpad in 0 {kappa*chv}
xcore in lna_out en en_n vdd 0 etaclamp_core
cload lna_out 0 0.8p

.control
ac lin 1 40meg 40meg
let core_gain_db = db(v(lna_out))
print core_gain_db
.endc
