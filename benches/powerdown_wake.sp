hurdlefree_gm wake from power-down, input parked at VDD/2 or at a hand-over point
.include ../cells/gm_dac.spice
.include ../cells/gm_inputs.spice
.include ../cells/gm_switch.spice
.include ../cells/gm_sum.spice
.include ../cells/hurdlefree_gm.spice
.options num_threads=1 method=gear

.param code=32
.param park=0
vdd vdd 0 {vdd}
* park 0 is VDD/2, park 1 the VREFN point and park 2 the VREFP point
vpark_select park_select 0 dc {park}
rpark_select park_select 0 1k

* chip reference as a pmos mirror on its own supply, so that I(vdd) is the cell's current alone
vref_supply ref_supply 0 {vdd}
iref ref_gate 0 10u
xref_diode ref_gate ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_out ib ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
vout out 0 dc {vdd/2}
* low for the operating point, high from the start of the transient until 1 us
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpd pds pd 10k
x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm

.control
let supply = @vdd[dc]
let middle = supply/2
let select = @vpark_select[dc]

* hand-over points at VDD/2 with PD low
op
let vpark = middle
if select = 1
  let vpark = v(x1.xsw.vrefn)
end
if select = 2
  let vpark = v(x1.xsw.vrefp)
end
set park_value = "$&vpark"
alter vcm dc=$park_value
destroy all

tran 20n 21u
set wr_singlescale
wrdata wake.txt i(vdd) v(x1.xsw.vrefp) v(x1.xsw.vrefn) v(x1.sn) v(x1.sp)
echo "fall 1.005e-06" > wake_window.txt
echo "park_v = $park_value"
.endc
.end
