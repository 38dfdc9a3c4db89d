gc3t sizing study: leakage out of the storage node

.include setup.inc

VDD vdd 0 {vdd}
VSN xi.sn 0 {v_hi}
XI 0 0 vdd 0 0 dut
* The levels as control vectors.
.csparam v_hi = {v_hi}
.csparam v_lo = {v_lo}

.control
set num_threads=1
* Each op makes a new plot: values are carried in control variables.
let lv_hi = v_hi
let lv_mid = (v_hi + v_lo) / 2
let lv_lo = v_lo
set lv_hi = "$&lv_hi"
set lv_mid = "$&lv_mid"
set lv_lo = "$&lv_lo"
alter vsn dc = $lv_hi
op
let ileak = -i(vsn) * 1e12
set ileak_hi = "$&ileak"
destroy all
alter vsn dc = $lv_mid
op
let ileak = -i(vsn) * 1e12
set ileak_mid = "$&ileak"
destroy all
alter vsn dc = $lv_lo
op
let ileak = -i(vsn) * 1e12
set ileak_lo = "$&ileak"
echo "ileak_hi = $ileak_hi pA"
echo "ileak_mid = $ileak_mid pA"
echo "ileak_lo = $ileak_lo pA"
.endc
.end
