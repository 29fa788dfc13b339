* loop_alter_typo: the second run alters a source that is not there
* ngspice reports the error, exits with 0 and writes both tables.
vin a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1meg 1g
wrdata loop_alter_typo_1.txt v(b)
destroy all
alter vprobe acmag=0
ac dec 10 1meg 1g
wrdata loop_alter_typo_2.txt v(b)
.endc
.end
