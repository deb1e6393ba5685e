* The channel with split-band's guard path and the link bound of
* benches/guard/splitlink.spice (1 uA, 10 kOhm), under the channel's own name and ports, so that the channel's
* benches run on it unchanged. GUARD is a node of this level, as in the channel.
.subckt alano_channel PIN OUT TRACK BOOT VDD VSS
Xcore PIN OUT TRACK BOOT VDD VSS GUARD PD PD FD FD OUT guard_core
.ends alano_channel
