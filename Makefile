#----------------------------------------------------------------------
# Makefile  Build, tests and sign-off of the biolinlog column
#----------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/biolinlog.toml
BUILD   := build
SEQ_SO  := $(BUILD)/seq/seq_cosim.so
RTL     := rtl/sequencer.sv rtl/seq_cosim.sv
GDS     := $(BUILD)/gds/srmem_pair.gds

.PHONY: all seq seq-sim layout test signoff column crossings linearity tolerance-gate frames flow pending clean

all: seq

# sequencer for d_cosim
# vlnggen names its library after the first file ending in .v, so the
# wrapper is linked under that name.
$(SEQ_SO): $(RTL)
	rm -rf $(BUILD)/seq
	mkdir -p $(BUILD)/seq
	ln -s ../../rtl/seq_cosim.sv $(BUILD)/seq/seq_cosim.v
	cd $(BUILD)/seq && ngspice vlnggen -- -sv --top-module seq_cosim seq_cosim.v ../../rtl/sequencer.sv > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(BUILD)/seq/vlnggen.log; exit 1; }

seq: $(SEQ_SO)

# sequencer bench and reset test in Icarus, outside signoff
seq-sim:
	$(PYTHON) benches/seq_sim.py --work $(BUILD)/seq_sim

# drawn memory pair, from the kit's PCells
$(GDS): layout/srmem_pair.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (a Python with the klayout module) is not set"; exit 1; }
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/srmem_pair.py $@

layout: $(GDS)

# unit tests of the project's own measurement code
test: seq
	$(PYTHON) -m pytest -q tests

# whole-column pixel frame at tt for the four light levels
# Every whole-column run simulates the memory pair from its extraction, so
# the drawn pair is built first.
column: seq layout
	$(PYTHON) scripts/column_table.py --config $(CONFIG) --corner tt

# each block's shortest bench at the corner crossings, outside CI
crossings: seq layout
	$(PYTHON) scripts/crossings.py

# calibrated test-mode linearity of the whole column at three corners,
# outside CI, rewriting doc/linearity.rst
linearity: seq layout
	$(PYTHON) scripts/linearity.py

# every whole-column run one truncation tolerance step above the rig's,
# outside CI, rewriting doc/tolerance_gate.rst
tolerance-gate: seq layout
	$(PYTHON) scripts/tolerance_gate.py

# first three frames after power-up, after a test frame and after a pixel
# frame, at 10 pA and 500 nA at three corners, outside CI
FRAME_CASES := powerup:test1=0,test2=0 fromtest:test1=1,test2=0 frompixel:test1=0,test2=1
frames: seq layout
	@for case in $(FRAME_CASES); do \
		name=$${case%%:*}; set -- $$(echo $${case#*:} | tr ',' ' '); \
		$(SIGNOFF) sim records/frames.toml column_frames --corner tt,ss_cold,ff_hot --at iph=10p,500n \
			--at $$1 --at $$2 --samples 0 --out $(BUILD)/frames/$$name || exit 1; \
	done

# sequencer through the stock ORFS flow, rewriting flow/results.txt
flow:
	flow/seq_flow.sh --record

signoff: seq layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/srmem_pair.toml

pending:
	cat signoff/pending

clean:
	rm -rf $(BUILD)
