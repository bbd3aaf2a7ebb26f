hurdlefree_gm first-order low-pass held in power-down for 100 us, code 32, input at VDD/2
.include ../../cells/gm_dac.spice
.include ../../cells/gm_inputs.spice
.include ../../cells/gm_switch.spice
.include ../../cells/gm_sum.spice
.include ../../cells/hurdlefree_gm.spice
.options num_threads=1 method=gear

vdd vdd 0 {vdd}

* chip reference as a pmos mirror on its own supply
vref_supply ref_supply 0 {vdd}
iref ref_gate 0 10u
xref_diode ref_gate ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_out ib ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cib ib 0 1p

* code 32
vhigh high 0 dc {vdd}
vlow low 0 dc 0
rd0 low d0 10k
rd1 low d1 10k
rd2 low d2 10k
rd3 low d3 10k
rd4 low d4 10k
rd5 high d5 10k

vinp inps 0 dc {vdd/2}
rinp inps inp 1k
cinp inp 0 10p
vpd pds 0 dc 0 pwl(0 0 1u 0 1.01u {vdd})
rpd pds pd 10k
x1 vdd 0 inp out out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.control
tran 50n 103u
meas tran out_awake find v(out) at=1u
meas tran out_entered find v(out) at=3u
meas tran out_half find v(out) at=53u
meas tran out_end find v(out) at=103u
let entry_mv = 1e3*(out_entered - out_awake)
let droop_mv = 1e3*(out_end - out_entered)
let late_mv = 1e3*(out_end - out_half)
echo "out_awake_v = $&out_awake"
echo "entry_step_mv = $&entry_mv"
echo "droop_mv = $&droop_mv"
echo "droop_second_half_mv = $&late_mv"
.endc
.end
