hurdlefree_gm switch loop after a 30 uA pull out of SN and a 30 uA push into SP
.include ../cells/gm_dac.spice
.include ../cells/gm_inputs.spice
.include ../cells/gm_switch.spice
.include ../cells/gm_sum.spice
.include ../cells/hurdlefree_gm.spice
.options num_threads=1

.param code=32
.param rail=0
vdd vdd 0 {vdd}
ibias 0 ib 10u
rib ib 0 10meg
cib ib 0 1p

* code pins from the code parameter, bit by bit
vd0 d0s 0 dc {vdd*(floor(code/1)-2*floor(code/2))}
rd0 d0s d0 10k
vd1 d1s 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
rd1 d1s d1 10k
vd2 d2s 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
rd2 d2s d2 10k
vd3 d3s 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
rd3 d3s d3 10k
vd4 d4s 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
rd4 d4s d4 10k
vd5 d5s 0 dc {vdd*(floor(code/32)-2*floor(code/64))}
rd5 d5s d5 10k

* input at 0.1 V (rail 0) or VDD-0.1 V (rail 1), reached by a ramp from VDD/2, because a fresh
* operating point at the rail can land on a latched state or fail over to a transient one
vrail rail 0 dc {0.1+rail*(vdd-0.2)}
vcm cm 0 dc {vdd/2} pwl(0 {vdd/2} 5u {vdd/2} 15u {0.1+rail*(vdd-0.2)})
rinp cm inp 1k
cinp inp 0 10p
rinn cm inn 1k
cinn inn 0 10p
vout out 0 dc {vdd/2}
vpd pds 0 dc 0
rpd pds pd 10k
x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm

* 10 us pulses with 100 ns edges: the pull out of SN first, the push into SP once the pull is over
ipull x1.sn 0 dc 0 pulse(0 30u 30u 100n 100n 10u 1)
ipush 0 x1.sp dc 0 pulse(0 30u 70u 100n 100n 10u 1)

.control
let supply = @vdd[dc]
let middle = supply/2
let target = @vrail[dc]
set vmid = "$&middle"
set vtarget = "$&target"

* designed operating point at the rail, by .dc continuation from VDD/2; the step is cut by
* 100 ppm so that its printed digits never carry the last point past the target
let span = target - middle
let stepv = 0.9999*span/ceil(abs(span)/0.01)
set step_value = "$&stepv"
dc vcm $vmid $vtarget $step_value
let last = length(i(vdd)) - 1
let idd_last = i(vdd)[last]
set idd_dc = "$&idd_last"

tran 100n 110u
meas tran idd_before avg i(vdd) from=25u to=30u
meas tran idd_after_pull avg i(vdd) from=65u to=70u
meas tran idd_after_push avg i(vdd) from=105u to=110u
meas tran sn_during_pull min v(x1.sn) from=30u to=40u
let error_start = 100*abs((idd_before - $idd_dc)/$idd_dc)
let error_pull = 100*abs((idd_after_pull - idd_before)/idd_before)
let error_push = 100*abs((idd_after_push - idd_before)/idd_before)
let idd_dc_ua = -1e6*$idd_dc
let idd_ua = -1e6*idd_before
echo "idd_dc_ua = $&idd_dc_ua"
echo "idd_before_ua = $&idd_ua"
echo "sn_during_pull_v = $&sn_during_pull"
echo "idd_error_pct = $&error_start"
echo "idd_error_pct = $&error_pull"
echo "idd_error_pct = $&error_push"
.endc
.end
