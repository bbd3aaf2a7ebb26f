.subckt gm_sum VDD VSS DN1 DN2 DP1 DP2 VBP VBPC VBNC OUT

* top sources
* 0.8 I_DAC + 0.5 uA, 5 uA at code 24 at vdsat 0.3 v for a low noise current
* 58 um^2 for the offset share
XMT1 DN1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=7.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to XMT1
XMT2 DN2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=7.2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos cascodes
* short for a small dn1 and dn2 capacitance, gm ro near 70
XMPC1 MIRROR VBPC DN1 VDD sky130_fd_pr__pfet_01v8_lvt W=7.5 L=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* matched to XMPC1
XMPC2 OUT VBPC DN2 VDD sky130_fd_pr__pfet_01v8_lvt W=7.5 L=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* nmos cascodes
* weak inversion, so dp moves little over the code, half the area of the first cut for the dp pole
XMNC1 MIRROR VBNC DP1 VSS sky130_fd_pr__nfet_01v8 W=15 L=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* matched to XMNC1
XMNC2 OUT VBNC DP2 VSS sky130_fd_pr__nfet_01v8 W=15 L=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* bottom mirror
* W/L 2 for a low gm and noise current, small for a high mirror pole, the low gm keeps its offset share
* lvt for its low flicker noise, under 8% of the mirror's noise at 100 khz
XMB1 DP1 MIRROR MB1 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to XMB1
XMB2 DP2 MIRROR MB2 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* degeneration, 4.5 kOhm drops 60 mV at 13.3 uA (code 63, 0.1 V common mode)
XRB1 MB1 VSS VSS sky130_fd_pr__res_high_po_0p35 L=3.55
XRB2 MB2 VSS VSS sky130_fd_pr__res_high_po_0p35 L=3.55

.ends gm_sum
