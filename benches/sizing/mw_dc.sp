gc3t sizing study: DC curves of one write device

.include setup.inc

VD d 0 {vdd}
VG g 0 {vdd}
VS s 0 0
XM d g s 0 sg13_hv_nmos w={w_write*1u} l={l_write*1u} ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let vtop = v(d)
set top = "$&vtop"

* Sweep the source, gate and drain at VDD, from below VSS as SN may start there
dc vs -0.2 $top 5m
let id_mw = -i(vd)
wrdata charge.dat id_mw

* Sweep the gate at VSB 0 and 1 V
dc vg 0 $top 5m
let id_mw = -i(vd)
wrdata vth0.dat id_mw
alter vs dc = 1
dc vg 0 $top 5m
let id_mw = -i(vd)
wrdata vth1.dat id_mw
.endc
.end
