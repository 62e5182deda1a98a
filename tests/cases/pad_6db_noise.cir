6 dB T-pad: S21 and noise at 1 GHz, 290 K
* the test rewrites the .temp line for other temperatures
.temp 16.85
.options sparse
* port 1: 1 V emf behind a noiseless 50 ohm
V1 e1 0 dc 0 ac 1
Rs1 e1 p1 50 noisy=0
* matched 6 dB T-pad in 50 ohm
Ra p1 mid 16.61
Rb mid 0 66.93
Rc mid p2 16.61
* port 2: noiseless 50 ohm load
Rl2 p2 0 50 noisy=0
.control
set num_threads=1
ac lin 1 1e9 1e9
write pad_6db_noise.raw all
set appendwrite
noise v(p2) V1 lin 1 1e9 1e9
setplot noise1
write pad_6db_noise.raw all
.endc
.end
