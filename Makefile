# SADIE build and checks

PYTHON ?= python3
CONFIG := signoff/sadie.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/sadie_seq.vvp build/cosim/sadie_seq_settle118.vvp build/cosim/sadie_seq_settle681.vvp
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all build tables mismatch cosim test signoff check conversion trim sizes reset seq-bench flow crossings sequence-1u mismatch-wake wake-settle layout layout-plot sequence-state linearity trim-spread couplings

all: build

build: tables cosim layout

tables:
	$(PYTHON) sizing/gmid_tables.py

cosim: $(COSIM)

build/cosim/sadie_seq.vvp: SETTLE := 12
build/cosim/sadie_seq_settle118.vvp: SETTLE := 118
build/cosim/sadie_seq_settle681.vvp: SETTLE := 681

$(COSIM): rtl/sadie_seq.sv benches/sadie_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -Psadie_seq_cosim.SETTLE=$(SETTLE) -o $@ -s sadie_seq_cosim \
	  benches/sadie_seq_cosim.sv rtl/sadie_seq.sv $(CELLS)/primitives.v $(CELLS)/sky130_fd_sc_hd.v

# Pelgrom coefficients from a fixed-seed sample run, committed in sizing/mismatch.toml
mismatch:
	$(PYTHON) sizing/mismatch.py

sizes: tables
	$(PYTHON) sizing/size_blocks.py

test: build
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each judged whole
signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# one conversion of the whole macro at the typical corner, 10 nF cell
conversion: cosim
	$(PYTHON) -m sadie.conversion

# trim code from the reference pair's DC run at the typical corner
trim: build
	$(PYTHON) -m sadie.choose_trim

# sequencer reset test in Icarus
reset:
	$(PYTHON) tb/reset_test.py

# sequencer bench around the real-number model in Icarus
seq-bench:
	$(PYTHON) tb/seq_bench.py

# sequencer through the stock flow to a routed block
flow:
	$(PYTHON) flow/run_flow.py

# records too long for CI; crossings writes doc/crossings.md, the others their run folders
crossings: build
	$(PYTHON) -m sadie.crossings $(CROSSING_GROUPS)

sequence-1u: cosim
	signoff sim targets/records.toml sequence_1u --corner tt -j 1 --out build/sequence_1u

mismatch-wake: build
	signoff sim targets/records.toml wake_own_hold --corner ss_cold --samples 5 -j 5 --out build/mismatch_wake

# the shortest SETTLE that gives a valid first bit from the part's own hold, 10 nF to 1 uF, +-500 nA,
# E = -0.5, 0 and +0.5 V, at each corner's own supply and temperature, and at 1.9 V and 70 C
WAKE_SETTLE_AT := --at cdl=10n,100n,1u --at i=-500n,500n --at e=-0.5,0,0.5
# signoff sim exits non-zero when wake_recharge_hot misses, so each run's status is left to the summary,
# which fails unless each folder holds all 18 runs, each with its settle lines
wake-settle: build
	-signoff sim $(CONFIG) wake_hot --corner ss_cold --at vdd=1.7 --at vdd_dig=1.7 --at temp=0 $(WAKE_SETTLE_AT) -j 6 --out build/wake_settle/ss_cold
	-signoff sim $(CONFIG) wake_hot --corner tt --at vdd=1.8 --at vdd_dig=1.8 --at temp=27 $(WAKE_SETTLE_AT) -j 6 --out build/wake_settle/tt
	-signoff sim $(CONFIG) wake_hot --corner ff_hot $(WAKE_SETTLE_AT) -j 6 --out build/wake_settle/ff_hot
	-signoff sim $(CONFIG) wake_hot --corner ss_cold $(WAKE_SETTLE_AT) -j 6 --out build/wake_settle/ss_1v9_70c
	-signoff sim $(CONFIG) wake_hot --corner tt $(WAKE_SETTLE_AT) -j 6 --out build/wake_settle/tt_1v9_70c
	$(PYTHON) -m sadie.wake_settle build/wake_settle 18 ss_cold tt ff_hot ss_1v9_70c tt_1v9_70c

# core layout from the block netlists, written to build/layout
layout:
	$(PYTHON) layout/sadie_core.py

layout-plot: layout
	$(PYTHON) layout/plot.py

# largest coupling of a switched net onto each bias, fold and output-gate node of the extracted core
couplings: layout
	signoff extract signoff/sadie_core.toml --to build/extracted
	$(PYTHON) -m sadie.couplings build/extracted/sadie_core.spice

# cell state that the sequence bench starts from, from sequence_first at tt
sequence-state: cosim
	$(PYTHON) -m sadie.sequence_state

# model density error over -500 to +500 nA at tt, from model_dr's fit and noise, into doc/linearity.md and .png
linearity: layout
	signoff sim $(CONFIG) model_dr --corner tt -j 1 --out build/linearity
	$(PYTHON) model/linearity.py build/linearity/spec/model_dr/tt

# ones-density error before and after trim over 30 mismatch samples, model fitted to each
trim-spread: build
	signoff sim targets/records.toml trim_spread --corner tt --samples 30 -j 6 --out build/trim_spread
	$(PYTHON) model/trim_plot.py build/trim_spread
