.subckt gm_switch VDD VSS NBIAS PBIAS SN SP

* n switch, two n pair devices so it carries the whole tail at the pair's density
XSN1 PMIRROR VREFN SWN1 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSN2 PMIRROR VREFN SWN2 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDSN1 SWN1 SN VSS sky130_fd_pr__res_high_po_0p35 L=2
XDSN2 SWN2 SN VSS sky130_fd_pr__res_high_po_0p35 L=2

* pmos mirror into SP, k = 5/4, units of I_B/4 at L=2 for matching
* the degenerated p pair gains gm as about I^0.65 and falls short near VSS
XMPD1 PMIRROR PMIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD2 PMIRROR PMIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 PMIRROR PMIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD4 PMIRROR PMIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO1 SP PMIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO2 SP PMIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO3 SP PMIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO4 SP PMIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO5 SP PMIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* p switch, two p pair devices, body on SP like the pair
XSP1 NMIRROR VREFP SWP1 SP sky130_fd_pr__pfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XSP2 NMIRROR VREFP SWP2 SP sky130_fd_pr__pfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XDSP1 SWP1 SP VSS sky130_fd_pr__res_high_po_0p35 L=2
XDSP2 SWP2 SP VSS sky130_fd_pr__res_high_po_0p35 L=2

* nmos mirror out of SN, k = 5/4, units of I_B/4 at L=2
* k = 2 and 7/4 left a latched state near VDD (DN1, DN2 down on SN, both switches on) that fresh
* operating points and mismatch samples reached, and 3/2 with 5/4 still failed to converge there at ff_cold
XMND1 NMIRROR NMIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND2 NMIRROR NMIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND3 NMIRROR NMIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND4 NMIRROR NMIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO1 SN NMIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO2 SN NMIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO3 SN NMIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO4 SN NMIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO5 SN NMIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vrefn replica: 7 p units into a pair device on 4 n units
* The foot units get 7/8 of their saturated current, so they sit at the triode edge the tail reaches
* at about 0.95 I_B, and the replica at 7/4 of the switch's density adds about 20 mV on top.
XRNS1 VREFN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNS2 VREFN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNS3 VREFN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNS4 VREFN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNS5 VREFN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNS6 VREFN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNS7 VREFN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRN VREFN VREFN RNS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDRN RNS NFOOT VSS sky130_fd_pr__res_high_po_0p35 L=2
XRNT1 NFOOT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNT2 NFOOT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNT3 NFOOT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNT4 NFOOT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vrefp replica: 3 n units out of a pair device on 7 p units, the same scheme at 6/7 and 3/2
XRPS1 VREFP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRPS2 VREFP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRPS3 VREFP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP VREFP VREFP RPS PFOOT sky130_fd_pr__pfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XDRP RPS PFOOT VSS sky130_fd_pr__res_high_po_0p35 L=2
XRPT1 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT2 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT3 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT4 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT5 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT6 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT7 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends gm_switch
