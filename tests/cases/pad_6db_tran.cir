6 dB T-pad: two tones at -20 dBm available each, transient
* emf per tone 2 sqrt(2 * 50 * 10 uW) = 63.246 mV
V1 e1 e1b dc 0 sin(0 63.246m 1.00e9)
V2 e1b 0 dc 0 sin(0 63.246m 1.01e9)
Rs1 e1 p1 50
Ra p1 mid 16.61
Rb mid 0 66.93
Rc mid p2 16.61
Rl2 p2 0 50
.control
set num_threads=1
tran 5p 105n
write pad_6db_tran.raw v(p2)
.endc
.end
