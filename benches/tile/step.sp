Tile step time: one write and one read of two rows on the extracted tile

VDD vdd 0 {vdd}

* Timing in ns with 0.5 ns edges. Row 0 takes a checkerboard (1 in the even
* columns) and row 15 its inverse, each with WWL high 10 ns from 50 % to 50 %
* and WE held 0.5 ns after WWL falls; then row 0 and row 15 are read, DOUT
* sampled 20 ns after RWL crosses 50 %.
VWWL0 wwl0 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0)
VWWL15 wwl15 0 pwl(0 0 25n 0 25.5n {vdd} 35n {vdd} 35.5n 0)
VDINE din_e 0 pwl(0 0 1n 0 1.5n {vdd} 21n {vdd} 21.5n 0)
VDINO din_o 0 pwl(0 0 21n 0 21.5n {vdd})
VWE we 0 pwl(0 0 1n 0 1.5n {vdd} 15.75n {vdd} 16.25n 0 21n 0 21.5n {vdd} 35.75n {vdd} 36.25n 0)
VPRE pre_n 0 pwl(0 0 40n 0 40.5n {vdd} 66n {vdd} 66.5n 0 70n 0 70.5n {vdd} 96n {vdd} 96.5n 0)
VRWL0 rwl0 0 pwl(0 0 41n 0 41.5n {vdd} 65n {vdd} 65.5n 0)
VRWL15 rwl15 0 pwl(0 0 71n 0 71.5n {vdd} 95n {vdd} 95.5n 0)

XDUT wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ din_e din_o din_e din_o din_e din_o din_e din_o din_e din_o din_e din_o din_e din_o din_e din_o
+ we pre_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 gcram16

.control
set num_threads=1
option numdgt=9

* Stop half a step off the step grid, because ngspice ended runs with
* "Timestep too small" exactly on it
tran 0.1n 100.05n
rusage trantime tranpoints traniter
meas tran idd_write_peak min i(vdd) from=0n to=40n
meas tran idd_read_peak min i(vdd) from=40n to=100n
meas tran idd_average avg i(vdd) from=0n to=100n
meas tran sn_r0c0 find v(xdut.xr0c0.sn) at=20n
meas tran sn_r0c15 find v(xdut.xr0c15.sn) at=20n
meas tran sn_r15c0 find v(xdut.xr15c0.sn) at=40n
meas tran sn_r15c15 find v(xdut.xr15c15.sn) at=40n
meas tran dout0_row0 find v(dout0) at=61.25n
meas tran dout1_row0 find v(dout1) at=61.25n
meas tran dout0_row15 find v(dout0) at=91.25n
meas tran dout1_row15 find v(dout1) at=91.25n
.endc
.end
