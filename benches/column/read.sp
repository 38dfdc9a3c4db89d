Column read: access time, read margins and VM

VDD vdd 0 {vdd}

* Timing in ns with 0.5 ns edges. Every WWL pulse is exactly 10 ns from 50 %
* to 50 %, and WE stays high `hold` ns after it, the minimum hold that the
* column study states. Rows 1 to 14 share one word-line pair.
.param hold=0.5

* Writes: all 0 at 5, row 0 = 1 at 25, row 0 = 0 at 75, row 15 = 1 at 95,
* all 1 at 145, row 0 = 0 at 165, row 0 = 1 at 215, row 15 = 0 at 235
VWWL0 wwl0 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0
+ 25n 0 25.5n {vdd} 35n {vdd} 35.5n 0  75n 0 75.5n {vdd} 85n {vdd} 85.5n 0
+ 145n 0 145.5n {vdd} 155n {vdd} 155.5n 0  165n 0 165.5n {vdd} 175n {vdd} 175.5n 0
+ 215n 0 215.5n {vdd} 225n {vdd} 225.5n 0)
VWWL15 wwl15 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0
+ 95n 0 95.5n {vdd} 105n {vdd} 105.5n 0
+ 145n 0 145.5n {vdd} 155n {vdd} 155.5n 0  235n 0 235.5n {vdd} 245n {vdd} 245.5n 0)
VWWLM wwlm 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0
+ 145n 0 145.5n {vdd} 155n {vdd} 155.5n 0)
VDIN din 0 pwl(0 0 21n 0 21.5n {vdd} 71n {vdd} 71.5n 0 91n 0 91.5n {vdd}
+ 161n {vdd} 161.5n 0 211n 0 211.5n {vdd} 231n {vdd} 231.5n 0)
* WE high from each write's DIN edge until `hold` after its WWL fall (50 % at a + 10.25 ns)
VWE we 0 pwl(0 0 1n 0 1.5n {vdd} {15.25n+hold*1n} {vdd} {15.75n+hold*1n} 0
+ 21n 0 21.5n {vdd} {35.25n+hold*1n} {vdd} {35.75n+hold*1n} 0
+ 71n 0 71.5n {vdd} {85.25n+hold*1n} {vdd} {85.75n+hold*1n} 0
+ 91n 0 91.5n {vdd} {105.25n+hold*1n} {vdd} {105.75n+hold*1n} 0
+ 141n 0 141.5n {vdd} {155.25n+hold*1n} {vdd} {155.75n+hold*1n} 0
+ 161n 0 161.5n {vdd} {175.25n+hold*1n} {vdd} {175.75n+hold*1n} 0
+ 211n 0 211.5n {vdd} {225.25n+hold*1n} {vdd} {225.75n+hold*1n} 0
+ 231n 0 231.5n {vdd} {245.25n+hold*1n} {vdd} {245.75n+hold*1n} 0)

* Reads at 40 (row 0, a 1), 110 (row 15, a 1), 180 (row 0, a 0) and 250
* (row 15, a 0); the other 15 cells hold the value that helps the error most.
* Precharge ends as RWL rises and resumes after RWL falls.
VPRE pre_n 0 pwl(0 0 40n 0 40.5n {vdd} 66n {vdd} 66.5n 0 110n 0 110.5n {vdd} 136n {vdd} 136.5n 0
+ 180n 0 180.5n {vdd} 206n {vdd} 206.5n 0 250n 0 250.5n {vdd} 276n {vdd} 276.5n 0)
VRWL0 rwl0 0 pwl(0 0 41n 0 41.5n {vdd} 65n {vdd} 65.5n 0 181n 0 181.5n {vdd} 205n {vdd} 205.5n 0)
VRWL15 rwl15 0 pwl(0 0 111n 0 111.5n {vdd} 135n {vdd} 135.5n 0 251n 0 251.5n {vdd} 275n {vdd} 275.5n 0)

XDUT wwl0 wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwl15
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ din we pre_n dout vdd 0 column

* VM: a second sense inverter with its input on its output, and a third one
* whose transfer curve gives VM a second way
XVM vm vm vdd 0 sense_inv
VVT vtin 0 0
XVT vtin vtout vdd 0 sense_inv

* Read current for the hand calculation: MR and MS of gc3t's record in series,
* MS's gate at row 0's SN as its read of a 1 starts
.param w_storage=1 l_storage=1.5 w_read=1 l_read=0.45
VIRB irb 0 {vdd}
VIRG irg 0 {vdd}
VISN isn 0 0
XMRI irb irg ix 0 sg13_hv_nmos w={w_read*1u} l={l_read*1u} ng=1 m=1
XMSI ix isn 0 0 sg13_hv_nmos w={w_storage*1u} l={l_storage*1u} ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Time the transient by the wall clock. The stop time lies half a step off the
* step grid, because ngspice ended runs with "Timestep too small" on the grid.
shell date +%s.%N | tee wall_start.txt
tran 0.1n 280.05n
shell date +%s.%N | tee wall_stop.txt

let rbl = v(xdut.rbl)
let sn0 = v(xdut.xc0.sn)
let sn15 = v(xdut.xc15.sn)
wrdata read.dat v(rwl0) v(rwl15) v(pre_n) v(dout) rbl sn0 sn15 v(vm)

* Sweep RBL with MS's gate at SN's level when the first read starts
meas tran sn_read find v(xdut.xc0.sn) at=40n
alter visn dc = $&sn_read
let vtop = v(vdd)[0]
set top = "$&vtop"
dc virb 0 $top 5m
let i_read = -i(virb)
wrdata iread.dat i_read

* Sweep the third inverter's input
dc vvt 0 $top 1m
let vt_out = v(vtout)
wrdata vtc.dat vt_out
.endc
.end
