# ALANO: netlists, co-simulation build, benches and tests

CELLS   := alano_esd alano_buf alano_tsw alano_drv alano_bias
# The flow bench is not in make sim: the stock flow takes about 1.5 minutes, and `make flow`
# runs it alone.
BENCHES := function pin droop settle offset stab seq supply startup mode drv buf_step model logic
CONFIG  := signoff/alano.toml
DRAWN   := alano_tsw alano_buf
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM    := build/seq/alano_seq_cosim.vvp

.PHONY: all netlist cosim layout extracted png plots sim flow droopcheck crossings test tighten s2size signoff clean params records modelshort settle1us bufop candidates candreview

all: netlist cosim layout extracted

# NETLISTS from the xschem leaf cells; drawn cells also get an LVS netlist without the
# deep n-well diodes, which Magic does not extract (lvs_ignore in the schematic)
netlist: $(NETLISTS) $(DRAWN:%=build/netlist/lvs/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat build/netlist/$*.log; rm -f $@; exit 1; }

build/netlist/lvs/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' \
	  -o build/netlist/lvs -N $*.spice $< > build/netlist/lvs/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat build/netlist/lvs/$*.log; rm -f $@; exit 1; }

# LAYOUT: Magic Tcl scripts of the drawn cells, GDS under build/gds
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 </dev/null
	@grep -q '^wrote ' build/gds/$*.log || { echo "magic wrote no GDS for $*"; tail -20 build/gds/$*.log; exit 1; }

# EXTRACTED alano_tsw for the channel's benches, with the deep n-well diodes that Magic
# does not extract (named as the extracted netlist of alano_tsw in signoff/alano.toml)
extracted: build/extracted/alano_tsw_dnw.spice

build/extracted/alano_tsw_dnw.spice: build/gds/alano_tsw.gds build/netlist/lvs/alano_tsw.spice build/netlist/alano_tsw.spice layout/with_dnw.tcl
	signoff extract signoff/alano_tsw.toml alano_tsw
	tclsh layout/with_dnw.tcl build/extracted/alano_tsw.spice build/netlist/alano_tsw.spice $@

# LAYOUT PLOT for the documentation
png: doc/alano_tsw_layout.png doc/alano_buf_layout.png

doc/alano_tsw_layout.png: build/gds/alano_tsw.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< alano_tsw $@

doc/alano_buf_layout.png: build/gds/alano_buf.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< alano_buf $@ 800 355

# DATASHEET PLOTS in doc/: the plot decks (benches/plots.toml) at fast_hot, tt and slow_cold,
# the stab bench at tt and the offset bench's mismatch run at tt, then tables and drawings.
# Two simulations at a time, one core each; matplotlib comes from PyPI into build/venv.
PLOTS        := build/plots
PLOT_SAMPLES := 30
PLOT_CONFIG  := benches/plots.toml
VENV         := build/venv
SETTLE_CORNERS := tt,slow_cold

# signoff sim exits non-zero on a missed row too: only a run that gave no figure fails here
define plot_sim
signoff sim $(1) $(2) --corner $(3) --out $(PLOTS)/$(4) $(5) > $(PLOTS)/$(4).log 2>&1; rc=$$?; \
if [ $$rc -ne 0 ] && { grep -q 'not measured' $(PLOTS)/$(4).log || \
   ! grep -q ', missed on the ' $(PLOTS)/$(4).log; }; then \
  echo "plot run $(4) failed ($(PLOTS)/$(4).log)"; exit 1; \
fi
endef

$(VENV)/matplotlib.stamp:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib
	touch $@

plots: all png $(VENV)/matplotlib.stamp
	@mkdir -p $(PLOTS)
	@echo "offset bench, $(PLOT_SAMPLES) mismatch samples at tt"
	@$(call plot_sim,$(CONFIG),offset,tt,offset,--samples $(PLOT_SAMPLES) -j 2)
	@echo "pin and droop curves at fast_hot"
	@( $(call plot_sim,$(PLOT_CONFIG),pin_curve,fast_hot,pin,-j 1) ) & job=$$!; \
	( $(call plot_sim,$(PLOT_CONFIG),droop_curve,fast_hot,droop,-j 1) ); rc=$$?; \
	wait $$job && [ $$rc -eq 0 ]
	@echo "stab bench at tt, settling waves at tt and slow_cold"
	@( $(call plot_sim,$(CONFIG),stab,tt,stab,-j 1) ) & job=$$!; \
	( $(call plot_sim,$(PLOT_CONFIG),settle_wave,$(SETTLE_CORNERS),settle,-j 1) ); rc=$$?; \
	wait $$job && [ $$rc -eq 0 ]
	tclsh benches/plots/tables.tcl $(PLOTS) $(PLOT_SAMPLES)
	$(VENV)/bin/python benches/plots/draw.py $(PLOTS) doc

# SEQUENCER for the seq bench's co-simulation
cosim: $(COSIM)

$(COSIM): rtl/alano_seq.sv tb/alano_seq_cosim.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ tb/alano_seq_cosim.sv rtl/alano_seq.sv

# ONE BENCH AT ONE CORNER, into build/sim: signoff sim exits non-zero on a missed row too, so
# only a run that gave no figure sets status (the caller's shell variable) to 1.
define run_bench
signoff sim $(1) $(2) --corner $(3) $(4) > build/sim/$(2).$(3).log 2>&1; rc=$$?; \
cat build/sim/$(2).$(3).log; \
if [ $$rc -ne 0 ] && { grep -q 'not measured' build/sim/$(2).$(3).log || \
   ! grep -q ', missed on the ' build/sim/$(2).$(3).log; }; then \
  echo "bench $(2) did not run at $(3) (build/sim/$(2).$(3).log)"; status=1; \
fi
endef

# THE CHANNEL AT TYPICAL: every bench once, then the results table
sim: all
	@mkdir -p build/sim
	@status=0; \
	for b in $(BENCHES); do $(call run_bench,$(CONFIG),$$b,tt,); done; \
	echo; echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; echo "|---|---|---|---|---|---|---|---|"; \
	for b in $(BENCHES); do tail -n +3 build/signoff/alano.sim.$$b/spec/table.md 2>/dev/null; done; \
	exit $$status

# THE SEQUENCER THROUGH THE STOCK FLOW, into build/flow, as the flow bench runs it
flow:
	tclsh flow/alano_seq.tcl

# RECORDS OUTSIDE CI, kept in doc/review.md
# droopcheck: the floating hold's slope of OUT against the droop bench's forced figures.
# crossings: each block's shortest bench at the four crossings of the specification's ranges.
RECORDS       := benches/records.toml
CROSSINGS     := ss_hv_cold ff_lv_hot ff_hv_cold_rc_high ss_lv_hot_rc_low
CROSS_BENCHES := startup buf_step drv tsw_leak function pin

droopcheck: all
	@mkdir -p build/sim
	@status=0; \
	$(call run_bench,$(RECORDS),droopcheck,fast_hot,--samples 0); \
	$(call run_bench,$(CONFIG),droop,fast_hot,--samples 0); \
	exit $$status

crossings: all
	@mkdir -p build/sim
	@status=0; \
	for c in $(CROSSINGS); do for b in $(CROSS_BENCHES); do $(call run_bench,$(RECORDS),$$b,$$c,--samples 0); done; done; \
	exit $$status

# THE BUFFER'S STACK TABLE AND TAIL AND FEED COPIES (alano_buf alone, schematic), at three corners
bufop: all
	@mkdir -p build/sim
	@status=0; \
	for c in tt slow_cold fast_hot; do $(call run_bench,$(RECORDS),buf_op,$$c,--samples 0 --schematic); done; \
	exit $$status

# SETTLE AFTER 1 us OF TRACK (settle bench at ttrack = 1 us): a figure that no row judges yet
settle1us: all
	@mkdir -p build/sim
	@status=0; \
	for c in tt slow_cold fast_hot; do $(call run_bench,$(CONFIG),settle,$$c,--samples 0 --at ttrack=1e-6); done; \
	exit $$status

# MODEL PARAMETER SETS from the model bench at each corner, into model/alano_params.svh
MODEL_CORNERS := tt slow_cold fast_hot

params: all
	@mkdir -p build/params
	@for c in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$c > build/params/model.$$c.log 2>&1; \
	  cp build/signoff/alano.sim.model/spec/model/$$c/alano_params.svh build/params/$$c.svh || \
	    { echo "the model bench gave no parameter set at $$c (build/params/model.$$c.log)"; exit 1; }; \
	  tail -n 2 build/params/model.$$c.log | head -n 1; \
	done
	tclsh benches/model/params.tcl model/alano_params.svh $(MODEL_CORNERS:%=build/params/%.svh)

# RECORDS ON THE MODEL: a 256-level sweep of held value at 1.8 V and 100 ms holds at 125 C in
# both modes, with the tt and fast_hot parameter sets; the record goes to doc/records_model.md by hand
RECORD_SETS := TT FAST_HOT

records: model/alano_params.svh model/alano_channel.sv tb/alano_model_records.sv benches/model/records.tcl
	@mkdir -p build/records
	@for s in $(RECORD_SETS); do \
	  iverilog -g2012 -I model '-DALANO_PARAMS=`ALANO_PARAMS_'$$s -o build/records/$$s.vvp \
	    tb/alano_model_records.sv model/alano_channel.sv || exit 1; \
	  (cd build/records && vvp -n $$s.vvp > $$s.log 2>&1 && \
	    mv records_sweep.dat $$s.sweep.dat && mv records_hold.dat $$s.hold.dat) || exit 1; \
	  echo "parameter set $$s"; \
	  tclsh benches/model/records.tcl build/records/$$s.sweep.dat build/records/$$s.hold.dat || exit 1; \
	done

# MODEL AGAINST TRANSISTORS with the last level tracked for 0.3 us, under the minimum track time
modelshort: all
	@mkdir -p build/sim
	@status=0; \
	for c in tt fast_hot; do $(call run_bench,$(RECORDS),model_short,$$c,--samples 0); done; \
	exit $$status

# GUARD-SPEED CANDIDATES (revision 5) on the schematic, into build/cand: each candidate's lag
# deck at slow_cold, stab deck at fast_hot and supply deck at tt, two runs at a time with one
# thread each, split-band with R_f at a third (lag and stab) and the reference's stab deck at
# slow_cold (alano_buf's own unity-gain frequency there); then the offset deck with
# CAND_SAMPLES mismatch samples (signoff's fixed seeds) at fast_hot, two threads. (At slow_cold
# one or two of 30 samples of the reference and the composite fell back to ngspice's transient
# operating point, with alano_buf revision 5: no figure, so it is not run here.) The record goes
# to doc/review.md by hand ("Guard speed path: the candidates (revision 5)"). A run that gives no
# figure fails the target.
CAND_CONFIG  := benches/guard/cand.toml
CANDIDATES   := base split comp slowpin
CAND_MC      := base split comp
CAND_SAMPLES := 30
CAND_RUNS    := $(foreach c,$(CANDIDATES),lag_$(c):slow_cold stab_$(c):fast_hot supply_$(c):tt) \
                lag_split50:slow_cold stab_split50:fast_hot stab_base:slow_cold

define cand_sim
signoff sim $(CAND_CONFIG) $(1) --corner $(2) --schematic $(3) --out build/cand/$(1).$(2) \
  > build/cand/$(1).$(2).log 2>&1; rc=$$?; \
head -n -1 build/cand/$(1).$(2).log; \
if [ $$rc -ne 0 ] || ! grep -q "^$(1) $(2)[^:]*: [a-z_0-9]*=" build/cand/$(1).$(2).log; then \
  echo "candidate run $(1) at $(2) gave no figure (build/cand/$(1).$(2).log)"; exit 1; \
fi
endef

candidates: all
	@mkdir -p build/cand
	@set -- $(CAND_RUNS); status=0; \
	while [ $$# -gt 0 ]; do \
	  a=$${1%%:*}; ca=$${1##*:}; shift; b=""; \
	  if [ $$# -gt 0 ]; then b=$${1%%:*}; cb=$${1##*:}; shift; fi; \
	  ( $(call cand_sim,$$a,$$ca,--samples 0 -j 1) ) & job=$$!; \
	  if [ -n "$$b" ]; then ( $(call cand_sim,$$b,$$cb,--samples 0 -j 1) ) || status=1; fi; \
	  wait $$job || status=1; \
	done; \
	for c in $(CAND_MC); do \
	  ( $(call cand_sim,offset_$$c,fast_hot,--samples $(CAND_SAMPLES) -j 2) ) || status=1; \
	done; \
	exit $$status

# REVIEW OF THE GUARD-SPEED CHOICE on the schematic, into build/candreview: the review's probe
# decks (benches/guard/review/review.toml), the link bound of cand.toml, and the channel's own
# settle and mode benches at the same corners beside them, two runs at a time with one thread
# each. Each entry is config:bench:corner:ttrack (- for the bench's own). A run that gives no
# figure fails the target; a missed row of the channel's benches is a figure.
REVIEW_CONFIG := benches/guard/review/review.toml
REVIEW_RUNS   := $(REVIEW_CONFIG):lag_link_mos:slow_cold:- $(REVIEW_CONFIG):lag_link_pair:slow_cold:- \
                 $(CAND_CONFIG):lag_splitlink:slow_cold:- $(REVIEW_CONFIG):mode_link:slow_cold:- \
                 $(CONFIG):mode:slow_cold:- $(REVIEW_CONFIG):settle_link:slow_cold:- \
                 $(CONFIG):settle:slow_cold:- $(REVIEW_CONFIG):settle_link:fast_hot:- \
                 $(CONFIG):settle:fast_hot:- $(REVIEW_CONFIG):settle_link_fast:fast_hot:- \
                 $(REVIEW_CONFIG):settle_link:slow_cold:1e-6 $(REVIEW_CONFIG):settle_link:fast_hot:1e-6 \
                 $(CONFIG):settle:fast_hot:1e-6 $(REVIEW_CONFIG):stab_link_mos:fast_hot:- \
                 $(CAND_CONFIG):lag_splitlink:fast_hot:- $(REVIEW_CONFIG):lag_link_mos_hot:fast_hot:- \
                 $(REVIEW_CONFIG):lag_link_pair_hot:fast_hot:- $(CONFIG):settle:slow_cold:1e-6 \
                 $(REVIEW_CONFIG):lag_link_dz:slow_cold:- $(REVIEW_CONFIG):lag_link_dz:fast_hot:- \
                 $(REVIEW_CONFIG):settle_link_dz:fast_hot:- $(REVIEW_CONFIG):settle_link_dz:fast_hot:1e-6

define review_sim
e=$(1); cfg=$$(echo $$e | cut -d: -f1); b=$$(echo $$e | cut -d: -f2); c=$$(echo $$e | cut -d: -f3); \
tt=$$(echo $$e | cut -d: -f4); at=""; tag=$$b.$$c; \
if [ "$$tt" != "-" ]; then at="--at ttrack=$$tt"; tag=$$b.$$c.ttrack$$tt; fi; \
signoff sim $$cfg $$b --corner $$c --schematic --samples 0 -j 1 $$at --out build/candreview/$$tag \
  > build/candreview/$$tag.log 2>&1; \
head -n -1 build/candreview/$$tag.log; \
if ! grep -q "^$$b $$c[^:]*: [a-z_0-9]*=" build/candreview/$$tag.log; then \
  echo "review run $$b at $$c gave no figure (build/candreview/$$tag.log)"; exit 1; \
fi
endef

candreview: all
	@mkdir -p build/candreview
	@set -- $(REVIEW_RUNS); status=0; \
	while [ $$# -gt 0 ]; do \
	  a=$$1; shift; b=""; \
	  if [ $$# -gt 0 ]; then b=$$1; shift; fi; \
	  ( $(call review_sim,$$a) ) & job=$$!; \
	  if [ -n "$$b" ]; then ( $(call review_sim,$$b) ) || status=1; fi; \
	  wait $$job || status=1; \
	done; \
	exit $$status

# WHAT CI RUNS after signoff: measurement tests and the leakage known-answer cases, the test
# files side by side in run folders of their own under build/tests, on as many slots as the
# machine has cores (nproc), or TEST_JOBS (make test TEST_JOBS=2, or from the environment)
TEST_JOBS ?=
test: all
	tclsh tests/run.tcl $(if $(TEST_JOBS),-j $(TEST_JOBS))

# TOLERANCES TEN TIMES TIGHTER on the leakage benches; the record goes to doc/review.md by hand
tighten: all
	tclsh tests/tighten.tcl

# S2 FEASIBILITY: on-resistance at slow_cold, hold leakage at fast_hot
KITLIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
s2size:
	@mkdir -p build
	printf '.lib %s ss\n.temp -40\n.param vdd=1.62\n' "$(KITLIB)" > build/kit.spice
	ngspice -b -D ngbehavior=hsa -D ng_nomodcheck benches/s2_size.spice > build/s2size_slow_cold.log 2>&1
	printf '.lib %s ff\n.temp 125\n.param vdd=1.98\n' "$(KITLIB)" > build/kit.spice
	ngspice -b -D ngbehavior=hsa -D ng_nomodcheck benches/s2_size.spice > build/s2size_fast_hot.log 2>&1
	@grep -hE '^(ron|leak|known)' build/s2size_slow_cold.log build/s2size_fast_hot.log

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
