alano startup bench: constant-gm bias with both buffers as loads, 1 us and 100 us supply ramps

* FAST RAMP
VDDf vddf 0 PWL(0 0 1u {vdd})
Xbiasf ibpf ibof startf vddf 0 alano_bias
Vamf_pin lpf ibpf 0
Vamf_out lof ibof 0
Einf inf 0 vddf 0 0.5
XBPf inf opf opf lpf vddf 0 alano_buf
XBOf inf oof oof lof vddf 0 alano_buf
Cpf opf 0 5p
Cof oof 0 2p

* SLOW RAMP
VDDs vdds 0 PWL(0 0 100u {vdd})
Xbiass ibps ibos starts vdds 0 alano_bias
Vams_pin lps ibps 0
Vams_out los ibos 0
Eins ins 0 vdds 0 0.5
XBPs ins ops ops lps vdds 0 alano_buf
XBOs ins oos oos los vdds 0 alano_buf
Cps ops 0 5p
Cos oos 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vamf_pin) i(vamf_out) i(vams_pin) i(vams_out) v(startf) v(starts) v(vddf) v(vdds)
tran 10n 250u 0 100n
let if_pin = i(vamf_pin)
let if_out = i(vamf_out)
let is_pin = i(vams_pin)
let is_out = i(vams_out)
wrdata startup.dat v(vddf) v(vdds) v(startf) v(starts) if_pin if_out is_pin is_out
.endc
.end
