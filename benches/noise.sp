hurdlefree_gm input-referred noise as a follower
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
vinp inps 0 dc {vdd/2} ac 1
rinp inps inp 1k
cinp inp 0 10p
vpd pds 0 dc 0
rpd pds pd 10k
x1 vdd 0 inp out out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.control
let vsup = @vdd[dc]

* code 24, the nominal trim point
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=$&vsup
alter vd4 dc=$&vsup
alter vd5 dc=0
* one point at 100 kHz, with each device's share kept in the noise1 plot
noise v(out) vinp lin 1 100k 100k 1
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
print all > noise_contributors.txt
.endc
.end
