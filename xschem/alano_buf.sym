v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 60 0 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}
T {INP} -55 -47 0 0 0.12 0.12 {}
T {INN} -55 -27 0 0 0.12 0.12 {}
T {OUT} 25 -10 0 0 0.12 0.12 {}
T {IBIAS} -55 33 0 0 0.12 0.12 {}
T {VDD} 5 -55 0 0 0.12 0.12 {}
T {VSS} 5 45 0 0 0.12 0.12 {}
