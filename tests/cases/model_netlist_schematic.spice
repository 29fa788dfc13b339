* etaclamp_core as its blocks' schematics bring it
.subckt etaclamp_core in lna_out en en_n vdd vss
xlna in lna_out en en_n vdd vss etaclamp_lna
xlim in lna_out en vdd vss etaclamp_limiter
.ends etaclamp_core
