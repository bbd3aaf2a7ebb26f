.subckt hurdlefree_gm VDD VSS INP INN OUT IBIAS D0 D1 D2 D3 D4 D5 PD
xdac VDD VSS IBIAS D0 D1 D2 D3 D4 D5 PD NBIAS PBIAS VBP VBPC VBNC PD_BUF PDB gm_dac
xin VDD VSS INP INN NBIAS PBIAS SN SP DN1 DN2 DP1 DP2 gm_inputs
xsw VDD VSS NBIAS PBIAS SN SP PD_BUF PDB gm_switch
xsum VDD VSS DN1 DN2 DP1 DP2 VBP VBPC VBNC OUT gm_sum

* wire load
cw_nbias NBIAS VSS 8f
cw_pbias PBIAS VSS 8f
cw_vbp VBP VSS 6f
cw_vbpc VBPC VSS 6f
cw_vbnc VBNC VSS 6f
cw_sn SN VSS 5f
cw_sp SP VSS 5f
cw_dn1 DN1 VSS 4f
cw_dn2 DN2 VSS 4f
cw_dp1 DP1 VSS 4f
cw_dp2 DP2 VSS 4f
cw_pd_buf PD_BUF VSS 6f
cw_pdb PDB VSS 6f
.ends hurdlefree_gm
