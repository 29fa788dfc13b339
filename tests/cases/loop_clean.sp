* loop_clean: a first-order RC that runs cleanly and writes its table
vin a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1meg 1g
wrdata loop_clean.txt v(b)
.endc
.end
