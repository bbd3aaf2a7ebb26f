v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {hurdlefree_gm.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} 0 -120 3 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 120 1 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -40 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -160 -20 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 160 0 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -160 40 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -100 120 1 0 {name=p7 lab=D0}
C {devices/ipin.sym} -80 120 1 0 {name=p8 lab=D1}
C {devices/ipin.sym} -60 120 1 0 {name=p9 lab=D2}
C {devices/ipin.sym} -40 120 1 0 {name=p10 lab=D3}
C {devices/ipin.sym} -20 120 1 0 {name=p11 lab=D4}
C {devices/ipin.sym} 0 120 1 0 {name=p12 lab=D5}
C {devices/ipin.sym} 40 120 1 0 {name=p13 lab=PD}
