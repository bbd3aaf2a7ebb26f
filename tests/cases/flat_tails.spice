* hurdlefree_gm extracted flat: tails in both drain orders among devices that share a net or two with them
.subckt hurdlefree_gm VDD VSS INP INN OUT IBIAS D0 D1 D2 D3 D4 D5 PD
X0 VSS NBIAS SN VSS sky130_fd_pr__nfet_01v8 ad=1.125 pd=5.45 as=1.125 ps=5.45 w=5 l=1
X1 SN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.125 pd=5.45 as=1.125 ps=5.45 w=5 l=1
X2 VDD PBIAS SP VDD sky130_fd_pr__pfet_01v8 ad=2.25 pd=10.45 as=2.25 ps=10.45 w=10 l=1
X3 SP PBIAS VDD VDD
+ sky130_fd_pr__pfet_01v8 ad=2.25 pd=10.45 as=2.25 ps=10.45 w=10 l=1
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.125 pd=5.45 as=0 ps=0 w=5 l=1
X5 xin_sn1 INP DN1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.675 pd=3.9 as=0.3375 ps=1.95 w=1.5 l=3
X6 xin_sn1 SN VSS sky130_fd_pr__res_high_po_0p35 l=5.5
X7 xsw_NKO NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=13 as=1.8 ps=13 w=6.25 l=1
X8 SN xsw_NMIRROR xsw_NKO VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X9 xsw_VREFN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=2.25 pd=10.45 as=2.25 ps=10.45 w=10 l=1
X10 xsw_PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=2.25 pd=10.45 as=2.25 ps=10.45 w=10 l=1
X11 SN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.125 pd=5.45 as=1.125 ps=5.45 w=5 l=1
X12 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.125 pd=5.45 as=1.125 ps=5.45 w=5 l=1
C0 SN VSS 5.1f
.ends hurdlefree_gm
