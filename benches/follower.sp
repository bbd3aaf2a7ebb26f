hurdlefree_gm unity-gain follower loop gain on 5 pF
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
vinp inps 0 dc {vdd/2}
rinp inps inp 1k
cinp inp 0 10p
vpd pds 0 dc 0
rpd pds pd 10k
x1 vdd 0 inp back out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* break at INN: the loop stays closed at DC
vprobe back out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
let vsup = @vdd[dc]

* code 0
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=0
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 100 100meg
wrdata loop_voltage_code0.txt v(out) v(back)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 100meg
wrdata loop_current_code0.txt i(vprobe)

* code 32
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=$&vsup
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 100 100meg
wrdata loop_voltage_code32.txt v(out) v(back)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 100meg
wrdata loop_current_code32.txt i(vprobe)

* code 63
alter vd0 dc=$&vsup
alter vd1 dc=$&vsup
alter vd2 dc=$&vsup
alter vd3 dc=$&vsup
alter vd4 dc=$&vsup
alter vd5 dc=$&vsup
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 100 100meg
wrdata loop_voltage_code63.txt v(out) v(back)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 100meg
wrdata loop_current_code63.txt i(vprobe)
.endc
.end
