gc3t sizing study: write (DR9), read and read current of one cell

.include setup.inc

VDD vdd 0 {vdd}

* DC levels with WWL held high. SN of the 1 is swept by a source, because an
* operating point leaves it anywhere within ngspice's current tolerance at
* -40 degC, where the currents that balance are below 1 fA.
VWWLD wwld 0 {vdd}
VWBLD1 wbld1 0 {vdd}
VRBLD rbld 0 {vdd}
VBSN xd1.sn 0 {vdd}
XD1 wbld1 wwld rbld 0 0 dut
VRWLD rwld 0 {vdd}
XD0 0 wwld rbld rwld 0 dut

* WWL high 5.0-15.5 ns (a 0 into both cells, so that no write starts from the
* operating point), 25.0-40.5 ns (the opposite value), then 50.0-65.5 ns (the
* write; 50 % at 50.25 ns rising, 65.25 ns falling). DIN changes at 20 and 45 ns;
* WE stays high until 80 ns, well past the write.
VWWL wwl 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 25n 0 25.5n {vdd} 40n {vdd} 40.5n 0
+ 50n 0 50.5n {vdd} 65n {vdd} 65.5n 0)
VWE we 0 pwl(0 {vdd} 80n {vdd} 80.5n 0)
VDIN1 din1 0 pwl(0 0 45n 0 45.5n {vdd})
VDIN0 din0 0 pwl(0 0 20n 0 20.5n {vdd} 45n {vdd} 45.5n 0)
XDRV1 din1 we wbl1 vdd 0 wdrv
XDRV0 din0 we wbl0 vdd 0 wdrv
CWBL1 wbl1 0 40f
CWBL0 wbl0 0 40f

* The long write: a 0 at 5.0-15.5 ns, then WWL high from 50 ns on
VWWLL wwll 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 50n 0 50.5n {vdd})
XDRVL din1 we_l wbll vdd 0 wdrv
VWEL we_l 0 {vdd}
CWBLL wbll 0 40f
VRWLL rwll 0 pwl(0 {vdd} 1n {vdd} 1.5n 0)
XL1 wbll wwll rbll rwll 0 dut
VRBLL rbll 0 {vdd}

* Read: PRE_N low until 80 ns, RWL 90.0-90.5 ns. RWL is also high until 1 ns, as
* after a read, because a read-stack node with MR and MS both off has no path in
* the operating point, and KLU reported a singular matrix there.
VPRE pre_n 0 pwl(0 0 80n 0 80.5n {vdd})
VRWL rwl 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 90n 0 90.5n {vdd})
XW1 wbl1 wwl rbl1 rwl 0 dut
XW0 wbl0 wwl rbl0 rwl 0 dut
XPRE1 pre_n rbl1 vdd rbl_pre
XPRE0 pre_n rbl0 vdd rbl_pre
CRBL1 rbl1 0 40f
CRBL0 rbl0 0 40f
XSNS1 rbl1 dout1 vdd 0 sense_inv
XSNS0 rbl0 dout0 vdd 0 sense_inv

* Read current: SN held by a source on the cell's inner node.
VSNI xi.sn 0 0
VRBLI rbli 0 {vdd}
VRWLI rwli 0 {vdd}
XI 0 0 rbli rwli 0 dut

.control
set num_threads=1
op
let dc0 = v(xd0.sn)
set dc0 = "$&dc0"
let vtop = v(vdd)
let vhalf = vtop / 2

* Find the DC level of a 1 where the current on SN first falls through zero
dc vbsn $&vhalf $&vtop 1m
meas dc dc1 when i(vbsn)=0 fall=1
set dc1 = "$&dc1"
echo "sn_dc1 = $dc1 V"
echo "sn_dc0 = $dc0 V"

tran 10p 111n
meas tran sn_init1 find v(xw1.sn) at=50n
meas tran sn_init0 find v(xw0.sn) at=50n
let target1 = sn_init1 + 0.9 * ($dc1 - sn_init1)
let target0 = sn_init0 + 0.9 * ($dc0 - sn_init0)
* A measure that finds no crossing before WWL falls leaves its preset, the
* 15 ns pulse (and for the read, the 20 ns window).
let tw1 = 65.25n
let tw0 = 65.25n
let tr1 = 110.25n
meas tran tw1 when v(xw1.sn)=$&target1 rise=1 td=50.25n
meas tran tw0 when v(xw0.sn)=$&target0 fall=1 td=50.25n
let half = v(vdd)[0] / 2
meas tran tr1 when v(dout1)=$&half rise=1 td=90.25n
let wbound1 = tw1 ge 65.25n
let wbound0 = tw0 ge 65.25n
let rbound1 = tr1 ge 110.25n
let tw1c = (tw1 lt 65.25n) * tw1 + (tw1 ge 65.25n) * 65.25n
let tw0c = (tw0 lt 65.25n) * tw0 + (tw0 ge 65.25n) * 65.25n
let tr1c = (tr1 lt 110.25n) * tr1 + (tr1 ge 110.25n) * 110.25n
let write1 = (tw1c - 50.25n) * 1e9
let write0 = (tw0c - 50.25n) * 1e9
let read1 = (tr1c - 90.25n) * 1e9
meas tran sn_end1 find v(xw1.sn) at=65.25n
let reach1 = (sn_end1 - sn_init1) / ($dc1 - sn_init1) * 100
meas tran sn_w1 find v(xw1.sn) at=90n
meas tran sn_w0 find v(xw0.sn) at=90n
meas tran rbl1_a find v(rbl1) at=90.25n
meas tran rbl1_b find v(rbl1) at=110.25n
meas tran rbl0_a find v(rbl0) at=90.25n
meas tran rbl0_b find v(rbl0) at=110.25n
let dv1_20ns = rbl1_a - rbl1_b
let dv0_20ns = rbl0_a - rbl0_b
set snw1 = "$&sn_w1"
echo "sn_w1 = $&sn_w1 V"
echo "sn_w0 = $&sn_w0 V"
echo "write1 = $&write1 ns"
echo "write0 = $&write0 ns"
echo "read1 = $&read1 ns"
echo "wbound1 = $&wbound1 flag"
echo "wbound0 = $&wbound0 flag"
echo "rbound1 = $&rbound1 flag"
echo "dv1_20ns = $&dv1_20ns V"
echo "dv0_20ns = $&dv0_20ns V"
echo "reach1 = $&reach1 %"
set target1 = "$&target1"

alter vsni dc = $snw1
op
let iread = -i(vrbli) * 1e6
echo "iread = $&iread uA"

tran 1n 10.0205u
let tl1 = 10.0205u
meas tran tl1 when v(xl1.sn)=$target1 rise=1 td=50.25n
let lbound1 = tl1 ge 10.0205u
let write1_long = (tl1 - 50.25n) * 1e6
echo "write1_long = $&write1_long us"
echo "lbound1 = $&lbound1 flag"
meas tran sn_l0 find v(xl1.sn) at=50n
meas tran sn_1us find v(xl1.sn) at=1.05025u
let target_1us = sn_l0 + 0.9 * (sn_1us - sn_l0)
meas tran t1us when v(xl1.sn)=$&target_1us rise=1 td=50.25n
let write1_1us = (t1us - 50.25n) * 1e9
echo "sn_1us = $&sn_1us V"
echo "write1_1us = $&write1_1us ns"
.endc
.end
