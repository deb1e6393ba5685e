alano seq bench: the test sequencer in Icarus runs both passes on the channel, hold leakage per pass at mid-supply
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* gknown is the known-answer case of the tests (a conductance from HOLD to VSS); it is 0 here.
.param gknown=0

VDD vdd 0 PWL(0 0 1u {vdd})
Vsrc src 0 {vdd/2}
Rsrc src pin 10k

* CLOCK, RESET AND START of the tester, 10 MHz
Vclk clk 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
Vrst rst_n 0 PWL(0 0 2u 0 2.002u {vdd})
* START at 8 us (20 us before): the channel rests rails-tied in hold at mid-supply until then,
* and the hold node's current 7 to 8 us in is within 0.007% of its value 19 to 20 us in (tt, 125 C)
Vstart start 0 PWL(0 0 8u 0 8.002u {vdd})

* SEQUENCER: counts 24 track and 50 hold cycles, fixed in its co-simulation wrapper
Aadc [clk rst_n start] [dclk drst_n dstart] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
Aseq [dclk drst_n dstart] [dtrack dboot dpass ddone] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/alano_seq_cosim.vvp"]
Adac [dtrack dboot dpass ddone] [track_l boot_l pass done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* KIT BUFFERS drive the channel's controls
Xbt track_l 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
Xbb boot_l 0 0 vdd vdd boot sky130_fd_sc_hd__buf_2

Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

* HOLD NODE BALANCE at mid-supply, as in the droop bench
Eforce xdut.xcore.hold 0 src 0 1
Gknown xdut.xcore.hold 0 xdut.xcore.hold 0 {gknown}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(track) v(pass) v(done) v(xdut.xcore.bon) v(xdut.xcore.s3) v(xdut.xcore.s4) i(eforce)
* the record ends 4.75 us into the rails-tied pass's hold (8.75 us before): its reading window,
* the last 1.2 to 0.2 us, is then within 0.01% of the value 4 us later (tt, 125 C)
tran 5n 24u 0 20n
let bon = v(xdut.xcore.bon)
let s3 = v(xdut.xcore.s3)
let s4 = v(xdut.xcore.s4)
let leak = i(eforce)
wrdata seq.dat v(vdd) v(track) v(pass) v(done) bon s3 s4 leak
.endc
.end
