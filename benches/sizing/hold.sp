gc3t sizing study: retention of a stored 1 and a stored 0 of one cell
* Run by linret.bench (flow/sizing_study.py), which writes setup.inc in the run
* folder: the corner's library section, .temp, .param vdd, the cell under test
* as .subckt dut WBL WWL RBL RWL VSS (schematic or extracted), and the
* provisional periphery (sense_inv, rbl_pre) of benches/review.
*
* Part 1, ladder cell: the critical SN levels, where the read margin is 100 mV
* at the sampling instant (20 ns after RWL crosses 50 %), found by successive
* preset reads (bisection on the preset SN level) against the VM of the same
* sense inverter, measured in this run. RBL carries 40 fF, the provisional load
* of a 16-cell column.
* Part 2, hold cells: a stored 1 and a stored 0, each written over the
* opposite value with WWL high 10 ns (50 % to 50 %), then held for 4 ms with
* WBL at the opposite data and all word lines low. WBL keeps the data 10 ns
* after WWL falls. The hold steps at tstep = tmax = 1 us; an edge guide forces
* 50 ps steps through both writes.
* Prints (V): vm, crit1, crit0, sn1_start, sn0_start (60 ns after WWL falls),
* sn1_end, sn0_end (end of the hold); (us): ret1, ret0, the hold until SN
* crosses its critical level; bound1, bound0 are 1 where SN never crossed and
* the retention printed is the hold length, a lower bound.

.include setup.inc

VDD vdd 0 {vdd}
VSS vss 0 0

XVM vm vm vdd vss sense_inv

* Ladder cell. PRE_N rises 5.0-5.5 ns; RWL rises 10.0-10.5 ns (50 % at 10.25 ns).
VSN xl.sn vss 1.0
VWBLL wbll vss 0
VWWLL wwll vss 0
VPRE pre_n vss pwl(0 0 5n 0 5.5n {vdd})
VRWL rwl vss pwl(0 0 10n 0 10.5n {vdd})
XL wbll wwll rbl rwl vss dut
XPRE pre_n rbl vdd rbl_pre
CRBL rbl vss 40f
XSNS rbl dout vdd vss sense_inv

* Hold cells. WWL high 5.0-15.5 ns (the opposite value) and 30.0-40.5 ns (the
* data; WWL falls through 50 % at 40.25 ns).
VWWLH wwlh vss pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0)
VWBL1 wbl1 vss pwl(0 0 20n 0 20.5n {vdd} 50n {vdd} 50.5n 0)
VWBL0 wbl0 vss pwl(0 {vdd} 20n {vdd} 20.5n 0 50n 0 50.5n {vdd})
XH1 wbl1 wwlh rbl1 vss vss dut
XH0 wbl0 wwlh rbl0 vss vss dut
VRBL1 rbl1 vss {vdd}
VRBL0 rbl0 vss {vdd}

VGUIDE guide vss pulse(0 1 0 50p 50p 50p 200p 300)
RGUIDE guide vss 1meg

.control
set num_threads=1
op
let vm_v = v(vm)
set vm = "$&vm_v"
echo "vm = $vm V"

* f = VM - V(RBL) at the sampling instant rises with SN. A stored 1 reads
* with 100 mV of margin where f = +0.1, a stored 0 where f = -0.1.
set names = ( crit1 crit0 )
set target = ( 0.1 -0.1 )
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
set k = 1
foreach name $names
  set tg = $target[$k]
  set lo = 0
  set hi = $vdd_s
  repeat 14
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alter vsn dc = $mid
    tran 50p 31n 0 0.2n
    meas tran vrbl find v(rbl) at=30.25n
    let f = $vm - vrbl
    if f > $tg
      set hi = $mid
    else
      set lo = $mid
    end
    destroy all
  end
  let crit = ($lo + $hi) / 2
  set {$name} = "$&crit"
  echo "$name = $&crit V"
  let kn = $k + 1
  set k = "$&kn"
end

* The run ends half a step past the hold's end (a stop time on the step grid
* can end in "Timestep too small"). A measure that finds no crossing leaves
* its preset: 4000 us after WWL falls.
tran 1u 4000.5u 0 1u
let tx1 = 4000.04025u
let tx0 = 4000.04025u
meas tran tx1 when v(xh1.sn)=$crit1 fall=1 td=40.25n
meas tran tx0 when v(xh0.sn)=$crit0 rise=1 td=40.25n
meas tran sn1_start find v(xh1.sn) at=100.25n
meas tran sn0_start find v(xh0.sn) at=100.25n
meas tran sn1_end find v(xh1.sn) at=4000.04025u
meas tran sn0_end find v(xh0.sn) at=4000.04025u
let bound1 = tx1 ge 4000.04025u
let bound0 = tx0 ge 4000.04025u
let ret1 = (tx1 - 40.25n) * 1e6
let ret0 = (tx0 - 40.25n) * 1e6
echo "sn1_start = $&sn1_start V"
echo "sn0_start = $&sn0_start V"
echo "sn1_end = $&sn1_end V"
echo "sn0_end = $&sn0_end V"
echo "ret1 = $&ret1 us"
echo "ret0 = $&ret0 us"
echo "bound1 = $&bound1 flag"
echo "bound0 = $&bound0 flag"
.endc
.end
