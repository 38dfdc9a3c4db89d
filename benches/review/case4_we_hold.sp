Second review, case 4: hold of WE and DIN after WWL falls

.lib cornerMOShv.lib mos_tt
* gc3t as linret fills it, SN inner (probed as v(x<name>.sn))
.include gc3t.spice
.include provisional_cells.sp
.temp 125
.param vdd=3.0
.options klu

VDD vdd 0 {vdd}

* DIN: 0 for the first write, 1 from 20.5 ns on.
VDIN din 0 pwl(0 0 20n 0 20.5n {vdd})
* WWL, 0.5 ns edges: write 0 at 5-15.5 ns, write 1 at 30-40.5 ns.
VWWLF wwlf 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0)
* WWL, 2 ns edges: the same 50 % points.
VWWLS wwls 0 pwl(0 0 4.25n 0 6.25n {vdd} 14.25n {vdd} 16.25n 0 29.25n 0 31.25n {vdd} 39.25n {vdd} 41.25n 0)

* f_same: hold 0 ns
VWE_f_same we_f_same 0 pwl(0 0 2n 0 2.5n {vdd} 40.00n {vdd} 40.50n 0)
XD_f_same din we_f_same wbl_f_same vdd 0 wdrv
CWBL_f_same wbl_f_same 0 10f
XC_f_same wbl_f_same wwlf rbl_f_same 0 0 gc3t
VRBL_f_same rbl_f_same 0 {vdd}
* f_h0p1: hold 0.1 ns
VWE_f_h0p1 we_f_h0p1 0 pwl(0 0 2n 0 2.5n {vdd} 40.10n {vdd} 40.60n 0)
XD_f_h0p1 din we_f_h0p1 wbl_f_h0p1 vdd 0 wdrv
CWBL_f_h0p1 wbl_f_h0p1 0 10f
XC_f_h0p1 wbl_f_h0p1 wwlf rbl_f_h0p1 0 0 gc3t
VRBL_f_h0p1 rbl_f_h0p1 0 {vdd}
* f_h0p25: hold 0.25 ns
VWE_f_h0p25 we_f_h0p25 0 pwl(0 0 2n 0 2.5n {vdd} 40.25n {vdd} 40.75n 0)
XD_f_h0p25 din we_f_h0p25 wbl_f_h0p25 vdd 0 wdrv
CWBL_f_h0p25 wbl_f_h0p25 0 10f
XC_f_h0p25 wbl_f_h0p25 wwlf rbl_f_h0p25 0 0 gc3t
VRBL_f_h0p25 rbl_f_h0p25 0 {vdd}
* f_h0p5: hold 0.5 ns
VWE_f_h0p5 we_f_h0p5 0 pwl(0 0 2n 0 2.5n {vdd} 40.50n {vdd} 41.00n 0)
XD_f_h0p5 din we_f_h0p5 wbl_f_h0p5 vdd 0 wdrv
CWBL_f_h0p5 wbl_f_h0p5 0 10f
XC_f_h0p5 wbl_f_h0p5 wwlf rbl_f_h0p5 0 0 gc3t
VRBL_f_h0p5 rbl_f_h0p5 0 {vdd}
* f_h1: hold 1 ns
VWE_f_h1 we_f_h1 0 pwl(0 0 2n 0 2.5n {vdd} 41.00n {vdd} 41.50n 0)
XD_f_h1 din we_f_h1 wbl_f_h1 vdd 0 wdrv
CWBL_f_h1 wbl_f_h1 0 10f
XC_f_h1 wbl_f_h1 wwlf rbl_f_h1 0 0 gc3t
VRBL_f_h1 rbl_f_h1 0 {vdd}
* f_h2: hold 2 ns
VWE_f_h2 we_f_h2 0 pwl(0 0 2n 0 2.5n {vdd} 42.00n {vdd} 42.50n 0)
XD_f_h2 din we_f_h2 wbl_f_h2 vdd 0 wdrv
CWBL_f_h2 wbl_f_h2 0 10f
XC_f_h2 wbl_f_h2 wwlf rbl_f_h2 0 0 gc3t
VRBL_f_h2 rbl_f_h2 0 {vdd}
* f_h10: hold 10 ns
VWE_f_h10 we_f_h10 0 pwl(0 0 2n 0 2.5n {vdd} 50.00n {vdd} 50.50n 0)
XD_f_h10 din we_f_h10 wbl_f_h10 vdd 0 wdrv
CWBL_f_h10 wbl_f_h10 0 10f
XC_f_h10 wbl_f_h10 wwlf rbl_f_h10 0 0 gc3t
VRBL_f_h10 rbl_f_h10 0 {vdd}
* s_same: hold -0.75 ns
VWE_s_same we_s_same 0 pwl(0 0 2n 0 2.5n {vdd} 39.25n {vdd} 39.75n 0)
XD_s_same din we_s_same wbl_s_same vdd 0 wdrv
CWBL_s_same wbl_s_same 0 10f
XC_s_same wbl_s_same wwls rbl_s_same 0 0 gc3t
VRBL_s_same rbl_s_same 0 {vdd}
* s_h0: hold 0 ns
VWE_s_h0 we_s_h0 0 pwl(0 0 2n 0 2.5n {vdd} 40.00n {vdd} 40.50n 0)
XD_s_h0 din we_s_h0 wbl_s_h0 vdd 0 wdrv
CWBL_s_h0 wbl_s_h0 0 10f
XC_s_h0 wbl_s_h0 wwls rbl_s_h0 0 0 gc3t
VRBL_s_h0 rbl_s_h0 0 {vdd}
* s_h0p5: hold 0.5 ns
VWE_s_h0p5 we_s_h0p5 0 pwl(0 0 2n 0 2.5n {vdd} 40.50n {vdd} 41.00n 0)
XD_s_h0p5 din we_s_h0p5 wbl_s_h0p5 vdd 0 wdrv
CWBL_s_h0p5 wbl_s_h0p5 0 10f
XC_s_h0p5 wbl_s_h0p5 wwls rbl_s_h0p5 0 0 gc3t
VRBL_s_h0p5 rbl_s_h0p5 0 {vdd}
* s_h1: hold 1 ns
VWE_s_h1 we_s_h1 0 pwl(0 0 2n 0 2.5n {vdd} 41.00n {vdd} 41.50n 0)
XD_s_h1 din we_s_h1 wbl_s_h1 vdd 0 wdrv
CWBL_s_h1 wbl_s_h1 0 10f
XC_s_h1 wbl_s_h1 wwls rbl_s_h1 0 0 gc3t
VRBL_s_h1 rbl_s_h1 0 {vdd}
* s_h1p5: hold 1.5 ns
VWE_s_h1p5 we_s_h1p5 0 pwl(0 0 2n 0 2.5n {vdd} 41.50n {vdd} 42.00n 0)
XD_s_h1p5 din we_s_h1p5 wbl_s_h1p5 vdd 0 wdrv
CWBL_s_h1p5 wbl_s_h1p5 0 10f
XC_s_h1p5 wbl_s_h1p5 wwls rbl_s_h1p5 0 0 gc3t
VRBL_s_h1p5 rbl_s_h1p5 0 {vdd}
* s_h2: hold 2 ns
VWE_s_h2 we_s_h2 0 pwl(0 0 2n 0 2.5n {vdd} 42.00n {vdd} 42.50n 0)
XD_s_h2 din we_s_h2 wbl_s_h2 vdd 0 wdrv
CWBL_s_h2 wbl_s_h2 0 10f
XC_s_h2 wbl_s_h2 wwls rbl_s_h2 0 0 gc3t
VRBL_s_h2 rbl_s_h2 0 {vdd}
* s_h10: hold 10 ns
VWE_s_h10 we_s_h10 0 pwl(0 0 2n 0 2.5n {vdd} 50.00n {vdd} 50.50n 0)
XD_s_h10 din we_s_h10 wbl_s_h10 vdd 0 wdrv
CWBL_s_h10 wbl_s_h10 0 10f
XC_s_h10 wbl_s_h10 wwls rbl_s_h10 0 0 gc3t
VRBL_s_h10 rbl_s_h10 0 {vdd}

* Edge guide: a breakpoint every 50 ps over 0-60 ns, through every write
* and every WE edge, so the coarse hold steps finely there.
VGUIDE guide 0 pulse(0 1 0 50p 50p 50p 200p 300)
RGUIDE guide 0 1meg

.control
set num_threads=1
* Critical SN level of a stored 1, 20 ns sampling. flow/review_runs.sh writes in
* crit1_20ns from case 1's log of the same run; run alone, the deck stops here.
set crit1 = from_case1
tran 1u 4000u 0 1u

meas tran snref_f find v(xc_f_h10.sn) at=140.25n
meas tran snx_f_same find v(xc_f_same.sn) at=140.25n
let loss_f_same = (snref_f - snx_f_same) * 1e3
let tx_f_same = 4000.04025u
meas tran tx_f_same when v(xc_f_same.sn)=$crit1 fall=1 td=30.25n
let ret_f_same = (tx_f_same - 40.25n) * 1e6
if ret_f_same < 0
  let ret_f_same = 0
end
echo "hold_f_same = 0 ns"
echo "sn_f_same = $&snx_f_same V"
echo "loss_f_same = $&loss_f_same mV"
echo "ret_f_same = $&ret_f_same us"
meas tran snx_f_h0p1 find v(xc_f_h0p1.sn) at=140.25n
let loss_f_h0p1 = (snref_f - snx_f_h0p1) * 1e3
let tx_f_h0p1 = 4000.04025u
meas tran tx_f_h0p1 when v(xc_f_h0p1.sn)=$crit1 fall=1 td=30.25n
let ret_f_h0p1 = (tx_f_h0p1 - 40.25n) * 1e6
if ret_f_h0p1 < 0
  let ret_f_h0p1 = 0
end
echo "hold_f_h0p1 = 0.1 ns"
echo "sn_f_h0p1 = $&snx_f_h0p1 V"
echo "loss_f_h0p1 = $&loss_f_h0p1 mV"
echo "ret_f_h0p1 = $&ret_f_h0p1 us"
meas tran snx_f_h0p25 find v(xc_f_h0p25.sn) at=140.25n
let loss_f_h0p25 = (snref_f - snx_f_h0p25) * 1e3
let tx_f_h0p25 = 4000.04025u
meas tran tx_f_h0p25 when v(xc_f_h0p25.sn)=$crit1 fall=1 td=30.25n
let ret_f_h0p25 = (tx_f_h0p25 - 40.25n) * 1e6
if ret_f_h0p25 < 0
  let ret_f_h0p25 = 0
end
echo "hold_f_h0p25 = 0.25 ns"
echo "sn_f_h0p25 = $&snx_f_h0p25 V"
echo "loss_f_h0p25 = $&loss_f_h0p25 mV"
echo "ret_f_h0p25 = $&ret_f_h0p25 us"
meas tran snx_f_h0p5 find v(xc_f_h0p5.sn) at=140.25n
let loss_f_h0p5 = (snref_f - snx_f_h0p5) * 1e3
let tx_f_h0p5 = 4000.04025u
meas tran tx_f_h0p5 when v(xc_f_h0p5.sn)=$crit1 fall=1 td=30.25n
let ret_f_h0p5 = (tx_f_h0p5 - 40.25n) * 1e6
if ret_f_h0p5 < 0
  let ret_f_h0p5 = 0
end
echo "hold_f_h0p5 = 0.5 ns"
echo "sn_f_h0p5 = $&snx_f_h0p5 V"
echo "loss_f_h0p5 = $&loss_f_h0p5 mV"
echo "ret_f_h0p5 = $&ret_f_h0p5 us"
meas tran snx_f_h1 find v(xc_f_h1.sn) at=140.25n
let loss_f_h1 = (snref_f - snx_f_h1) * 1e3
let tx_f_h1 = 4000.04025u
meas tran tx_f_h1 when v(xc_f_h1.sn)=$crit1 fall=1 td=30.25n
let ret_f_h1 = (tx_f_h1 - 40.25n) * 1e6
if ret_f_h1 < 0
  let ret_f_h1 = 0
end
echo "hold_f_h1 = 1 ns"
echo "sn_f_h1 = $&snx_f_h1 V"
echo "loss_f_h1 = $&loss_f_h1 mV"
echo "ret_f_h1 = $&ret_f_h1 us"
meas tran snx_f_h2 find v(xc_f_h2.sn) at=140.25n
let loss_f_h2 = (snref_f - snx_f_h2) * 1e3
let tx_f_h2 = 4000.04025u
meas tran tx_f_h2 when v(xc_f_h2.sn)=$crit1 fall=1 td=30.25n
let ret_f_h2 = (tx_f_h2 - 40.25n) * 1e6
if ret_f_h2 < 0
  let ret_f_h2 = 0
end
echo "hold_f_h2 = 2 ns"
echo "sn_f_h2 = $&snx_f_h2 V"
echo "loss_f_h2 = $&loss_f_h2 mV"
echo "ret_f_h2 = $&ret_f_h2 us"
meas tran snx_f_h10 find v(xc_f_h10.sn) at=140.25n
let loss_f_h10 = (snref_f - snx_f_h10) * 1e3
let tx_f_h10 = 4000.04025u
meas tran tx_f_h10 when v(xc_f_h10.sn)=$crit1 fall=1 td=30.25n
let ret_f_h10 = (tx_f_h10 - 40.25n) * 1e6
if ret_f_h10 < 0
  let ret_f_h10 = 0
end
echo "hold_f_h10 = 10 ns"
echo "sn_f_h10 = $&snx_f_h10 V"
echo "loss_f_h10 = $&loss_f_h10 mV"
echo "ret_f_h10 = $&ret_f_h10 us"
meas tran snref_s find v(xc_s_h10.sn) at=140.25n
meas tran snx_s_same find v(xc_s_same.sn) at=140.25n
let loss_s_same = (snref_s - snx_s_same) * 1e3
let tx_s_same = 4000.04025u
meas tran tx_s_same when v(xc_s_same.sn)=$crit1 fall=1 td=30.25n
let ret_s_same = (tx_s_same - 40.25n) * 1e6
if ret_s_same < 0
  let ret_s_same = 0
end
echo "hold_s_same = -0.75 ns"
echo "sn_s_same = $&snx_s_same V"
echo "loss_s_same = $&loss_s_same mV"
echo "ret_s_same = $&ret_s_same us"
meas tran snx_s_h0 find v(xc_s_h0.sn) at=140.25n
let loss_s_h0 = (snref_s - snx_s_h0) * 1e3
let tx_s_h0 = 4000.04025u
meas tran tx_s_h0 when v(xc_s_h0.sn)=$crit1 fall=1 td=30.25n
let ret_s_h0 = (tx_s_h0 - 40.25n) * 1e6
if ret_s_h0 < 0
  let ret_s_h0 = 0
end
echo "hold_s_h0 = 0 ns"
echo "sn_s_h0 = $&snx_s_h0 V"
echo "loss_s_h0 = $&loss_s_h0 mV"
echo "ret_s_h0 = $&ret_s_h0 us"
meas tran snx_s_h0p5 find v(xc_s_h0p5.sn) at=140.25n
let loss_s_h0p5 = (snref_s - snx_s_h0p5) * 1e3
let tx_s_h0p5 = 4000.04025u
meas tran tx_s_h0p5 when v(xc_s_h0p5.sn)=$crit1 fall=1 td=30.25n
let ret_s_h0p5 = (tx_s_h0p5 - 40.25n) * 1e6
if ret_s_h0p5 < 0
  let ret_s_h0p5 = 0
end
echo "hold_s_h0p5 = 0.5 ns"
echo "sn_s_h0p5 = $&snx_s_h0p5 V"
echo "loss_s_h0p5 = $&loss_s_h0p5 mV"
echo "ret_s_h0p5 = $&ret_s_h0p5 us"
meas tran snx_s_h1 find v(xc_s_h1.sn) at=140.25n
let loss_s_h1 = (snref_s - snx_s_h1) * 1e3
let tx_s_h1 = 4000.04025u
meas tran tx_s_h1 when v(xc_s_h1.sn)=$crit1 fall=1 td=30.25n
let ret_s_h1 = (tx_s_h1 - 40.25n) * 1e6
if ret_s_h1 < 0
  let ret_s_h1 = 0
end
echo "hold_s_h1 = 1 ns"
echo "sn_s_h1 = $&snx_s_h1 V"
echo "loss_s_h1 = $&loss_s_h1 mV"
echo "ret_s_h1 = $&ret_s_h1 us"
meas tran snx_s_h1p5 find v(xc_s_h1p5.sn) at=140.25n
let loss_s_h1p5 = (snref_s - snx_s_h1p5) * 1e3
let tx_s_h1p5 = 4000.04025u
meas tran tx_s_h1p5 when v(xc_s_h1p5.sn)=$crit1 fall=1 td=30.25n
let ret_s_h1p5 = (tx_s_h1p5 - 40.25n) * 1e6
if ret_s_h1p5 < 0
  let ret_s_h1p5 = 0
end
echo "hold_s_h1p5 = 1.5 ns"
echo "sn_s_h1p5 = $&snx_s_h1p5 V"
echo "loss_s_h1p5 = $&loss_s_h1p5 mV"
echo "ret_s_h1p5 = $&ret_s_h1p5 us"
meas tran snx_s_h2 find v(xc_s_h2.sn) at=140.25n
let loss_s_h2 = (snref_s - snx_s_h2) * 1e3
let tx_s_h2 = 4000.04025u
meas tran tx_s_h2 when v(xc_s_h2.sn)=$crit1 fall=1 td=30.25n
let ret_s_h2 = (tx_s_h2 - 40.25n) * 1e6
if ret_s_h2 < 0
  let ret_s_h2 = 0
end
echo "hold_s_h2 = 2 ns"
echo "sn_s_h2 = $&snx_s_h2 V"
echo "loss_s_h2 = $&loss_s_h2 mV"
echo "ret_s_h2 = $&ret_s_h2 us"
meas tran snx_s_h10 find v(xc_s_h10.sn) at=140.25n
let loss_s_h10 = (snref_s - snx_s_h10) * 1e3
let tx_s_h10 = 4000.04025u
meas tran tx_s_h10 when v(xc_s_h10.sn)=$crit1 fall=1 td=30.25n
let ret_s_h10 = (tx_s_h10 - 40.25n) * 1e6
if ret_s_h10 < 0
  let ret_s_h10 = 0
end
echo "hold_s_h10 = 10 ns"
echo "sn_s_h10 = $&snx_s_h10 V"
echo "loss_s_h10 = $&loss_s_h10 mV"
echo "ret_s_h10 = $&ret_s_h10 us"
.endc
.end
