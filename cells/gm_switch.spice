.subckt gm_switch VDD VSS NBIAS PBIAS SN SP PD PDB

* n switch, two n pair devices so it carries the whole tail at the pair's density
XSN1 PMIRROR VREFN SWN1 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSN2 PMIRROR VREFN SWN2 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDSN1 SWN1 SN VSS sky130_fd_pr__res_high_po_0p35 L=5.5
XDSN2 SWN2 SN VSS sky130_fd_pr__res_high_po_0p35 L=5.5

* pmos mirror into SP, k = 2, units of I_B/4 at L=2 for matching
* the degenerated p pair gains gm as about I^0.6, so the rail pair needs twice the steered tail
XMPD1 PMIRROR PMIRROR PKD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD2 PMIRROR PMIRROR PKD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 PMIRROR PMIRROR PKD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD4 PMIRROR PMIRROR PKD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO1 SP PMIRROR PKO VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO2 SP PMIRROR PKO VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO3 SP PMIRROR PKO VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO4 SP PMIRROR PKO VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO5 SP PMIRROR PKO VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO6 SP PMIRROR PKO VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO7 SP PMIRROR PKO VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO8 SP PMIRROR PKO VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clamp: 9/8 of two p tail units under each mirror unit, input and output alike, so the ratio holds
* while the input leg passes at most 9/8 of the p tail and the output twice that
* a clamp on the output alone sits in series with a saturated mirror and halves k
XKPD1 PKD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKPD2 PKD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKPD3 PKD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKPD4 PKD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKPO1 PKO PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKPO2 PKO PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKPO3 PKO PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKPO4 PKO PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKPO5 PKO PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKPO6 PKO PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKPO7 PKO PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
XKPO8 PKO PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58

* p switch, two p pair devices, body on SP like the pair
XSP1 NMIRROR VREFP SWP1 SP sky130_fd_pr__pfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XSP2 NMIRROR VREFP SWP2 SP sky130_fd_pr__pfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XDSP1 SWP1 SP VSS sky130_fd_pr__res_high_po_0p35 L=5.5
XDSP2 SWP2 SP VSS sky130_fd_pr__res_high_po_0p35 L=5.5

* nmos mirror out of SN, k = 2, units of I_B/4 at L=2
* k_P k_N = 4 latched near VDD without the clamps below (SN on VSS, both switches on)
XMND1 NMIRROR NMIRROR NKD VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND2 NMIRROR NMIRROR NKD VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND3 NMIRROR NMIRROR NKD VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND4 NMIRROR NMIRROR NKD VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO1 SN NMIRROR NKO VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO2 SN NMIRROR NKO VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO3 SN NMIRROR NKO VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO4 SN NMIRROR NKO VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO5 SN NMIRROR NKO VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO6 SN NMIRROR NKO VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO7 SN NMIRROR NKO VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO8 SN NMIRROR NKO VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp: 5/4 of an n tail unit under each mirror unit, so the p switch passes at most
* 5/4 of the n tail, which leaves room for the p tail's 3% to 10% excess
XKND1 NKD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
XKND2 NKD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
XKND3 NKD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
XKND4 NKD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
XKNO1 NKO NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
XKNO2 NKO NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
XKNO3 NKO NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
XKNO4 NKO NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
XKNO5 NKO NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
XKNO6 NKO NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
XKNO7 NKO NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08
XKNO8 NKO NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=6.25 L=1 ad=1.812 as=1.812 pd=13.08 ps=13.08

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
XDRN RNS NFOOT VSS sky130_fd_pr__res_high_po_0p35 L=5.5
XRNT1 NFOOT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNT2 NFOOT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNT3 NFOOT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNT4 NFOOT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vrefp replica: 3 n units out of a pair device on 7 p units, the same scheme at 6/7 and 3/2
XRPS1 VREFP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRPS2 VREFP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRPS3 VREFP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP VREFP VREFP RPS PFOOT sky130_fd_pr__pfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XDRP RPS PFOOT VSS sky130_fd_pr__res_high_po_0p35 L=5.5
XRPT1 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT2 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT3 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT4 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT5 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT6 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPT7 PFOOT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down: the references start from their safe sides, so neither switch conducts while the tails wake
* L = 0.5 keeps the off leakage in pA where a minimum-length device leaks tens of nA at ff_hot
XPDP VREFP PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN VREFN PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDF NFOOT PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gm_switch
