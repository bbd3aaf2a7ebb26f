hurdlefree_gm third harmonic of the output current, 100 mVpp at 10 kHz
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
vinp inps cm dc 0 sin(0 25m 10k)
rinp inps inp 1k
cinp inp 0 10p
vinn inns cm dc 0 sin(0 -25m 10k)
rinn inns inn 1k
cinn inn 0 10p
vout out 0 dc {vdd/2}
vpd pds 0 dc 0
rpd pds pd 10k
x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm

.control
let vsup = @vdd[dc]

* code 24, the nominal trim point
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=$&vsup
alter vd4 dc=$&vsup
alter vd5 dc=0
tran 0.2u 500u 0 0.2u
linearize i(vout)
wrdata output_current.txt i(vout)
.endc
.end
