hurdlefree_gm supply, reference and output current in power-down
.include ../cells/gm_dac.spice
.include ../cells/gm_inputs.spice
.include ../cells/gm_switch.spice
.include ../cells/gm_sum.spice
.include ../cells/hurdlefree_gm.spice
.options num_threads=1

.param code=32
vdd vdd 0 {vdd}

* chip reference as a pmos mirror whose output on VDD feeds IBIAS, so its current is counted in I(vdd)
vref_supply ref_supply 0 {vdd}
iref ref_gate 0 10u
xref_diode ref_gate ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_out ref_out ref_gate vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vref_meter ref_out ib dc 0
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

vcm cm 0 dc {vdd/2}
rinp cm inp 1k
cinp inp 0 10p
rinn cm inn 1k
cinn inn 0 10p
vout out 0 dc 0.3
vpd pds 0 dc {vdd}
rpd pds pd 10k
x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm

.control
let supply = @vdd[dc]
let middle = supply/2
let out_high = supply - 0.3
set vmid = "$&middle"
set vtop = "$&supply"
set vout_high = "$&out_high"

* each case starts from its own operating point, and its figures come from the transient
foreach vin $vmid 0 $vtop
  foreach vheld 0.3 $vout_high
    alter vcm dc=$vin
    alter vout dc=$vheld
    tran 50n 10u
    meas tran idd avg i(vdd) from=5u to=10u
    meas tran iref avg i(vref_meter) from=5u to=10u
    meas tran iout avg i(vout) from=5u to=10u
    let idd_na = -1e9*idd
    let iref_na = 1e9*iref
    let cell_na = idd_na - iref_na
    let iout_na = abs(1e9*iout)
    echo "input_v = $vin"
    echo "out_v = $vheld"
    echo "pd_idd_na = $&idd_na"
    echo "pd_iref_na = $&iref_na"
    echo "pd_cell_na = $&cell_na"
    echo "pd_out_na = $&iout_na"
    destroy all
  end
end
.endc
.end
