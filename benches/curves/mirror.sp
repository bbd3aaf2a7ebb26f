hurdlefree_gm bottom mirror transfer, code 63, output held at VDD/2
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
vhigh high 0 dc {vdd}
rd0 high d0 10k
rd1 high d1 10k
rd2 high d2 10k
rd3 high d3 10k
rd4 high d4 10k
rd5 high d5 10k
vcm cm 0 dc {vdd/2}
rinp cm inp 1k
cinp inp 0 10p
rinn cm inn 1k
cinn inn 0 10p
vout out 0 dc {vdd/2}
vpd pds 0 dc 0
rpd pds pd 10k
x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm

* test currents into the p pair's drains; the one into DP1 passes the mirror, the one into DP2 does not
iside 0 x1.dp1 dc 0 ac 0
idirect 0 x1.dp2 dc 0 ac 0

.control
alter iside acmag=1
ac dec 40 10k 1g
let through_mirror = vout#branch
alter iside acmag=0
alter idirect acmag=1
ac dec 40 10k 1g
let transfer = -ac1.through_mirror/vout#branch
let magnitude = mag(transfer)
let lag = -180/pi*cph(transfer)
meas ac lag_deg find lag at=1.273e6
meas ac peak max magnitude
* the transfer is near 1 at low frequency, so its -3 dB point is where it falls through 0.7071
meas ac corner_hz when magnitude=0.7071 fall=1
let corner_mhz = corner_hz/1e6
echo "corner_mhz = $&corner_mhz"
let gain_dc = magnitude[0]
echo "mirror_dc = $&gain_dc"
.endc
.end
