* The channel with split-band's guard path and a link of ten times the bound's limit (10 uA,
* 10 kOhm), under the channel's own name and ports: a check that the settle bench's added error on
* split-band comes from the link's slow return of GUARD, not from the rest of the path.
.param link_r0=10k link_ilim=10u
.subckt alano_channel PIN OUT TRACK BOOT VDD VSS
Xcore PIN OUT TRACK BOOT VDD VSS GUARD PD PD FD FD OUT guard_core
.ends alano_channel
