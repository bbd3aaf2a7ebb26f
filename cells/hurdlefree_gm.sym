v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -100 140 -100 {}
L 4 -140 100 140 100 {}
L 4 -140 -100 -140 100 {}
L 4 140 -100 140 100 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 145 -120 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout}
L 4 100 100 100 120 {}
T {VSS} 100 84 0 0 0.2 0.2 {hcenter=true}
B 5 -162.5 -42.5 -157.5 -37.5 {name=INP dir=in}
L 4 -160 -40 -140 -40 {}
T {INP} -135 -44 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=INN dir=in}
L 4 -160 -20 -140 -20 {}
T {INN} -135 -24 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=OUT dir=out}
L 4 140 0 160 0 {}
T {OUT} 135 -4 0 1 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=IBIAS dir=in}
L 4 -160 40 -140 40 {}
T {IBIAS} -135 36 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=D0 dir=in}
L 4 -100 100 -100 120 {}
T {D0} -100 84 0 0 0.2 0.2 {hcenter=true}
B 5 -82.5 117.5 -77.5 122.5 {name=D1 dir=in}
L 4 -80 100 -80 120 {}
T {D1} -80 84 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 117.5 -57.5 122.5 {name=D2 dir=in}
L 4 -60 100 -60 120 {}
T {D2} -60 84 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 117.5 -37.5 122.5 {name=D3 dir=in}
L 4 -40 100 -40 120 {}
T {D3} -40 84 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 117.5 -17.5 122.5 {name=D4 dir=in}
L 4 -20 100 -20 120 {}
T {D4} -20 84 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 117.5 2.5 122.5 {name=D5 dir=in}
L 4 0 100 0 120 {}
T {D5} 0 84 0 0 0.2 0.2 {hcenter=true}
B 5 37.5 117.5 42.5 122.5 {name=PD dir=in}
L 4 40 100 40 120 {}
T {PD} 40 84 0 0 0.2 0.2 {hcenter=true}
