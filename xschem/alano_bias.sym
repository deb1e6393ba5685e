v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IB_PIN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=IB_OUT dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=START dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
T {IB_PIN} 15 -45 0 0 0.12 0.12 {}
T {IB_OUT} 15 -5 0 0 0.12 0.12 {}
T {START} 20 35 0 0 0.12 0.12 {}
T {VDD} -55 -25 0 0 0.12 0.12 {}
T {VSS} -55 15 0 0 0.12 0.12 {}
