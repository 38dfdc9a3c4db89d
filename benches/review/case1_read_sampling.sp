Second review, case 1: read sampling instant

.lib cornerMOShv.lib mos_tt
* gc3t as linret fills it, SN inner (probed as v(x<name>.sn))
.include gc3t.spice
.include provisional_cells.sp
.temp 125
.param vdd=3.0
.options klu

VDD vdd 0 {vdd}

* VM of the sense inverter: input tied to output.
XVM vm vm vdd 0 sense_inv

* Ladder cell: SN preset by a source, read onto 40 fF of RBL. SN is inner to
* gc3t; the source sits on its flattened node xl.sn.
* PRE_N rises 5.0-5.5 ns; RWL rises 10.0-10.5 ns, crossing 50 % at 10.25 ns.
VSN xl.sn 0 1.0
VWBLL wbll 0 0
VWWLL wwll 0 0
VPRE pre_n 0 pwl(0 0 5n 0 5.5n {vdd})
VRWL rwl 0 pwl(0 0 10n 0 10.5n {vdd})
XL wbll wwll rbl rwl 0 gc3t
XPRE pre_n rbl vdd rbl_pre
CRBL rbl 0 40f
XSNS rbl dout vdd 0 sense_inv

* Hold cells. WWL high 5.0-15.5 ns (write of the opposite value) and
* 30.0-40.5 ns (the write: 10 ns between 50 % points, falling 50 % at 40.25 ns).
* WBL carries the written data 20.5-50 ns and the opposite data otherwise.
VWWLH wwlh 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0)
VWBL1 wbl1 0 pwl(0 0 20n 0 20.5n {vdd} 50n {vdd} 50.5n 0)
VWBL0 wbl0 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 50n 0 50.5n {vdd})
XH1 wbl1 wwlh rbl1 0 0 gc3t
XH0 wbl0 wwlh rbl0 0 0 gc3t
VRBL1 rbl1 0 {vdd}
VRBL0 rbl0 0 {vdd}

* Edge guide: 300 pulses of 0.2 ns put a breakpoint every 50 ps over 0-60 ns,
* so the coarse hold steps finely through both writes. Without it the level
* after the write is 4 mV off a 10 ps run (case3_hold_step.sp).
VGUIDE guide 0 pulse(0 1 0 50p 50p 50p 200p 300)
RGUIDE guide 0 1meg

.control
set num_threads=1
op
let vm_v = v(vm)
set vm = "$&vm_v"
echo "vm = $vm V"

* Sampling instants: 20 ns and 100 ns after RWL crosses 50 % (10.25 ns).
* Margin function f = VM - V(RBL) rises with SN. A stored 1 reads with
* margin 100 mV where f = +0.1; a stored 0 where f = -0.1.
* Control variables (set) carry values across plots; vectors (let) do not.
set names = ( crit1_20ns crit1_100ns crit0_20ns crit0_100ns )
set tsamp = ( 30.25n 110.25n 30.25n 110.25n )
set target = ( 0.1 0.1 -0.1 -0.1 )
set k = 1
foreach name $names
  set ts = $tsamp[$k]
  set tg = $target[$k]
  set lo = 0
  set hi = 3.0
  repeat 14
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alter vsn dc = $mid
    tran 50p 111n 0 0.2n
    meas tran vrbl find v(rbl) at=$ts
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

* Hold of 4 ms with tstep = tmax = 1 us; the edge guide forces fine steps
* through the writes.
tran 1u 4000u 0 1u
* A measure that finds no crossing leaves its preset: the hold length.
let tx1a = 4000.04025u
let tx1b = 4000.04025u
let tx0a = 4000.04025u
let tx0b = 4000.04025u
meas tran tx1a when v(xh1.sn)=$crit1_20ns fall=1 td=40.25n
meas tran tx1b when v(xh1.sn)=$crit1_100ns fall=1 td=40.25n
meas tran tx0a when v(xh0.sn)=$crit0_20ns rise=1 td=40.25n
meas tran tx0b when v(xh0.sn)=$crit0_100ns rise=1 td=40.25n
meas tran sn1_start find v(xh1.sn) at=100n
meas tran sn0_start find v(xh0.sn) at=100n
echo "sn1_start = $&sn1_start V"
echo "sn0_start = $&sn0_start V"
meas tran sn1_end find v(xh1.sn) at=4000u
meas tran sn0_end find v(xh0.sn) at=4000u
echo "sn1_end = $&sn1_end V"
echo "sn0_end = $&sn0_end V"
let ret1_20ns = (tx1a - 40.25n) * 1e6
let ret1_100ns = (tx1b - 40.25n) * 1e6
let ret0_20ns = (tx0a - 40.25n) * 1e6
let ret0_100ns = (tx0b - 40.25n) * 1e6
echo "ret1_20ns = $&ret1_20ns us"
echo "ret1_100ns = $&ret1_100ns us"
echo "ret0_20ns = $&ret0_20ns us"
echo "ret0_100ns = $&ret0_100ns us"
.endc
.end
