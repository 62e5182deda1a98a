6 dB T-pad: forward and reverse AC runs, ASCII raw
* copy f: port 1 driven, port 2 terminated
Vf ef 0 dc 0 ac 1
Rsf ef p1f 50
Raf p1f midf 16.61
Rbf midf 0 66.93
Rcf midf p2f 16.61
Rlf p2f 0 50
* copy r: port 2 driven, port 1 terminated
Vr er 0 dc 0 ac 1
Rsr er p2r 50
Rar p1r midr 16.61
Rbr midr 0 66.93
Rcr midr p2r 16.61
Rlr p1r 0 50
.control
set num_threads=1
set filetype=ascii
ac lin 11 0.5e9 1.5e9
write pad_6db_twoport.raw all
.endc
.end
