hurdlefree_gm input capacitance of INP against common mode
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
vinp inps cm dc 0 ac 1
rinp inps inpf 1k
cinp inpf 0 10p
* ammeter at the pin, so the source's own 10 pF stays out of the reading
vsense inpf inp dc 0
vinn inns cm dc 0
rinn inns inn 1k
cinn inn 0 10p
vout out 0 dc {vdd/2}
vpd pds 0 dc 0
rpd pds pd 10k
x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm

.control
let vsup = @vdd[dc]
alter vd5 dc=$&vsup
let vcm_now = vsup/2

* VDD/2 first, then the sweep upward from 0.1 V
alter vcm dc=$&vcm_now
ac lin 1 1k 1k
let cin_now = imag(i(vsense)/v(inp))/(2*pi*1k)*1e15
set cin_mid = "$&cin_now"
setplot const
let cin_max = 0
echo "vcm_v,cin_ff" > cin_cm.csv
let points = floor((vsup - 0.2)/0.05 + 1e-6) + 1
let index = 0
while index < points
  let vcm_now = 0.1 + 0.05*index
  alter vcm dc=$&vcm_now
  ac lin 1 1k 1k
  let cin_now = imag(i(vsense)/v(inp))/(2*pi*1k)*1e15
  set cin_text = "$&cin_now"
  setplot const
  echo "$&vcm_now,$cin_text" >> cin_cm.csv
  if $cin_text > cin_max
    let cin_max = $cin_text
  end
  let index = index + 1
end

echo "cin_mid_ff = $cin_mid"
echo "cin_max_ff = $&cin_max"
.endc
.end
