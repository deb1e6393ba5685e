# ALANO

ALANO is a bootstrapped low-leakage analog input for a SKY130 microcontroller. The pin's ESD
path is two stacked N+/p-well junctions per rail, each stack's midpoint a guard node. A pin
buffer holds both guard nodes at a copy of the pin, so the pin-side junctions see only the
buffer's offset and the pin draws picoamperes at 125 C. Behind it a T-switch and a 5 pF MIM
capacitor form a low-droop track-and-hold, and an output buffer drives the chip's ADC. The
channel runs from 1.62 to 1.98 V and -40 to 125 C.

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

| block | file | content |
|---|---|---|
| alano_esd | xschem/alano_esd.sch | J1..J4 as nfet_01v8 drain junctions in deep n-well, DNW diodes, guard TGs, rail ties on their own signals, 8.5 pF pin MIM |
| alano_buf | xschem/alano_buf.sch, layout/alano_buf.tcl | rail-to-rail buffer (revision 5, for precision): lvt pairs with spill-over and a cascoded tail mirror, folded cascode, class-AB output with standard-Vt devices for the range ends, cascoded Miller capacitors stacked on metal 3 to 5; drawn |
| alano_tsw | xschem/alano_tsw.sch, layout/alano_tsw.tcl | S1, S3 lvt TGs, S2 with bootstrapped wells, S4, 5 pF cap_mim_m3_1; drawn |
| alano_drv | xschem/alano_drv.sch | switch drivers, BOOT latch, slow guard TG drive held until START, break-before-make rail-tie and well-control signals |
| alano_bias | xschem/alano_bias.sch | constant-gm bias on res_high_po with start-up and START |
| alano_channel | spice/alano_channel.spice | the top level, hand-written (the pin benches add the estimate of the vertical PNP under J3; the top level does not carry it) |
| alano_seq | rtl/alano_seq.sv, flow/alano_seq.tcl | production test sequencer: a bootstrapped pass, then a rails-tied pass; through the stock OpenROAD flow on sky130_fd_sc_hd |
| alano_channel (model) | model/alano_channel.sv, model/alano_params.svh | real-number SystemVerilog model of the channel for chip simulations, with parameter sets at tt, slow_cold and fast_hot |

The datasheet is doc/datasheet.md: pins, modes, operating conditions, the electrical table
over the corners, the sequencer's timing, what the simulation leaves out, and the curves.

The minimum track time is 1.5 us: S2's wells reach FB about 1.05 us after TRACK rises at
slow_cold. The pin is specified for a source of 10 kOhm.

## Results

All figures come from one `signoff run` of .ci/run on a clean clone with an empty HOME, at
commit 36aec26 (every row's figure the same as in the run of 80f7872 before it): the whole
.ci/run took 1,158 s on 8 cores (within the 25 minutes aimed at), and the channel's spec rows
6,579 core-seconds (within 8,000). The offset bench missed its budget of 300 core-seconds
(353); pin (2,471), droop (2,115) and the rest together (1,640) kept theirs (doc/review.md, "CI
time with revision 5").
They are from the schematic with alano_buf and alano_tsw drawn and extracted
(capacitance only); alano_esd, alano_drv and alano_bias are schematics with estimated wire
loads. Each row holds at tt, slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C)
unless the row names fewer, and the table gives the worst corner. Every missed row stands in
signoff/pending with its reason. The design review and its status, and the records outside
CI, are in doc/review.md.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt, held error over 9 levels up and down | <= 15 mV | 3.22 mV | tt | met |
| function | <= 15 mV | 5.04 mV | fast_hot | met |
| pin_ratio, rails-tied over bootstrapped pin current, with the PNP estimate under J3 | >= 5 | 34.9 | fast_hot, 125 C | met |
| pin_ratio_mc, 20 samples | >= 5 | 13.8 | fast_hot, 125 C, sample 9 | met |
| pin_ratio_stretch (gates nothing) | >= 20 | 52.7 | tt, 27 C | met |
| droop, held values up then down | <= 2 mV/ms | 0.069 mV/ms | fast_hot, 125 C | met |
| droop_mc, 20 samples | <= 2 mV/ms | 0.339 mV/ms | fast_hot, 125 C, sample 14 | met |
| settle, full-scale steps after 2 us of track | <= 1 mV | 0.489 mV | slow_cold | met |
| offset, both buffers | <= 5 mV | 0.51 mV | fast_hot | met |
| offset_mc, 30 samples | <= 5 mV | 2.97 mV | fast_hot, sample 27 | met |
| pm_pin_track, PIN through 10 kOhm, seven levels | >= 55 deg | 60.5 deg | fast_hot | met |
| pm_pin_hold, bootstrapped hold | >= 55 deg | 61.3 deg | fast_hot | met |
| pm_out_track | >= 55 deg | 64.1 deg | fast_hot | met |
| pm_out_hold, bootstrapped hold | >= 55 deg | 64.6 deg | fast_hot | met |
| headroom, loop gain at vdd/2 | >= 60 dB | 92.8 dB | slow_cold | met |
| headroom_ends, loop gain at 0.1 V and vdd-0.1 V (project row) | >= 55 dB | 59.9 dB | fast_hot | met |
| seq_passes | >= 2 | 2 | tt, 125 C | met |
| seq_leak_ratio | >= 5 | 4325 | tt, 125 C | met |
| supply | <= 350 uA | 293 uA | tt | met |
| startup_time | <= 50 us | 0.32 us | slow_cold | met |
| startup_current | >= 0.1 uA | 6.84 uA | slow_cold | met |
| mode, forward bias of pin-side and S2 junctions (project row) | <= 300 mV | 781 mV | slow_cold | missed (pin steps and power-ups; BOOT edges meet); four attempts in doc/attempts/, pending |
| drv_order, break-before-make gap (project row) | >= 2 ns | 6.16 ns | fast_hot | met |
| buf_step, follower excursion past its final value (project row) | <= 50 mV | 1.99 mV | fast_hot | met |
| tsw_leak, drawn T-switch hold leakage (signoff/alano_tsw.toml) | <= 8.9 pA | 3.04 pA | fast_hot, 125 C | met |
| model_held, the model's held value against the transistors | <= 1 mV | 0.322 mV | slow_cold | met |
| logic_bench, sequencer bench and reset test | 0 failures | 0 | Icarus | met |
| flow_violations, stock OpenROAD flow | 0 | 0 | routed | met |
| flow_setup_slack, slow and fast Liberty, 5% derate | >= 0 ns | 60.61 ns | slow | met |
| flow_hold_slack | >= 0 ns | 0.19 ns | fast | met |

The buffer's revision 5 is for precision: each buffer's offset sigma is 0.45 to 0.76 mV at
every level on CI's mismatch draw (0.84 and 0.88 mV at worst on two of three more draws), the
slew 1.05 to 3.26 V/us and the unity gain 1.2 to 1.8 MHz; after 1 us of track a full-scale step
is still up to 367 mV from its held value at slow_cold (doc/review.md, "Buffer revision 5").

alano_buf and alano_tsw are DRC-clean (KLayout and Magic) and match their schematics under
netgen; their configurations end with SIGNOFF PASS. Four planted faults are caught: a
start-up device's drain labelled on the wrong net in alano_bias (startup rows); S2's body
on VSS in the T-switch's layout script (LVS, and the tsw_leak row); the hold node's route
load typed as 5 pF instead of 5 fF in the top level, which the model's block simulations do
not see (model_held); and the sequencer setting boot where track falls, so that each pass
holds in the mode of the pass before it (logic_bench).

| drawn block | area | plot |
|---|---|---|
| alano_buf | 31,530 um^2 (265.9 x 118.6 um) | doc/alano_buf_layout.png |
| alano_tsw | 11,458 um^2 (163.7 x 70.0 um) | doc/alano_tsw_layout.png |

## Use

```
make sim     # the channel at typical: every bench once, then the results table
make test    # measurement tests and the leakage benches' known-answer cases
```

`make test` runs its test files side by side, one tclsh and one run folder each, on as many
cores as `nproc` gives (`make test TEST_JOBS=2` for fewer), and ends with one line
"N passed, N failed".

The sign-off command `signoff` is needed (it is installed on the design machines and in CI;
`signoff help` describes it). CI runs `signoff run` on each configuration in signoff/, prints
the cost of each bench of the channel's sign-off (runs, core-seconds, longest run, from its
run folders: `tclsh benches/post/cost.tcl build/signoff/alano/spec`), and then `make test`.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

Other targets: `make layout` (the two drawn blocks' GDS under build/gds), `make png` (the
layout plots in doc/), `make plots` (the datasheet's curves), `make flow` (the sequencer
through the stock flow, into build/flow), `make params` (the model's parameter sets from the
model bench at three corners), `make records` (a 256-level linearity sweep and 100 ms holds
on the model, recorded in doc/records_model.md), `make modelshort` (model against transistors
on a track shorter than the minimum), `make droopcheck` (a floating hold against the droop bench's forced
figure), `make crossings` (each block's bench at four crossings of the specification's
ranges), `make s2size` (the S2 feasibility deck), `make tighten` (the pin, droop and seq
benches with their tolerances, and the pin and droop step limits, ten times tighter),
`make bufop` (alano_buf alone as a follower: its stack table, the tail and feed copies and its
own supply current, on the schematic), `make settle1us` (the settle bench with 1 us of track,
a figure that no row judges yet), `make candidates` (the guard-speed candidates' probe decks in
benches/guard/: lag, margins, supply and offset), `make candreview` (the review's probe decks
of that choice, benches/guard/review/). Their records are in doc/review.md.

`make plots` runs the plot decks in benches/plots/ and the stab and offset benches (30
mismatch samples at tt), two simulations at a time, in about 12 minutes. It draws with
matplotlib from PyPI, which it installs into a virtual environment under build/venv
(`python3 -m venv`, then `pip install matplotlib`); nothing else is installed. The stock
flow needs OpenROAD-flow-scripts under $FLOW_HOME, as installed on the design machines.

Simulated gate current is zero because the kit has gate tunnelling off (igcmod = igbmod = 0);
every input and pin current in this project excludes it.
