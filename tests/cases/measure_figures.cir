figure printing for the log parser
vin in 0 pulse(0 1 1n 1p 1p 30n 60n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 20n 0 100p
meas tran t_half when v(out)=0.5 rise=1
meas tran v_avg avg v(out) from=10n to=20n
let t_half_ns = (t_half - 1n)*1e9
print t_half_ns
echo "v_final = $&v_avg"
.endc
.end
