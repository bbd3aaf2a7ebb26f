hurdlefree_gm Gm drift over temperature at code 32
.include ../../cells/gm_dac.spice
.include ../../cells/gm_inputs.spice
.include ../../cells/gm_switch.spice
.include ../../cells/gm_sum.spice
.include ../../cells/hurdlefree_gm.spice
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
alter vd5 dc=$&vsup
echo "temp_c,gm_us" > drift_temp.csv

* -40, 27 and 85 C are on the list, so drift_pct matches the drift bench
foreach temp_c -40 -30 -20 -10 0 10 20 27 30 40 50 60 70 80 85
  option temp=$temp_c
  ac lin 1 1k 1k
  let gm_now = real(i(vout))*1e6
  set gm_text = "$&gm_now"
  echo "$temp_c,$gm_text" >> drift_temp.csv
  if $temp_c eq -40
    set gm_cold = "$gm_text"
  end
  if $temp_c eq 27
    set gm_room = "$gm_text"
  end
  if $temp_c eq 85
    set gm_hot = "$gm_text"
  end
end

let drift = 100*($gm_hot - $gm_cold)/$gm_room
echo "gm_27c_us = $gm_room"
echo "drift_pct = $&drift"
.endc
.end
