* gm_sum, extracted by Magic
.subckt gm_sum VDD VSS DN1 DN2 DP1 DP2 VBP VBPC VBNC OUT
X0 DN1 VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=4.8
X1 mb1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.9
Cw0 DN1 VSS 4e-15
Cw1 DN2 VSS 3.5f
Cw2 DN1 DN2 1.0e-15
Cw3 dp1 VSS 10e-15
Cw4 DP2 VSS 9.5e-15
Cw5 mb1 VSS 2.0e-15
Cw6 mb2 VSS 3.5e-15
Cw7 VSS VDD
+ 20e-15
.ends gm_sum
