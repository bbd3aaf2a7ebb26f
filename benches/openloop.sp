hurdlefree_gm open-loop DC gain at VDD/2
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
vout out 0 dc {vdd/2} ac 0
vpd pds 0 dc 0
rpd pds pd 10k
x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm

.control
let vsup = @vdd[dc]

* code 0
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vout[acmag] = 0
ac lin 1 1 1
let gm = real(i(vout))
set gm_value = "$&gm"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1 1
let gout = -real(i(vout))
let gain = 20*log10($gm_value/gout)
let gm_us = $gm_value*1e6
let rout_mohm = 1e-6/gout
echo "gm_code0_us = $&gm_us"
echo "rout_code0_mohm = $&rout_mohm"
echo "gain_db = $&gain"

* code 32
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=$&vsup
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vout[acmag] = 0
ac lin 1 1 1
let gm = real(i(vout))
set gm_value = "$&gm"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1 1
let gout = -real(i(vout))
let gain = 20*log10($gm_value/gout)
let gm_us = $gm_value*1e6
let rout_mohm = 1e-6/gout
echo "gm_code32_us = $&gm_us"
echo "rout_code32_mohm = $&rout_mohm"
echo "gain_db = $&gain"

* code 63
alter vd0 dc=$&vsup
alter vd1 dc=$&vsup
alter vd2 dc=$&vsup
alter vd3 dc=$&vsup
alter vd4 dc=$&vsup
alter vd5 dc=$&vsup
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vout[acmag] = 0
ac lin 1 1 1
let gm = real(i(vout))
set gm_value = "$&gm"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1 1
let gout = -real(i(vout))
let gain = 20*log10($gm_value/gout)
let gm_us = $gm_value*1e6
let rout_mohm = 1e-6/gout
echo "gm_code63_us = $&gm_us"
echo "rout_code63_mohm = $&rout_mohm"
echo "gain_db = $&gain"
.endc
.end
