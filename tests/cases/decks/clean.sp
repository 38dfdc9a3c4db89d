Clean bench
VDD vdd 0 {vdd}
VWWL wwl 0 pwl(0 0 5n 0 5.5n {vdd})
VRWL0 rwl0 0 0
XDUT wwl rwl0 wbl rbl 0 gc3t
.control
set num_threads=1
tran 0.1n 20n
let vss_drop = v(wbl)
.endc
.end
