hurdlefree_gm input offset at vicm, OUT held at VDD/2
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
.param vicm=0.9
vcm cm 0 dc {vicm}
vinp inps cm dc 0
rinp inps inp 1k
cinp inp 0 10p
vinn inns cm dc 0
rinn inns inn 1k
cinn inn 0 10p
vout out 0 dc {vdd/2}
vpd pds 0 dc 0
rpd pds pd 10k
x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm
.options reltol=1e-6

.control
let vsup = @vdd[dc]

* code 32, the reset code
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=$&vsup
op
let i_zero = i(vout)
set i_zero = "$&i_zero"
alter vinp dc=0.25m
alter vinn dc=-0.25m
op
let i_high = i(vout)
set i_high = "$&i_high"
alter vinp dc=-0.25m
alter vinn dc=0.25m
op
let i_low = i(vout)
set i_low = "$&i_low"
echo "i_zero $i_zero" > offset_currents.txt
echo "i_high $i_high" >> offset_currents.txt
echo "i_low $i_low" >> offset_currents.txt
echo "chord 1e-3" >> offset_currents.txt
.endc
.end
