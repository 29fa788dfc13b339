* loop_no_subckt: an instance of a subcircuit that is not there
vin a 0 dc 0 ac 1
r1 a b 1k
x1 b 0 nowhere
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1meg 1g
wrdata loop_no_subckt.txt v(b)
.endc
.end
