RC low-pass wrdata layout case
* ngspice 45 wrote rc_ac.txt and rc_tran.txt from this deck (ngspice -b rc_wrdata.cir)
* 1 kOhm and 1 nF, pole at 159.155 kHz
V1 in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 1k 1meg
let gain_db = db(v(out))
wrdata rc_ac.txt v(out) gain_db i(v1)
tran 0.1u 2u
wrdata rc_tran.txt v(in) v(out)
.endc
.end
