* The channel with split-band's guard path and the dead-zone link (R_0 10 kOhm, 100 mV), under the
* channel's own name and ports, so that the channel's benches run on it unchanged.
.param link_r0=10k link_dz=0.1
.subckt alano_channel PIN OUT TRACK BOOT VDD VSS
Xcore PIN OUT TRACK BOOT VDD VSS GUARD PD PD FD FD OUT guard_core
.ends alano_channel
