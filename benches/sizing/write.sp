gc3t sizing study: write to the write level of a 1 (DR9r)

.include setup.inc

VDD vdd 0 {vdd}

* Write-level sweep: one MW of the cell's W and L, gate and drain at VDD
VMWD mwd 0 {vdd}
VMWS mws 0 {vdd}
XMWS mwd mwd mws 0 sg13_hv_nmos w={w_write*1u} l={l_write*1u} ng=1 m=1

* Leakage-balanced DC level of a 1, WWL held high
VWWLD wwld 0 {vdd}
VWBLD wbld 0 {vdd}
VRBLD rbld 0 {vdd}
XD1 wbld wwld rbld 0 0 dut

* Writes: the opposite value first, then the data with WWL high exactly 10 ns
* (50 % at 30.25 ns rising and 40.25 ns falling). WE stays high 15 ns past the fall.
VWWL wwl 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0)
VWE we 0 pwl(0 {vdd} 55n {vdd} 55.5n 0)
VDIN1 din1 0 pwl(0 0 20n 0 20.5n {vdd})
VDIN0 din0 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
XDRV1 din1 we wbl1 vdd 0 wdrv
XDRV0 din0 we wbl0 vdd 0 wdrv
CWBL1 wbl1 0 40f
CWBL0 wbl0 0 40f
VRBL rbl 0 {vdd}
XW1 wbl1 wwl rbl 0 0 dut
XW0 wbl0 wwl rbl 0 0 dut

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
