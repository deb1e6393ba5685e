v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 60 -80 80 -80 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 30 -60 30 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=PIN dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=GUARD dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=GL dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=GU dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BON dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=BONB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=TIE dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=TIEB dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -120 0 0 0.2 0.2 {}
T {PIN} -55 -85 0 0 0.12 0.12 {}
T {BON} -55 -45 0 0 0.12 0.12 {}
T {BONB} -55 -5 0 0 0.12 0.12 {}
T {TIE} -55 15 0 0 0.12 0.12 {}
T {TIEB} -55 25 0 0 0.12 0.12 {}
T {VDD} -55 35 0 0 0.12 0.12 {}
T {VSS} -55 75 0 0 0.12 0.12 {}
T {GUARD} 25 -85 0 0 0.12 0.12 {}
T {GL} 40 -45 0 0 0.12 0.12 {}
T {GU} 40 -5 0 0 0.12 0.12 {}
