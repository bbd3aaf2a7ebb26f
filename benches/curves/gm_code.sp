hurdlefree_gm Gm at VDD/2 against trim code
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
let code = 0
let step_max = -100
let step_min = 100
echo "code,gm_us" > gm_code.csv

* one operating point and one .ac for each code
while code < 64
  let rest = code
  foreach bit 0 1 2 3 4 5
    let level = vsup*(rest - 2*floor(rest/2))
    alter vd$bit dc=$&level
    let rest = floor(rest/2)
  end
  ac lin 1 1k 1k
  let gm_now = real(i(vout))*1e6
  set gm_text = "$&gm_now"
  setplot const
  echo "$&code,$gm_text" >> gm_code.csv

  * code-to-code steps in percent of the lower code's Gm
  if code eq 0
    set gm_first = "$gm_text"
  else
    let step = 100*($gm_text - gm_last)/gm_last
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
  end
  let gm_last = $gm_text
  let code = code + 1
end

echo "gm_code0_us = $gm_first"
echo "gm_code63_us = $gm_text"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
.endc
.end
