alano buf_op bench: alano_buf alone as a follower, biased by alano_bias, operating points at seven levels: the stack table and the tail and feed copies

VDD vdd 0 {vdd}
* the supply as a constant of the control section (no operating point only to read it)
.csparam lvdd={vdd}

* FOLLOWER, biased as the channel's output buffer; no load at DC
Vin inp 0 DC 0.1
Xdut inp out out ib_out vdd 0 alano_buf
Xbias ib_pin ib_out start vdd 0 alano_bias

* IB_PIN's load in the channel is the pin buffer's bias diode; a copy of it here
XMLOAD ib_pin ib_pin vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* each operating point needs gmin stepping, as the channel's (doc/failures.md)
.option noopiter

.control
set num_threads=1
shell rm -f buf_op_levels.dat
* levels 0.1 V, 0.3 V, vdd/2 - 0.25 V, vdd/2, vdd/2 + 0.25 V, vdd - 0.3 V, vdd - 0.1 V; for each,
* the level and OUT into buf_op_levels.dat and every device's operating point into buf_op_K.txt
let l = 0.1
alter vin dc = $&l
op
let vo = v(out)
echo "level 0 $&l $&vo" >> buf_op_levels.dat
show all > buf_op_0.txt
let l = 0.3
alter vin dc = $&l
op
let vo = v(out)
echo "level 1 $&l $&vo" >> buf_op_levels.dat
show all > buf_op_1.txt
let l = lvdd / 2 - 0.25
alter vin dc = $&l
op
let vo = v(out)
echo "level 2 $&l $&vo" >> buf_op_levels.dat
show all > buf_op_2.txt
let l = lvdd / 2
alter vin dc = $&l
op
let vo = v(out)
echo "level 3 $&l $&vo" >> buf_op_levels.dat
show all > buf_op_3.txt
let l = lvdd / 2 + 0.25
alter vin dc = $&l
op
let vo = v(out)
echo "level 4 $&l $&vo" >> buf_op_levels.dat
show all > buf_op_4.txt
let l = lvdd - 0.3
alter vin dc = $&l
op
let vo = v(out)
echo "level 5 $&l $&vo" >> buf_op_levels.dat
show all > buf_op_5.txt
let l = lvdd - 0.1
alter vin dc = $&l
op
let vo = v(out)
echo "level 6 $&l $&vo" >> buf_op_levels.dat
show all > buf_op_6.txt
.endc
.end
