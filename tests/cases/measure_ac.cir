complex vectors in wrdata
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 1e7 1e10
wrdata measure_ac.txt v(out) v(in)
.endc
.end
