Column write: write time, write level and SN level after a 10 ns write

VDD vdd 0 {vdd}

* MW of gc3t's record (tests/test_column_bench.py holds these to it), and the
* minimum hold of WE and DIN after WWL falls that the column study states
.param w_write=0.3 l_write=0.9
.param hold=0.5

* Write-level sweep: one MW alone, gate and drain at VDD, body at VSS
VMWD mwd 0 {vdd}
VMWS mws 0 {vdd}
XMWS mwd mwd mws 0 sg13_hv_nmos w={w_write*1u} l={l_write*1u} ng=1 m=1

* Threshold sweeps of the same device, for the write level by hand
VHD hd 0 {vdd}
VHG hg 0 {vdd}
VHS hs 0 0
XMWH hd hg hs 0 sg13_hv_nmos w={w_write*1u} l={l_write*1u} ng=1 m=1

* Leakage-balanced DC level of a 1: MW, MS and MR of the record with WWL, WBL
* and RBL high and RWL low, SN swept by a source. A DC operating point would
* leave SN anywhere within ngspice's current tolerance at -40 degC, where the
* currents that balance are below 1 fA.
.param w_storage=1 l_storage=1.5 w_read=1 l_read=0.45
VBSN bsn 0 {vdd}
XMWB vdd vdd bsn 0 sg13_hv_nmos w={w_write*1u} l={l_write*1u} ng=1 m=1
XMSB bx bsn 0 0 sg13_hv_nmos w={w_storage*1u} l={l_storage*1u} ng=1 m=1
XMRB vdd 0 bx 0 sg13_hv_nmos w={w_read*1u} l={l_read*1u} ng=1 m=1

* Writes, WWL exactly 10 ns from 50 % to 50 %, 0.5 ns edges: all 0 at 5,
* row 0 = 1 at 25, row 0 = 0 at 45, row 15 = 1 at 65, row 15 = 0 at 85
VWWL0 wwl0 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0
+ 25n 0 25.5n {vdd} 35n {vdd} 35.5n 0 45n 0 45.5n {vdd} 55n {vdd} 55.5n 0)
VWWL15 wwl15 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0
+ 65n 0 65.5n {vdd} 75n {vdd} 75.5n 0 85n 0 85.5n {vdd} 95n {vdd} 95.5n 0)
VWWLM wwlm 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0)
VDIN din 0 pwl(0 0 21n 0 21.5n {vdd} 41n {vdd} 41.5n 0 61n 0 61.5n {vdd} 81n {vdd} 81.5n 0)
* WE high from each write's DIN edge until `hold` after its WWL fall (50 % at a + 10.25 ns)
VWE we 0 pwl(0 0 1n 0 1.5n {vdd} {15.25n+hold*1n} {vdd} {15.75n+hold*1n} 0
+ 21n 0 21.5n {vdd} {35.25n+hold*1n} {vdd} {35.75n+hold*1n} 0
+ 41n 0 41.5n {vdd} {55.25n+hold*1n} {vdd} {55.75n+hold*1n} 0
+ 61n 0 61.5n {vdd} {75.25n+hold*1n} {vdd} {75.75n+hold*1n} 0
+ 81n 0 81.5n {vdd} {95.25n+hold*1n} {vdd} {95.75n+hold*1n} 0)
VPRE pre_n 0 0
* Hold RWL0 and RWL15 low by their own sources
VRWL0 rwl0 0 0
VRWL15 rwl15 0 0

XDUT wwl0 wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwl15
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ din we pre_n dout vdd 0 column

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

* Sweep the gate at VSB 0 and 1 V
dc vhg 0 $top 5m
let id_mw = -i(vhd)
wrdata vth0.dat id_mw
alter vhs dc = 1
dc vhg 0 $top 5m
let id_mw = -i(vhd)
wrdata vth1.dat id_mw

tran 0.01n 100.005n
let sn0 = v(xdut.xc0.sn)
let sn15 = v(xdut.xc15.sn)
wrdata write.dat v(wwl0) v(wwl15) sn0 sn15
.endc
.end
