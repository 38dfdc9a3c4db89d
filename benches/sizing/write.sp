gc3t sizing study: write to the write level of a 1 (DR9r)

.include setup.inc

VDD vdd 0 {vdd}

* Write-level sweep: one MW of the cell's W and L, gate and drain at VDD
VMWD mwd 0 {vdd}
VMWS mws 0 {vdd}
XMWS mwd mwd mws 0 sg13_hv_nmos w={w_write*1u} l={l_write*1u} ng=1 m=1

* Leakage-balanced DC level of a 1, WWL held high. SN is swept by a source, because
* an operating point leaves it anywhere within ngspice's current tolerance at
* -40 degC, where the currents that balance are below 1 fA.
VWWLD wwld 0 {vdd}
VWBLD wbld 0 {vdd}
VRBLD rbld 0 {vdd}
VBSN xd1.sn 0 {vdd}
XD1 wbld wwld rbld 0 0 dut

* Writes with WWL high exactly 10 ns: a 0 into both cells first, so that no write
* starts from the operating point, then the opposite value, then the data
* (50 % at 45.25 ns rising and 55.25 ns falling). WE stays high 15 ns past the fall.
VWWL wwl 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 25n 0 25.5n {vdd} 35n {vdd} 35.5n 0
+ 45n 0 45.5n {vdd} 55n {vdd} 55.5n 0)
VWE we 0 pwl(0 {vdd} 70n {vdd} 70.5n 0)
VDIN1 din1 0 pwl(0 0 40n 0 40.5n {vdd})
VDIN0 din0 0 pwl(0 0 20n 0 20.5n {vdd} 40n {vdd} 40.5n 0)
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
let vtop = v(vdd)
let vhalf = vtop / 2
set top = "$&vtop"
set half = "$&vhalf"

* Sweep SN for the current that MW, MS and MR leave on it
dc vbsn $half $top 1m
let i_sn = i(vbsn)
wrdata balance.dat i_sn

* Sweep MW's source from VDD/2 to VDD in 5 mV steps
dc vmws $half $top 5m
let id_mw = -i(vmwd)
wrdata sweep.dat id_mw

tran 10p 70n
wrdata write.dat v(wwl) v(xw1.sn) v(xw0.sn)
.endc
.end
