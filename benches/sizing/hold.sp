gc3t sizing study: retention of one cell

.include setup.inc

VDD vdd 0 {vdd}

XVM vm vm vdd 0 sense_inv

* Ladder cell. PRE_N rises 5.0-5.5 ns; RWL rises 10.0-10.5 ns (50 % at 10.25 ns).
VSN xl.sn 0 1.0
VWBLL wbll 0 0
VWWLL wwll 0 0
VPRE pre_n 0 pwl(0 0 5n 0 5.5n {vdd})
VRWL rwl 0 pwl(0 0 10n 0 10.5n {vdd})
XL wbll wwll rbl rwl 0 dut
XPRE pre_n rbl vdd rbl_pre
CRBL rbl 0 40f
XSNS rbl dout vdd 0 sense_inv

* Hold cells. WWL high 5.0-15.5 ns (the opposite value) and 30.0-40.5 ns (the
* data; WWL falls through 50 % at 40.25 ns).
VWWLH wwlh 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0)
VWBL1 wbl1 0 pwl(0 0 20n 0 20.5n {vdd} 50n {vdd} 50.5n 0)
VWBL0 wbl0 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 50n 0 50.5n {vdd})
XH1 wbl1 wwlh rbl1 0 0 dut
XH0 wbl0 wwlh rbl0 0 0 dut
VRBL1 rbl1 0 {vdd}
VRBL0 rbl0 0 {vdd}

VGUIDE guide 0 pulse(0 1 0 50p 50p 50p 200p 300)
RGUIDE guide 0 1meg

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
