.subckt gm_inputs VDD VSS INP INN NBIAS PBIAS SN SP DN1 DN2 DP1 DP2

* n pair, W/L 2 matches the p pair's gm at every corner, 18 um^2 keeps its offset near 1.8 mV
XN1 DN1 INP SN1 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2 DN2 INN SN2 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* source degeneration, 6.4 kOhm, hd3 near -40.6 dBc at tt
* more R lowers hd3 further but drops the rails' Gm at ss_hot, where the n pair is in moderate inversion
XRN1 SN1 SN VSS sky130_fd_pr__res_high_po_0p35 L=5.5
XRN2 SN2 SN VSS sky130_fd_pr__res_high_po_0p35 L=5.5

* p pair, 2-4 um bin, gm 18.1 uS at 0.95 uA tt, gm/I levels off beyond this width
XP1 DP1 INP SP1 SP sky130_fd_pr__pfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XP2 DP2 INN SP2 SP sky130_fd_pr__pfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
* source degeneration, 6.4 kOhm like the n pair
XRP1 SP1 SP VSS sky130_fd_pr__res_high_po_0p35 L=5.5
XRP2 SP2 SP VSS sky130_fd_pr__res_high_po_0p35 L=5.5

* n tail, 4 units of I_DAC/8
XTN1 SN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTN2 SN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTN3 SN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTN4 SN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* p tail, 8 units of I_DAC/16
XTP1 SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTP2 SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTP3 SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTP4 SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTP5 SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTP6 SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTP7 SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTP8 SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends gm_inputs
