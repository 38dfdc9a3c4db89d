gc3t sizing study: write to the write level of a 1 (DR9r)

.include setup.inc

VDD vdd 0 {vdd}
VSS vss 0 0

* Write-level sweep: one MW of the cell's W and L, gate and drain at VDD
VMWD mwd vss {vdd}
VMWS mws vss {vdd}
XMWS mwd mwd mws vss sg13_hv_nmos w={w_write*1u} l={l_write*1u} ng=1 m=1

* Leakage-balanced DC level of a 1, WWL held high
VWWLD wwld vss {vdd}
VWBLD wbld vss {vdd}
VRBLD rbld vss {vdd}
XD1 wbld wwld rbld vss vss dut

* Writes: the opposite value first, then the data with WWL high exactly 10 ns
* (50 % at 30.25 ns rising and 40.25 ns falling). WE stays high 15 ns past the fall.
VWWL wwl vss pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0)
VWE we vss pwl(0 {vdd} 55n {vdd} 55.5n 0)
VDIN1 din1 vss pwl(0 0 20n 0 20.5n {vdd})
VDIN0 din0 vss pwl(0 {vdd} 20n {vdd} 20.5n 0)
XDRV1 din1 we wbl1 vdd vss wdrv
XDRV0 din0 we wbl0 vdd vss wdrv
CWBL1 wbl1 vss 40f
CWBL0 wbl0 vss 40f
VRBL rbl vss {vdd}
XW1 wbl1 wwl rbl vss vss dut
XW0 wbl0 wwl rbl vss vss dut

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let sn_dc = v(xd1.sn)
echo "sn_dc1 = $&sn_dc V"
let vtop = v(vdd)
let vhalf = vtop / 2

* Sweep MW's source from VDD/2 to VDD in 5 mV steps
dc vmws $&vhalf $&vtop 5m
let id_mw = -i(vmwd)
wrdata sweep.dat id_mw

tran 10p 50n
wrdata write.dat v(wwl) v(xw1.sn) v(xw0.sn)
.endc
.end
