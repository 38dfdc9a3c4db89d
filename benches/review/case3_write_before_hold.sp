Second review, case 3: write before the hold

.lib cornerMOShv.lib mos_tt
* gc3t as linret fills it, SN inner (probed as v(x<name>.sn))
.include gc3t.spice
.temp 125
.param vdd=3.0
.options klu

VDD vdd 0 {vdd}

VWWLA wwla 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 1030n 0 1030.5n {vdd} 1040n {vdd} 1040.5n 0)
VWBLA wbla 0 pwl(0 0 1020n 0 1020.5n {vdd} 1050n {vdd} 1050.5n 0)
VWWLB wwlb 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 40n 0 40.5n {vdd} 1040n {vdd} 1040.5n 0)
VWBLB wblb 0 pwl(0 0 20n 0 20.5n {vdd} 1050n {vdd} 1050.5n 0)
VWWLC wwlc 0 pwl(0 {vdd} 1040n {vdd} 1040.5n 0)
VWBLC wblc 0 pwl(0 {vdd} 1050n {vdd} 1050.5n 0)
XA wbla wwla rbla 0 0 gc3t
XB wblb wwlb rblb 0 0 gc3t
XC wblc wwlc rblc 0 0 gc3t
VRBLA rbla 0 {vdd}
VRBLB rblb 0 {vdd}
VRBLC rblc 0 {vdd}

* Edge guides: a breakpoint every 50 ps over 0-60 ns and 1020-1070 ns, so the
* coarse hold steps finely through every write.
VGUIDE1 guide1 0 pulse(0 1 0 50p 50p 50p 200p 300)
VGUIDE2 guide2 0 pulse(0 1 1020n 50p 50p 50p 200p 250)
RGUIDE1 guide1 0 1meg
RGUIDE2 guide2 0 1meg

.control
set num_threads=1
* Critical SN level of a stored 1, 20 ns sampling. flow/review_runs.sh writes in
* crit1_20ns from case 1's log of the same run; run alone, the deck stops here.
set crit1 = from_case1
op
let sn_dc = v(xc.sn)
echo "sn_dc = $&sn_dc V"

* Hold 40 ms, so that every cell crosses at every corner that the run sets; one
* that does not prints its retention as the window, a lower bound (flag 1).
set t_end = 40001.04025u
tran 1u $t_end 0 1u
foreach cell a b c
  meas tran sn_{$cell} find v(x{$cell}.sn) at=1090.25n
  let tx_{$cell} = $t_end
  meas tran tx_{$cell} when v(x{$cell}.sn)=$crit1 fall=1 td=1040.25n
  let ret_{$cell} = (tx_{$cell} - 1040.25n) * 1e6
  let bound_{$cell} = tx_{$cell} ge $t_end
end
echo "sn_a = $&sn_a V"
echo "sn_b = $&sn_b V"
echo "sn_c = $&sn_c V"
meas tran sn_a_200us find v(xa.sn) at=201.04025u
let loss_a_200us = sn_a - sn_a_200us
echo "loss_a_200us = $&loss_a_200us V"
echo "ret_a = $&ret_a us"
echo "ret_b = $&ret_b us"
echo "ret_c = $&ret_c us"
echo "bound_a = $&bound_a flag"
echo "bound_b = $&bound_b flag"
echo "bound_c = $&bound_c flag"

* Take cell a's decay rate over +-20 us at its crossing, or over the window's
* last 40 us where it holds past the end
let t_mid = (1 - bound_a) * tx_a + bound_a * ($t_end - 20u)
let t_lo = t_mid - 20u
let t_hi = t_mid + 20u - bound_a * 1.04025u
meas tran sn_lo find v(xa.sn) at=$&t_lo
meas tran sn_hi find v(xa.sn) at=$&t_hi
let rate_a = (sn_lo - sn_hi) / (t_hi - t_lo) * 1e-3
echo "rate_a = $&rate_a mV/us"
.endc
.end
