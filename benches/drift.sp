hurdlefree_gm Gm drift over temperature at code 32
.include ../cells/gm_dac.spice
.include ../cells/gm_inputs.spice
.include ../cells/gm_switch.spice
.include ../cells/gm_sum.spice
.include ../cells/hurdlefree_gm.spice
.options num_threads=1

vdd vdd 0 {vdd}
ibias 0 ib 10u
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
vd5 d5s 0 dc 0
rd5 d5s d5 10k
vcm cm 0 dc {vdd/2}
vinp inps cm dc 0 ac 0.5
rinp inps inp 1k
cinp inp 0 10p
vinn inns cm dc 0 ac 0.5 180
rinn inns inn 1k
cinn inn 0 10p
vout out 0 dc {vdd/2}
vpd pds 0 dc 0
rpd pds pd 10k
x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm

.control
let vsup = @vdd[dc]
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=$&vsup
option temp=-40
ac lin 1 1k 1k
let gm_cold = real(i(vout))*1e6
set gm_cold_s = "$&gm_cold"
option temp=27
ac lin 1 1k 1k
let gm_room = real(i(vout))*1e6
set gm_room_s = "$&gm_room"
option temp=85
ac lin 1 1k 1k
let gm_hot = real(i(vout))*1e6
set gm_hot_s = "$&gm_hot"
let drift = 100*($gm_hot_s - $gm_cold_s)/$gm_room_s
echo "gm_m40c_us = $gm_cold_s"
echo "gm_27c_us = $gm_room_s"
echo "gm_85c_us = $gm_hot_s"
echo "drift_pct = $&drift"
.endc
.end
