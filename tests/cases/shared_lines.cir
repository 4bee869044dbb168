shared lines: one noisy resistor on a tail line and a load line
* The booking test of the jitter bench's shared devices. xbias.xr1 is the one noisy device: its current
* reaches the tail probe through a 1 MHz low pass and the load probe through a divider whose capacitor
* lifts it above 10 MHz, so the tail line is the larger at 10 kHz and the load line above a few MHz.
* Every other resistor is noiseless. Probes as the bench's: the tail probe reads minus the tail current,
* the load probe the load current, which falls as the load line rises. Runs as the bench's ring_noise.
.subckt res a b
rbody a b 1k
.ends
.subckt bias a b
xr1 a b res
.ends
xbias vsw 0 bias
rt vsw tg 1k noisy=0
ct tg 0 159p
etail probe_tail 0 tg 0 -1e-3
rl1 vsw lg 10k noisy=0
rl2 lg 0 1k noisy=0
cl vsw lg 1.59p
eload probe_load 0 lg 0 -2e-3
iin_ictl 0 vsw dc 0 ac 1
iin_load 0 lg dc 0 ac 1
.control
set num_threads=1
set filetype=ascii
noise v(probe_tail) iin_ictl dec 4 10k 100meg 1
setplot previous
write ring_tail.raw
noise v(probe_load) iin_load dec 4 10k 100meg 1
setplot previous
write ring_load.raw
noise v(lg) iin_load dec 4 10k 100meg 1
setplot previous
write ring_line.raw
noise v(probe_load) iin_ictl dec 4 10k 100meg 1
setplot previous
write ring_follow.raw
noise v(probe_load,probe_tail) iin_ictl dec 4 10k 100meg 1
setplot previous
write ring_both.raw
.endc
.end
