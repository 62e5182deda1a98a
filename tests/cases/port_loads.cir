Port 1 into 50, 100 and 25 ohm loads: S11 magnitude and sign
* matched: S11 = 0
Va ea 0 dc 0 ac 1
Rsa ea pa 50
Rla pa 0 50
* 100 ohm: S11 = +1/3
Vb eb 0 dc 0 ac 1
Rsb eb pb 50
Rlb pb 0 100
* 25 ohm: S11 = -1/3
Vc ec 0 dc 0 ac 1
Rsc ec pc 50
Rlc pc 0 25
.control
set num_threads=1
ac lin 3 0.5e9 1.5e9
write port_loads.raw v(pa) v(pb) v(pc)
.endc
.end
