Column hold: least hold of WE and DIN after WWL falls

VDD vdd 0 {vdd}

* Write all 0 at 2 ns, then row 0 = 1: WWL rises at 15 ns (0.5 ns edge) and
* falls in `fall` ns with its 50 % point 10 ns after the rise's; WE and DIN
* fall together `hold` ns after that point.
.param fall=2 hold=10
VWWL0 wwl0 0 pwl(0 0 2n 0 2.5n {vdd} 12n {vdd} 12.5n 0
+ 15n 0 15.5n {vdd} {25.25n-fall*0.5n} {vdd} {25.25n+fall*0.5n} 0)
VWWLM wwlm 0 pwl(0 0 2n 0 2.5n {vdd} 12n {vdd} 12.5n 0)
VDIN din 0 pwl(0 0 13n 0 13.5n {vdd} {25.25n+hold*1n} {vdd} {25.75n+hold*1n} 0)
VWE we 0 pwl(0 0 1n 0 1.5n {vdd} {25.25n+hold*1n} {vdd} {25.75n+hold*1n} 0)
VPRE pre_n 0 0

* MW of gc3t's record alone, for its threshold
.param w_write=0.3 l_write=0.9
VHD hd 0 {vdd}
VHG hg 0 {vdd}
XMWH hd hg 0 0 sg13_hv_nmos w={w_write*1u} l={l_write*1u} ng=1 m=1
* Hold RWL0 and RWL15 low by their own sources
VRWL0 rwl0 0 0
VRWL15 rwl15 0 0

XDUT wwl0 wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ din we pre_n dout vdd 0 column

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Sweep the hold at both WWL falls, 10 ns first as the reference; SN
* settles by 40 ns even after the longest hold
foreach f 0.5 2
  foreach h 10 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.75 1 1.5 2
    alterparam fall = $f
    alterparam hold = $h
    reset
    tran 0.02n 40.01n
    meas tran snh find v(xdut.xc0.sn) at=40n
    echo "hold_point $f $h $&snh"
  end
end

* Write once more at the 2 ns fall with a 2 ns hold, for the hand estimate:
* how long WWL stays above MW's threshold after its 50 % point, less wdrv's
* delay from WE to WBL
alterparam fall = 2
alterparam hold = 2
reset
tran 0.02n 40.01n
let wbl = v(xdut.wbl)
wrdata drive.dat v(wwl0) v(we) wbl

* Sweep MW's gate at VSB = 0 for its threshold
let vtop = v(vdd)[0]
dc vhg 0 $&vtop 5m
let id_mw = -i(vhd)
wrdata vth0.dat id_mw
.endc
.end
