rc bench for the wrdata format
vdd vdd 0 1.8
vref ref 0 pulse(0 1.8 0 50p 50p 9.95n 20n)
r1 ref out 1k
c1 out 0 1p
rl vdd 0 10k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 40n
wrdata rc_wrdata.txt v(ref) v(out) i(vdd)
.endc
.end
