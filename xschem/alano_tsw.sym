v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -170 60 -170 {}
L 4 60 -170 60 170 {}
L 4 60 170 -60 170 {}
L 4 -60 170 -60 -170 {}
L 4 -80 -150 -60 -150 {}
L 4 -80 -130 -60 -130 {}
L 4 60 -150 80 -150 {}
L 4 60 -130 80 -130 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 130 -60 130 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=IN dir=in}
B 5 -82.5 -132.5 -77.5 -127.5 {name=MID dir=inout}
B 5 77.5 -152.5 82.5 -147.5 {name=HOLD dir=inout}
B 5 77.5 -132.5 82.5 -127.5 {name=FB dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=S1 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=S1B dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=S2 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=S2B dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=S3 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=S3B dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=S4 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=BON dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=BONB dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=VDD dir=inout}
B 5 -82.5 147.5 -77.5 152.5 {name=VSS dir=inout}
T {@symname} -40 -190 0 0 0.2 0.2 {}
T {@name} -40 175 0 0 0.2 0.2 {}
T {IN} -55 -155 0 0 0.12 0.12 {}
T {MID} -55 -135 0 0 0.12 0.12 {}
T {HOLD} 30 -155 0 0 0.12 0.12 {}
T {FB} 40 -135 0 0 0.12 0.12 {}
T {S1} -55 -105 0 0 0.12 0.12 {}
T {S1B} -55 -85 0 0 0.12 0.12 {}
T {S2} -55 -65 0 0 0.12 0.12 {}
T {S2B} -55 -45 0 0 0.12 0.12 {}
T {S3} -55 -25 0 0 0.12 0.12 {}
T {S3B} -55 -5 0 0 0.12 0.12 {}
T {S4} -55 15 0 0 0.12 0.12 {}
T {BON} -55 35 0 0 0.12 0.12 {}
T {BONB} -55 55 0 0 0.12 0.12 {}
T {VDD} -55 125 0 0 0.12 0.12 {}
T {VSS} -55 145 0 0 0.12 0.12 {}
