known loop for the stability measurement: single-pole transconductor, 1 kOhm output, load pole, unity feedback
.param cl=15.9p
Vin inp 0 DC 0.5
G1 0 n1 inp out 1m
R1 n1 0 1meg
C1 n1 0 15.9p
E2 drv 0 n1 0 1
Rout drv x 1k
Vi out x DC 0 AC 0
Ii 0 out DC 0 AC 0
Cl out 0 {cl}
.control
set wr_singlescale
set wr_vecnames
alter vi ac = 1
alter ii ac = 0
ac dec 20 1 1g
wrdata run1.dat v(out) i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 20 1 1g
wrdata run2.dat v(out) i(vi)
.endc
.end
