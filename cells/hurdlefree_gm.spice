.subckt hurdlefree_gm VDD VSS INP INN OUT IBIAS D0 D1 D2 D3 D4 D5 PD
xdac VDD VSS IBIAS D0 D1 D2 D3 D4 D5 PD NBIAS PBIAS VBP VBPC VBNC PD_BUF PDB gm_dac
xin VDD VSS INP INN NBIAS PBIAS SN SP DN1 DN2 DP1 DP2 gm_inputs
xsw VDD VSS NBIAS PBIAS SN SP PD_BUF PDB gm_switch
xsum VDD VSS DN1 DN2 DP1 DP2 VBP VBPC VBNC OUT gm_sum

.ends hurdlefree_gm
