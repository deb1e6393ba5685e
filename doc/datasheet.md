# ALANO datasheet

ALANO is one analog input channel for a SKY130 microcontroller. Its pin draws picoamperes at
125 C because the pin-side ESD junctions are bootstrapped to a copy of the pin, and a
low-droop track-and-hold behind the pin feeds the chip's ADC. The channel runs from one
1.62 to 1.98 V supply over -40 to 125 C.

Each rail's ESD path is two stacked N+/p-well junctions in deep n-well (J1, J2 to VSS and J3,
J4 to VDD), drain junctions of nfet_01v8 devices with gate, source and p-well tied. The
midpoint of each stack is a guard node (GL, GU). In the bootstrapped mode a pin buffer (XBP)
holds both guards at a copy of the pin through a transmission gate each, so J2 and J3 see only
the buffer's offset. In the rails-tied mode the guards sit on VSS and VDD, which is the
unguarded reference. A T-switch (S1, S2) samples the pin buffer's output onto a 5 pF
cap_mim_m3_1 hold capacitor, and an output buffer (XBO) drives the ADC. In hold the output
buffer also drives the T-switch's middle node and S2's wells, so S2 sees only the output
buffer's offset.

```
          VDD ──J4── GU ──J3── PIN ──J2── GL ──J1── VSS            alano_esd
                     │   guard TGs (BON) │  8.5 pF MIM to VSS
                     └───────┬───────────┘   rail ties (TIE) when BOOT = 0
                             │ GUARD
 PIN ─10k─► [alano_buf XBP] ─┴─ S1 ── MID ── S2 ── HOLD ─► [alano_buf XBO] ─► OUT ─► ADC
                                      │ S3 to OUT  │ 5 pF MIM                 │
                                      │ S4 to VSS  └── S2 wells on FB = OUT ◄─┘
 TRACK, BOOT ─► [alano_drv] ─► switch gates, BON, TIE, WON    [alano_bias] ─► IB_PIN, IB_OUT, START
```

| block | content |
|---|---|
| alano_esd | J1..J4 in deep n-well, guard TGs, rail ties, 8.5 pF MIM from PIN to VSS |
| alano_buf | rail-to-rail unity-gain buffer, used twice: lvt input pairs with spill-over and a cascoded tail mirror, folded cascode, class-AB output, cascoded Miller compensation (6.6 pF a side, stacked MIMs); offset sigma about 0.5 to 0.8 mV at the range ends |
| alano_tsw | S1 and S3 lvt TGs, S2 with bootstrapped wells, S4, 5 pF hold capacitor |
| alano_drv | break-before-make switch drivers, BOOT latch, slow guard TG drive held until START |
| alano_bias | constant-gm bias on res_high_po with start-up |
| alano_seq | production test sequencer (SystemVerilog, sky130_fd_sc_hd) |

## Pins

The channel is the subcircuit `alano_channel PIN OUT TRACK BOOT VDD VSS`.

| pin | type | function |
|---|---|---|
| PIN | analog input | the pad; specified for a source of 10 kOhm |
| OUT | analog output | the held or tracked value, into the ADC (2 pF) |
| TRACK | digital input | 1: track, 0: hold |
| BOOT | digital input | 1: bootstrapped, 0: rails-tied; accepted only while TRACK = 1 |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

BOOT is latched in alano_drv while TRACK is high, so a change of BOOT during hold takes effect
at the next track. The guard TGs are held off until alano_bias reports START.

## Modes

| TRACK | BOOT | S1 | S2 | S3 (MID to OUT) | S4 (MID to VSS) | S2 wells | guards |
|---|---|---|---|---|---|---|---|
| 1 | 1 | on | on | off | off | OUT | GUARD through the TGs |
| 0 | 1 | off | off | on | off | OUT | GUARD through the TGs |
| 1 | 0 | on | on | off | off | p-well VSS, n-well VDD | GL on VSS, GU on VDD |
| 0 | 0 | off | off | off | on | p-well VSS, n-well VDD | GL on VSS, GU on VDD |

The drivers break before they make. Into hold S2 opens, then S1, then S3 or S4 closes. Into
track S3 and S4 open, then S1 closes, then S2. On BOOT edges the guard TGs and the rail ties
are switched with a gap of at least 6 ns (drv_order below), and the guard TGs turn on over
about 1 us so that the pin buffer, not charge sharing, sets the guards.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| pin level, specified range | 0.1 | | VDD - 0.1 | V |
| pin source impedance | | 10 | | kOhm |
| ADC load on OUT | | 2 | | pF |
| track time | 1.5 | | | us |

TRACK and BOOT are CMOS inputs that swing between VSS and VDD.

The minimum track time is 1.5 us. S2's wells move from the rails to OUT about 0.55 us after
S1 closes at tt and about 1.05 us after TRACK rises at slow_cold, so a shorter track leaves
S2's wells on the rails when S3 closes and kicks the hold node by about -1.9 mV at 0.1 V. The
function bench tracks its last level for exactly 1.5 us.

A full-scale pin step through 10 kOhm settles within 1 mV after 2 us of track (the settle
row). The revision 5 buffers are slow (1 to 3 V/us, unity gain 1.3 to 1.6 MHz): after 1 us of
track the held value is still up to 367 mV from its final value at slow_cold, 27 mV at tt and
2.3 mV at fast_hot (`make settle1us`, drawn buffer, commit b21a594), so a track under 2 us is
for steps well under full scale.

The process corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and fast_hot (ff, 1.98 V, 125 C, resistors and capacitors low). Rows at 125 C
run every corner's process and supply at that temperature.

## Electrical characteristics

Every figure in the table comes from the CI run of commit 36aec26 (.ci/run on a clean clone; the
run of 80f7872 gave every figure the same):
`signoff run signoff/alano.toml` for the channel, model, logic and flow rows, and `signoff run
signoff/alano_buf.toml` and `signoff run signoff/alano_tsw.toml` for the block rows. model_held compares the model with the channel netlist below. The channel benches simulate the
schematic of alano_esd, alano_drv and alano_bias with estimated wire loads, and the extracted
layout (capacitance only) of alano_buf and alano_tsw; this is "channel" in the last column.
"block" is a block bench of a schematic block (alano_bias with both buffers as loads,
alano_drv with the T-switch and the ESD cell as loads), its drawn neighbours extracted.
"extracted" is a drawn block simulated from its extraction (alano_buf biased by the
alano_bias schematic, alano_tsw alone).

Min and max are the least and greatest figure over the corners (over every sample for a
mismatch row), and typ is the figure at tt without mismatch. The limit is the specification's,
or the project's where the row says so.

| row | parameter | conditions | min | typ | max | limit | unit | status | netlist |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | held error, worst \|OUT in hold - PIN\| | 9 levels 0.1 V..VDD-0.1 V, up then down, tt | | 3.22 | | <= 15 | mV | met | channel |
| function | held error | as above, every corner | 1.72 | 3.22 | 5.04 | <= 15 | mV | met | channel |
| pin_ratio | pin current, rails-tied over bootstrapped, worst level | track, 0.1 V, VDD/2, VDD-0.1 V, 125 C, PNP estimate in | 34.9 | 52.8 | 62.1 | >= 5 |  | met | channel |
| pin_ratio_mc | pin current ratio with mismatch, every sample | as above, 20 samples a corner | 13.8 | 52.8 | 106 | >= 5 |  | met | channel |
| pin_ratio_stretch | pin current ratio (stretch, gates nothing) | tt, 27 C, no mismatch |  | 52.7 |  | >= 20 |  | met | channel |
| droop | hold droop, leakage over capacitance, worst held value | bootstrapped hold, 3 levels up then down, 125 C | 0.0127 | 0.0228 | 0.0690 | <= 2 | mV/ms | met | channel |
| droop_mc | hold droop with mismatch, every sample | as above, 20 samples a corner | 0.0042 | 0.0228 | 0.339 | <= 2 | mV/ms | met | channel |
| settle | held value after 2 us of track against the final held value | full-scale pin step through 10 kOhm, both edges | 0.0219 | 0.0219 | 0.489 | <= 1 | mV | met | channel |
| offset | untrimmed buffer offset, worst of both buffers and levels | track, no mismatch | 0.180 | 0.180 | 0.508 | <= 5 | mV | met | channel |
| offset_mc | untrimmed buffer offset with mismatch, every sample | 30 samples a corner | 0.220 | 0.180 | 2.97 | <= 5 | mV | met | channel |
| pm_pin_track | pin buffer phase margin | track, PIN through 10 kOhm, worst level | 60.5 | 66.8 | 69.2 | >= 55 | deg | met | channel |
| pm_pin_hold | pin buffer phase margin | bootstrapped hold, worst level | 61.3 | 67.4 | 69.9 | >= 55 | deg | met | channel |
| pm_out_track | output buffer phase margin | track, 2 pF, worst level | 64.1 | 68.8 | 71.4 | >= 55 | deg | met | channel |
| pm_out_hold | output buffer phase margin | bootstrapped hold, driving MID, worst level | 64.6 | 69.7 | 72.4 | >= 55 | deg | met | channel |
| headroom | DC loop gain of each buffer at VDD/2 | track and hold | 92.8 | 98.9 | 98.9 | >= 60 | dB | met | channel |
| headroom_ends (project) | DC loop gain of each buffer at 0.1 V and VDD-0.1 V | track and bootstrapped hold, seven levels | 59.9 | 63.8 | 65.0 | >= 55 | dB | met | channel |
| seq_passes | passes completed by the sequencer transient | tt, 1.8 V, 125 C, VDD/2 | | 2 | | >= 2 | passes | met | channel with the RTL |
| seq_leak_ratio | hold leakage rails-tied over bootstrapped | each pass's hold, tt, 125 C, VDD/2 |  | 4325 |  | >= 5 |  | met | channel with the RTL |
| supply | supply current, worst of track and hold | tt, 1.8 V, 27 C, transient |  | 293 |  | <= 350 | uA | met | channel |
| startup_time | bias within 10% of settled after the supply ramp | 1 us and 100 us ramps | 0.0590 | 0.146 | 0.316 | <= 50 | us | met | block |
| startup_current | settled bias current | after the ramps | 6.84 | 9.78 | 14.7 | >= 0.1 | uA | met | block |
| model_held | model's held value against the transistors, worst level | function sequence, every corner | 0.056 | 0.056 | 0.322 | <= 1 | mV | met | model against channel |
| logic_bench | sequencer bench failures and reset test | Icarus, counts 0, 1, 65535 crossed, with the model | | 0 | | <= 0 | failures | met | RTL with the model |
| flow_violations | routing DRC and antenna violations | stock OpenROAD flow, sky130_fd_sc_hd | | 0 | | <= 0 | violations | met | routed logic |
| flow_setup_slack | worst setup slack | slow and fast Liberty, 5% derate, 10 MHz | | 60.61 (slow) | | >= 0 | ns | met | routed logic |
| flow_hold_slack | worst hold slack | slow and fast Liberty, 5% derate | | 0.19 (fast) | | >= 0 | ns | met | routed logic |
| mode (project) | worst forward bias of a pin-side or S2 junction | BOOT edges, power-up, full-scale pin steps, 0.1 V and VDD-0.1 V | 537 | 694 | 781 | <= 300 | mV | missed at slow_cold (pending, four attempts) | channel |
| drv_order (project) | smallest gap between a finished break and its make | BOOT edges, into hold and into track | 6.16 | 6.83 | 11.7 | >= 2 | ns | met | block |
| buf_step (project) | follower excursion past its final value | alano_buf into 2 pF, input through 1 kOhm, steps and a ramp | 0.769 | 1.03 | 1.99 | <= 50 | mV | met | extracted |
| tsw_leak (project) | hold-node leakage of the T-switch | bootstrapped hold, FB 3 mV either side, 125 C | 1.44 | 1.96 | 3.04 | <= 8.9 | pA | met | extracted |

One row is missed, and signoff/pending lists it with its attempts:

- mode: 781 mV at slow_cold. The pin steps (531 to 781 mV) forward-bias J2 because the
  revision 5 buffers, made for precision, slew at 1.2 V/us up and 1.05 V/us down at slow_cold
  against the pin's 96 ns time constant (a separate guard path is to take the edges); the
  power-ups (537 to 766 mV) are S2's p-well and START during the supply ramp. The BOOT edges
  meet the row (95 to 136 mV). doc/attempts/ keeps the four attempts.

The pin ratio rows include an estimate of the vertical PNP under J3 (below). The droop rows
read the hold node's current balance 25 to 27 us into each hold, and a floating hold of 1 ms at
fast_hot agreed within 6% (doc/review.md, revision 4's record). With the worst droop of
0.34 mV/ms, a hold of 2.9 ms at 125 C stays within 1 mV.

## What the simulation leaves out

- Gate tunnelling is off in the kit's models (igcmod = igbmod = 0), so simulated gate current
  is zero. Every pin and hold-node current in this datasheet excludes it.
- The vertical PNP formed by J3's p-well (on PIN), its deep n-well (on GU) and the substrate has
  no kit model. The pin benches carry an estimate from 39 kit pnp_05v5_W3p40L3p40 devices,
  scaled by J3's 446 um^2 p-well (about 32 pA at ff, 125 C). It is not in the other benches,
  where it stopped transients at -40 C.
- The kit's deep n-well diodes (pw2dn and ps2dn) carry a series resistance that ngspice
  mishandles, so every bench that runs the channel sets rs = 0 on them at run time
  (benches/kit_dnw.spice); a simulation of the channel's schematic or extracted netlists in
  ngspice must do the same. The tsw_leak row runs on the sign-off's own extraction of the
  T-switch, which holds no deep n-well diode.
- The kit does not model leakage of the cap_mim_m3_1 capacitors (hold and pin).
- Noise is not characterised. ngspice's devices are silent in transient, and it has no
  periodic noise analysis.
- Extraction is capacitance only. alano_esd, alano_drv and alano_bias are schematics with
  estimated wire loads, and the deep n-well diodes of the drawn T-switch are added back to its
  extraction with their drawn areas.

## Real-number model

model/alano_channel.sv is a real-number SystemVerilog model of the channel for chip
simulations (module `alano_channel`, Icarus with -g2012). Ports: `vdd`, `pin` (the open-circuit
level of the pin's source; the model carries the 10 kOhm source resistance), `track`, `boot`;
outputs `out`, `hold`, `guard`, `ipin` (the current drawn from the pin's source) and
`boot_held` (the mode latched for the hold). model/alano_params.svh, generated by `make params`,
holds its figures at tt, slow_cold and fast_hot: `alano_channel `ALANO_PARAMS_FAST_HOT u (...)`.

| term | equation | figures from |
|---|---|---|
| pin node | C_pin(V) dV/dt = (pin - V)/R_source - I_pin(V, T, mode) | pin capacitance on seven levels; pin current at three levels, 27 C and 125 C |
| pin buffer | GUARD follows V + Vos_pin(V), first order with slew | offsets on seven levels, closed-loop time constant |
| track | HOLD follows GUARD with time constant R_on(V) C_hold | S1+S2 on-resistance on seven levels, effective C_hold |
| into hold | HOLD steps by the pedestal of S2's charge, by mode; a bootstrapped track shorter than T_well takes the short-track step (the minimum track time) | block transients of the T-switch, drivers and output buffer |
| hold | dV/dt = -I_leak(V, T, mode) / C_hold | hold-node current balance at three held values, both modes, 27 C and 125 C |
| output | OUT follows HOLD + Vos_out(HOLD), first order with slew into 2 pF | offsets on seven levels, bandwidth, slew |

Leakage and pin current follow TEMP_C, exponentially between the two characterised
temperatures; offsets, pedestal and time constants stay at the characterising corner's. Below
0.1 V and above VDD - 0.1 V the figures are held at their end values, so a rails-tied hold that
falls toward VSS is an extrapolation. The model bench (`model` in signoff/alano.toml) makes the
figures from block simulations at each corner, runs the model and the transistors on the
function bench's sequence, and prints the worst difference of held value (model_held above).
Records run on the model (`make records`: a 256-level sweep and 100 ms holds) are in
doc/records_model.md.

## Production test sequencer

alano_seq runs a track-and-hold pass with the bootstrap on, then one with it off, from two
16-bit counts set on the tester's pins. A tester reads the droop of each hold on a DC meter,
and the ratio of the two passes checks the bootstrap.

| port | direction | function |
|---|---|---|
| clk | in | the tester clock, 10 MHz |
| rst_n | in | asynchronous reset, low: TRACK = 0, BOOT = 0, idle |
| start | in | a high level starts the two passes; it must fall before the next run |
| n_track[15:0] | in | track count in clock cycles, 0 taken as 1 |
| n_hold[15:0] | in | hold count in clock cycles, 0 taken as 1 |
| track | out | to TRACK |
| boot | out | to BOOT |
| pass | out | 0 in the bootstrapped pass, 1 in the rails-tied pass |
| done | out | high after the second hold, until the next start |

Timing, in cycles of the 10 MHz clock (100 ns):

- track rises on the clock that sees start high;
- boot changes one clock after track rises and only then (to 1 in the first pass, to 0 in the
  second), so it never changes in hold;
- 16 settle cycles (SETTLE_CYCLES) follow, for the guard TGs' 1 us ramp, before the track
  count starts;
- track stays high for n_track + 17 cycles, at least 1.8 us, which meets the minimum track time;
- hold lasts n_hold cycles;
- the second pass starts on the clock after the first hold ends; after the second hold done
  rises and the channel rests in a rails-tied hold.

A run of both passes takes 2 (n_track + n_hold + 17) cycles.

## Curves

The curves are made by `make plots` (benches/plots.toml, benches/plots/, drawn with matplotlib)
from the same circuits as the table (revision 5 buffer, run on the sources of commit 80f7872
before its CI run). Like the table's channel rows, they simulate the
schematic of the channel with alano_buf and alano_tsw extracted.

![Pin current against pin level](pin_current.png)

Pin current in track against pin level, bootstrapped and rails-tied, fast_hot (125 C), with the
PNP estimate under J3. `signoff sim benches/plots.toml pin_curve --corner fast_hot`: DC points
at 12 levels on the pin bench's set-up. The ratio is 41.5 at VDD-0.1 V and 34.9 at 0.1 V
against 2.45 to 2.88 nA of rails-tied current. Schematic, with alano_buf and alano_tsw extracted.

![Hold droop against held value](droop.png)

Hold droop against held value, bootstrapped and rails-tied hold, fast_hot (125 C). `signoff
sim benches/plots.toml droop_curve --corner fast_hot`: DC points with HOLD forced through an
ammeter and the BOOT latch held, capacitance from a 1 kHz AC run. The bootstrapped droop is
0.069 mV/ms at 0.1 V (0.42 pA on 6.1 pF) and under 0.01 mV/ms elsewhere; rails-tied it is 33 to
45 mV/ms. Schematic, with alano_buf and alano_tsw extracted.

![Settling of a full-scale step](settle.png)

Full-scale pin steps through 10 kOhm with 20 ns source edges, 2 us of track each, at tt and
slow_cold. `signoff sim benches/plots.toml settle_wave --corner tt,slow_cold`. The marks on OUT at the
switch edges are kicks of a few mV as the switches open and close. Schematic, with alano_buf and alano_tsw extracted.

![Loop gain of both buffers](loop_gain.png)

Loop gain and phase of both buffers at VDD/2, tt, in track and in the bootstrapped hold, by
Tian's method with each loop opened at the buffer's own output inside the channel. `signoff sim
signoff/alano.toml stab --corner tt`; the margins at tt are 66.8 to 69.7 deg (seven levels). Schematic, with alano_buf and alano_tsw extracted.

![Offset histogram](offset_hist.png)

Offset of both buffers at 0.1 V, VDD/2 and VDD-0.1 V over 30 mismatch samples at tt (CI's
draw). `signoff sim signoff/alano.toml offset --corner tt --samples 30`; worst sample 2.32 mV. Schematic, with alano_buf and alano_tsw extracted.

![Layout of alano_buf](alano_buf_layout.png)

alano_buf (revision 5), drawn by layout/alano_buf.tcl: 265.9 x 118.6 um (31,530 um^2), DRC-clean
and LVS-matched (`signoff run signoff/alano_buf.toml`). `make png`.

![Layout of alano_tsw](alano_tsw_layout.png)

alano_tsw with its 5 pF MIM, drawn by layout/alano_tsw.tcl: 163.7 x 70.0 um (11,458 um^2),
DRC-clean and LVS-matched. `make png`.
