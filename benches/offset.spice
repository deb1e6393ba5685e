alano offset bench: both buffers' offset in track with their loads, at 17 levels from 0.1 V to vdd-0.1 V
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice

* 1 TOhm from every node to ground (without it one slow_cold mismatch sample's operating point
* stopped at 1.48 V on GU); it moves the offsets by under 0.3%.
.option rshunt=1e12
* The one operating point, at vdd/2, needs gmin stepping: a plain Newton start of the channel
* fails within its 100 iterations (doc/failures.md, with the attempts to find why).
.option noopiter

VDD vdd 0 {vdd}

* THE LEVELS IN ONE QUASI-STATIC TRANSIENT. Under the kit's HSPICE compatibility mode ngspice
* solves every point of a DC sweep from its initial guess, by gmin stepping each time; a
* transient solves each time point from the last. From the operating point at vdd/2 the pin
* goes down to 0.1 V, then up in 16 steps of (vdd-0.2)/16, each a 10 us ramp and a 20 us flat;
* the offsets are read at the end of each flat, at 40 + 30*k us for level k = 0..16.
* Settling: at tt, slow_cold and fast_hot each read offset lies within 1 uV of its value 5 us
* earlier (0.32, 0.96 and 0.24 uV at most; the post script fails a read that moved by more than
* 5 uV), and the 17 offsets equal the former DC sweep's within 0.2 uV (0.008, 0.17 and 0.006 uV;
* doc/review.md, the offset bench).
.param dl={(vdd-0.2)/16}
Vsrc src 0 DC {vdd/2} PWL(0 {vdd/2} 5u {vdd/2} 15u 0.1 40u {0.1+0*dl}
+ 50u {0.1+1*dl} 70u {0.1+1*dl} 80u {0.1+2*dl} 100u {0.1+2*dl}
+ 110u {0.1+3*dl} 130u {0.1+3*dl} 140u {0.1+4*dl} 160u {0.1+4*dl}
+ 170u {0.1+5*dl} 190u {0.1+5*dl} 200u {0.1+6*dl} 220u {0.1+6*dl}
+ 230u {0.1+7*dl} 250u {0.1+7*dl} 260u {0.1+8*dl} 280u {0.1+8*dl}
+ 290u {0.1+9*dl} 310u {0.1+9*dl} 320u {0.1+10*dl} 340u {0.1+10*dl}
+ 350u {0.1+11*dl} 370u {0.1+11*dl} 380u {0.1+12*dl} 400u {0.1+12*dl}
+ 410u {0.1+13*dl} 430u {0.1+13*dl} 440u {0.1+14*dl} 460u {0.1+14*dl}
+ 470u {0.1+15*dl} 490u {0.1+15*dl} 500u {0.1+16*dl})
Rsrc src pin 10k
Vtrack track 0 DC {vdd}
Vboot boot 0 DC {vdd}
Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f offset_read.dat

* the read times, and how long before each the settling check looks
let k = 0
while k < 17
  let t = 40e-6 + 30e-6 * k
  echo "read $&k $&t 5e-6" >> offset_read.dat
  let k = k + 1
end

* a step limit of 10 us: each flat gets at least two points beside the read
save v(vdd) v(src) v(pin) v(xdut.guard) v(xdut.xcore.hold) v(out)
tran 1u 520u 0 10u
* pin buffer GUARD - PIN, output buffer OUT - HOLD, and the nodes the post script checks
let osp = v(xdut.guard) - v(pin)
let oso = v(out) - v(xdut.xcore.hold)
wrdata offset.dat v(vdd) v(src) v(pin) osp oso v(xdut.guard) v(xdut.xcore.hold) v(out)
.endc
.end
