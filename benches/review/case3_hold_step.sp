Second review, case 3: time step through the write

.lib cornerMOShv.lib mos_tt
* gc3t as linret fills it, SN inner (probed as v(x<name>.sn))
.include gc3t.spice
.temp 125
.param vdd=3.0
.options klu

VDD vdd 0 {vdd}
VWWL wwl 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0)
VWBL wbl 0 pwl(0 0 20n 0 20.5n {vdd} 50n {vdd} 50.5n 0)
XH wbl wwl rbl 0 0 gc3t
VRBL rbl 0 {vdd}
VGUIDE guide 0 pulse(0 1 0 50p 50p 50p 200p 300)
RGUIDE guide 0 1meg

.control
set num_threads=1
tran 10p 200n 0 10p
meas tran sn_fine find v(xh.sn) at=100n
set sn_fine = "$&sn_fine"
destroy all
tran 1u 20u 0 1u
meas tran sn_guided find v(xh.sn) at=100n
set sn_guided = "$&sn_guided"
destroy all
* Move the guide's pulses past the end of the run: no extra breakpoints.
alter @vguide[pulse] = [ 0 1 1 50p 50p 50p 200p 300 ]
tran 1u 20u 0 1u
meas tran sn_plain find v(xh.sn) at=100n
let err_guided = ($sn_guided - $sn_fine) * 1e3
let err_plain = (sn_plain - $sn_fine) * 1e3
echo "sn_fine = $sn_fine V"
echo "sn_guided = $sn_guided V"
echo "sn_plain = $&sn_plain V"
echo "err_guided = $&err_guided mV"
echo "err_plain = $&err_plain mV"
.endc
.end
