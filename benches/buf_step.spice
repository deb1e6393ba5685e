alano buf_step bench: the buffer as a follower into 2 pF, full-scale steps both ways and a 100 ns ramp into vdd/2, excursion past the final value

VDD vdd 0 {vdd}

* INPUT THROUGH 1 kOhm: step up at 2 us, down at 6 us, ramp 0.1 V to vdd/2 over 100 ns at 10 us
Vsrc src 0 PWL(0 0.1 2u 0.1 2.002u {vdd-0.1} 6u {vdd-0.1} 6.002u 0.1 10u 0.1 10.1u {vdd/2})
Rsrc src inp 1k

* FOLLOWER into the ADC load, biased as the channel's output buffer
Xdut inp out out ib_out vdd 0 alano_buf
Cadc out 0 2p
Xbias ib_pin ib_out start vdd 0 alano_bias

* IB_PIN's load in the channel is the pin buffer's bias diode; a copy of it here
XMLOAD ib_pin ib_pin vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(src) v(out)
tran 1n 14u 0 5n
wrdata buf_step.dat v(vdd) v(src) v(out)
.endc
.end
