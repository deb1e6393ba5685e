alano_tsw hold leakage bench: HOLD forced at three held values, FB off HOLD by the output buffer's offset, bootstrapped hold
.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* vos is the output buffer's offset budget, which S2's channel sees in hold.
* gknown is the known-answer case of the tests (a conductance from HOLD to VSS); it is 0 here.
.param vos=3m gknown=0

VDD vdd 0 {vdd}
Vlmid lmid 0 {vdd/2}
Vlhigh lhigh 0 {vdd-0.1}
Vvos vos 0 {vos}

* HOLD, BOOTSTRAPPED: S1, S2 and S4 open, S3 closed, BON high, so S2's wells follow FB
VS1 s1 0 0
VS1B s1b 0 {vdd}
VS2 s2 0 0
VS2B s2b 0 {vdd}
VS3 s3 0 {vdd}
VS3B s3b 0 0
VS4 s4 0 0
VBON bon 0 {vdd}
VBONB bonb 0 0

* the pin buffer holds IN at the level, the output buffer holds FB at the level plus its offset
VIN in 0 0.1
VFB fb 0 0.1

* HOLD NODE BALANCE: the forcing source carries the hold node's leakage
VHOLD hold 0 0.1
Gknown hold 0 hold 0 {gknown}
Xdut in mid hold fb s1 s1b s2 s2b s3 s3b s4 bon bonb vdd 0 alano_tsw

.control
set num_threads=1
op
let tmp = v(lmid)
set lmid = "$&tmp"
let tmp = v(lhigh)
set lhigh = "$&tmp"
let tmp = v(vos)
set lvos = "$&tmp"
shell rm -f tsw_leak.dat

* DC POINTS: each held value with the offset of either sign, levels up then down
foreach lev 0.1 $lmid $lhigh $lmid 0.1
  foreach sgn 1 -1
    let fbv = $lev + $sgn * $lvos
    alter vin dc = $lev
    alter vhold dc = $lev
    alter vfb dc = $&fbv
    op
    let ileak = -i(vhold)
    let vmid = v(mid)
    echo "point $lev $sgn $&ileak $&vmid" >> tsw_leak.dat
  end
end
.endc
.end
