v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 60 -150 60 150 {}
L 4 60 150 -60 150 {}
L 4 -60 150 -60 -150 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 60 -120 80 -120 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
L 4 60 120 80 120 {}
L 4 -80 110 -60 110 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=TRACK dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=BOOT dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=START dir=in}
B 5 77.5 -122.5 82.5 -117.5 {name=S1 dir=out}
B 5 77.5 -102.5 82.5 -97.5 {name=S1B dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=S2 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=S2B dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=S3 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=S3B dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=S4 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=BON dir=out}
B 5 77.5 37.5 82.5 42.5 {name=BONB dir=out}
B 5 77.5 57.5 82.5 62.5 {name=TIE dir=out}
B 5 77.5 77.5 82.5 82.5 {name=TIEB dir=out}
B 5 77.5 97.5 82.5 102.5 {name=WON dir=out}
B 5 77.5 117.5 82.5 122.5 {name=WONB dir=out}
B 5 -82.5 107.5 -77.5 112.5 {name=VDD dir=inout}
B 5 -82.5 127.5 -77.5 132.5 {name=VSS dir=inout}
T {@symname} -40 -170 0 0 0.2 0.2 {}
T {@name} -40 155 0 0 0.2 0.2 {}
T {TRACK} -55 -125 0 0 0.12 0.12 {}
T {BOOT} -55 -105 0 0 0.12 0.12 {}
T {START} -55 -85 0 0 0.12 0.12 {}
T {S1} 35 -125 0 0 0.12 0.12 {}
T {S1B} 35 -105 0 0 0.12 0.12 {}
T {S2} 35 -85 0 0 0.12 0.12 {}
T {S2B} 35 -65 0 0 0.12 0.12 {}
T {S3} 35 -45 0 0 0.12 0.12 {}
T {S3B} 35 -25 0 0 0.12 0.12 {}
T {S4} 35 -5 0 0 0.12 0.12 {}
T {BON} 35 15 0 0 0.12 0.12 {}
T {BONB} 35 35 0 0 0.12 0.12 {}
T {TIE} 35 55 0 0 0.12 0.12 {}
T {TIEB} 35 75 0 0 0.12 0.12 {}
T {WON} 35 95 0 0 0.12 0.12 {}
T {WONB} 35 115 0 0 0.12 0.12 {}
T {VDD} -55 105 0 0 0.12 0.12 {}
T {VSS} -55 125 0 0 0.12 0.12 {}
