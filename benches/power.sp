hurdlefree_gm power at code 32 over common-mode plateaus
.include ../cells/gm_dac.spice
.include ../cells/gm_inputs.spice
.include ../cells/gm_switch.spice
.include ../cells/gm_sum.spice
.include ../cells/hurdlefree_gm.spice
.options num_threads=1

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias 0 ib dc 10u pwl(0 0 10u 10u)
rib ib 0 10meg
cib ib 0 1p
vd0 d0s 0 dc 0
rd0 d0s d0 10k
vd1 d1s 0 dc 0
rd1 d1s d1 10k
vd2 d2s 0 dc 0
rd2 d2s d2 10k
vd3 d3s 0 dc 0
rd3 d3s d3 10k
vd4 d4s 0 dc 0
rd4 d4s d4 10k
vd5 d5s 0 dc {vdd} pwl(0 0 10u {vdd})
rd5 d5s d5 10k
vcm cm 0 dc {vdd/2} pwl(0 {vdd/2} 20u {vdd/2} 20.1u 0.1 30u 0.1 30.1u 0.5 50u 0.5 50.1u {vdd-0.5} 60u {vdd-0.5} 60.1u {vdd-0.1})
rinp cm inp 1k
cinp inp 0 10p
rinn cm inn 1k
cinn inn 0 10p
vout out 0 dc {vdd/2}
vpd pds 0 dc 0
rpd pds pd 10k
x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm

.control
tran 20n 70u
let vsup = @vdd[dc]
* plateau ends; IBIAS is drawn from the supply too
meas tran idd_mid avg i(vdd) from=18u to=20u
meas tran idd_low avg i(vdd) from=28u to=30u
meas tran idd_lowmid avg i(vdd) from=38u to=40u
meas tran idd_highmid avg i(vdd) from=58u to=60u
meas tran idd_high avg i(vdd) from=68u to=70u
let p_mid = vsup*(10u - idd_mid)*1e6
let p_low = vsup*(10u - idd_low)*1e6
let p_lowmid = vsup*(10u - idd_lowmid)*1e6
let p_highmid = vsup*(10u - idd_highmid)*1e6
let p_high = vsup*(10u - idd_high)*1e6
echo "power_uw = $&p_mid"
echo "power_uw = $&p_low"
echo "power_uw = $&p_lowmid"
echo "power_uw = $&p_highmid"
echo "power_uw = $&p_high"
.endc
.end
