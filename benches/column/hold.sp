Column hold: least hold of WE and DIN after WWL falls

* Solve with Sparse 1.3, not the configuration's KLU: on the extracted column
* KLU stops this deck within its first nanoseconds ("Timestep too small"),
* while the read deck runs on KLU.
.option sparse

VDD vdd 0 {vdd}
VSS vss 0 0

* Write all 0 at 2 ns, then row 0 = 1: WWL rises at 15 ns (0.5 ns edge) and
* falls in `fall` ns with its 50 % point 10 ns after the rise's; WE and DIN
* fall together `hold` ns after that point.
.param fall=2 hold=10
VWWL0 wwl0 vss pwl(0 0 2n 0 2.5n {vdd} 12n {vdd} 12.5n 0
+ 15n 0 15.5n {vdd} {25.25n-fall*0.5n} {vdd} {25.25n+fall*0.5n} 0)
VWWLM wwlm vss pwl(0 0 2n 0 2.5n {vdd} 12n {vdd} 12.5n 0)
VDIN din vss pwl(0 0 13n 0 13.5n {vdd} {25.25n+hold*1n} {vdd} {25.75n+hold*1n} 0)
VWE we vss pwl(0 0 1n 0 1.5n {vdd} {25.25n+hold*1n} {vdd} {25.75n+hold*1n} 0)
VPRE pre_n vss 0
* Hold RWL0 and RWL15 low by their own sources. With every RWL port on the
* VSS node, ngspice stops at the first time point of the extracted column
* ("Timestep too small").
VRWL0 rwl0 vss 0
VRWL15 rwl15 vss 0

XDUT wwl0 wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm wwlm
+ rwl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl15
+ din we pre_n dout vdd vss column

.control
set num_threads=1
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
.endc
.end
