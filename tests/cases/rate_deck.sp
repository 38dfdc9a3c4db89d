Rate test bench

VDD vdd 0 {vdd}
XDUT wwl0 rwl0 vdd 0 tile

.control
set wr_singlescale
tran 0.1n 1308.05n 0 0.2n
rusage trantime tranpoints traniter
wrdata write0.dat v(wwl0)
meas tran sn_early find v(xdut.xr0c0.sn) at=20n
meas tran sn_edge find v(xdut.xr0c0.sn) at=60.05n
meas tran sn_read find v(xdut.xr0c0.sn) at=236n
.endc
.end
