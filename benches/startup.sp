hurdlefree_gm power-up against a DC continuation from VDD/2, codes 32 and 63
.include ../cells/gm_dac.spice
.include ../cells/gm_inputs.spice
.include ../cells/gm_switch.spice
.include ../cells/gm_sum.spice
.include ../cells/hurdlefree_gm.spice
.options num_threads=1

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias 0 ib dc 10u pwl(0 0 10u 10u)
rib ib 0 10meg
cib ib 0 1p

* D5 is high at both codes; D0 to D4 follow vlow, which the control block sets
vd5 d5s 0 dc {vdd} pwl(0 0 10u {vdd})
rd5 d5s d5 10k
vlow low 0 dc 0 pwl(0 0 10u 0)
rd0 low d0 10k
rd1 low d1 10k
rd2 low d2 10k
rd3 low d3 10k
rd4 low d4 10k

vcm cm 0 dc {vdd/2}
rinp cm inp 1k
cinp inp 0 10p
rinn cm inn 1k
cinn inn 0 10p
vout out 0 dc {vdd/2}
x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 hurdlefree_gm

.control
let supply = @vdd[dc]
let middle = supply/2
set vsup = "$&supply"
set vmid = "$&middle"
foreach code 32 63
  if $code = 63
    alter vlow dc=$vsup
    alter @vlow[pwl] = [ 0 0 10u $vsup ]
  end

  * half-steered points: each switch takes half its tail where the input meets its reference
  alter vcm dc=$vmid
  op
  let refn = v(x1.xsw.vrefn)
  let refp = v(x1.xsw.vrefp)
  set park0 = $vmid
  set park1 = "$&refn"
  set park2 = "$&refp"

  foreach vpark $park0 $park1 $park2
    alter vcm dc=$vpark
    tran 20n 20u
    meas tran idd_ramp avg i(vdd) from=18u to=20u
    set idd_ramp_value = "$&idd_ramp"
    if $vpark = $vmid
      op
      let idd_dc = i(vdd)
    else
      * the step is cut by 100 ppm so that its six printed digits never carry the last
      * point past the parked voltage, where ngspice would drop it
      let span = $vpark - $vmid
      let stepv = 0.9999*span/ceil(abs(span)/0.01)
      set step_value = "$&stepv"
      dc vcm $vmid $vpark $step_value
      let last = length(i(vdd)) - 1
      let idd_dc = i(vdd)[last]
      let park_dc = v(cm)[last]
      echo "park_dc_v = $&park_dc"
    end
    let error = 100*abs(($idd_ramp_value - idd_dc)/idd_dc)
    let idd_ua = -1e6*idd_dc
    echo "code = $code"
    echo "park_v = $vpark"
    echo "idd_dc_ua = $&idd_ua"
    echo "idd_error_pct = $&error"
  end
end
.endc
.end
