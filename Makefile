CELLS = ucan_maj3_1 ucan_fa_1 ucan_fa14_1 ucan_ha_1
ALL_CORNERS = typ_1p20V_25C slow_1p08V_125C slow_1p08V_m40C fast_1p32V_m40C sf_1p08V_m40C fs_1p08V_m40C
# The corners with Liberty
CORNERS = typ_1p20V_25C slow_1p08V_125C slow_1p08V_m40C fast_1p32V_m40C
TYPICAL = typ_1p20V_25C

# The project's Python is a venv in build/, made from PYTHON_EXE (or python3) on first use
VENV = build/venv
VENV_READY = $(VENV)/installed
BASE_PYTHON = $(or $(PYTHON_EXE),python3)
PYTHON ?= $(VENV)/bin/python
RUN = PYTHONPATH=. $(PYTHON)

# One job for each CPU that the process may use (two under taskset -c 0,1)
JOBS ?= $(shell nproc)

# The recipes for signoff and check need pipefail and SECONDS.
SHELL = bash

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
NETLISTS = $(CELLS:%=build/extracted/%.spice)
# The kit cells of the compare bench's compositions, drivers and loads, and the stand-in's XNOR
KIT_CELLS = sg13g2_inv_1 sg13g2_xor2_1 sg13g2_a22oi_1 sg13g2_and2_1 sg13g2_nand2_1 sg13g2_o21ai_1 \
	sg13g2_xnor2_1
KIT_NETLISTS = $(KIT_CELLS:%=build/extracted/%.spice)
LIBERTY = $(CORNERS:%=build/lib/ucan_%.lib)
STANDIN_LIBERTY = $(CORNERS:%=build/standin/xnfa_standin_%.lib)
VERILOG = $(CELLS:%=build/verilog/%.v)
GENERATOR_INPUTS = ucan/__init__.py ucan/cdl.py ucan/layout.py ucan/lef.py ucan/rules.py \
	tech/sg13g2_rules.toml tech/row_template.toml
CHARACTERISER_INPUTS = ucan/characterise.py ucan/liberty.py ucan/library.py ucan/logic.py ucan/cdl.py \
	ucan/weak.py signoff/ucan.limits.toml

.PHONY: all layout liberty views standin standin-liberty template template-check test weak chain compare history settle step signoff check clean widths venv neuron16
.DELETE_ON_ERROR:

# PYTHON VENV
venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@test -x $(VENV)/bin/python || $(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --disable-pip-version-check --no-input -r requirements.txt
	@touch $@

all: layout liberty build/neuron16/neuron16.v

layout: $(GDS) $(LEF) $(NETLISTS) $(KIT_NETLISTS)

liberty: $(LIBERTY) $(VERILOG)

# The stand-in at the four corners, timed on its own: its 48 classes take nearly two hours on two
# cores, which CI's 60 minutes cannot hold beside the rest (doc/results.rst, Characterisation time)
standin-liberty: $(STANDIN_LIBERTY)

# LAYOUT, LEF AND EXTRACTED NETLIST
define CELL_RULE
build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/$(1).py cells/$(1)/$(1).cdl $$(GENERATOR_INPUTS) | $$(VENV_READY)
	@mkdir -p build/gds build/lef
	$$(RUN) cells/$(1)/$(1).py --gds build/gds/$(1).gds --lef build/lef/$(1).lef

# The extracted netlist, which the characteriser simulates
build/extracted/$(1).spice: build/gds/$(1).gds cells/$(1)/$(1).cdl
	signoff extract signoff/ucan.toml $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call CELL_RULE,$(cell))))

# The kit's own layouts, extracted as the cells are
build/extracted/sg13g2_%.spice:
	signoff extract signoff/ucan.toml sg13g2_$*

# STAND-IN FOR UCAN_XNFA_1
# A measurement fixture for the characteriser: three sg13g2_xnor2_1 into ucan_fa_1, with no LEF and
# no shipped Liberty. The generator reads the kit's CDL and LEF of sg13g2_xnor2_1 under PDK_ROOT.
STANDIN = build/extracted/xnfa_standin.spice build/standin/xnfa_standin.cdl build/standin/xnfa_standin.area

standin: $(STANDIN)

$(STANDIN) &: benches/xnfa_standin.py build/extracted/sg13g2_xnor2_1.spice build/extracted/ucan_fa_1.spice \
		cells/ucan_fa_1/ucan_fa_1.cdl build/lef/ucan_fa_1.lef ucan/cdl.py ucan/widths.py | $(VENV_READY)
	$(RUN) benches/xnfa_standin.py --spice build/extracted/xnfa_standin.spice \
		--cdl build/standin/xnfa_standin.cdl --area build/standin/xnfa_standin.area

# LIBERTY AND VERILOG
build/lib/ucan_%.lib: $(NETLISTS) $(LEF) $(CHARACTERISER_INPUTS) | $(VENV_READY)
	$(RUN) -m ucan.characterise $(CELLS) --corner $* --lef 'build/lef/{cell}.lef' --out $@

build/standin/xnfa_standin_%.lib: $(STANDIN) $(CHARACTERISER_INPUTS) | $(VENV_READY)
	$(RUN) -m ucan.characterise xnfa_standin --corner $* --cdl build/standin/xnfa_standin.cdl \
		--area build/standin/xnfa_standin.area --work build/characterise/standin_$* --out $@

build/verilog/%.v: build/lib/ucan_$(TYPICAL).lib ucan/verilog.py ucan/library.py ucan/liberty.py ucan/logic.py | $(VENV_READY)
	$(RUN) -m ucan.verilog $* --liberty $< --out $@

views: $(LEF) $(LIBERTY) $(VERILOG)
	$(foreach cell,$(CELLS),cp build/lef/$(cell).lef cells/$(cell)/$(cell).lef;)
	$(foreach cell,$(CELLS),cp build/verilog/$(cell).v cells/$(cell)/$(cell).v;)
	@mkdir -p lib
	$(foreach corner,$(CORNERS),cp build/lib/ucan_$(corner).lib lib/ucan_$(corner).lib;)

# NEURON16
# The generated netlist, which signoff's rebuilt check compares with the committed one, and the
# block through ORFS into build/neuron16, whose final odb and GDS signoff's routed check reads
build/neuron16/neuron16.v: blocks/neuron16/generate.py
	@mkdir -p $(@D)
	python3 blocks/neuron16/generate.py --out $@

# ORFS does not see a changed LEF or GDS, so every run starts from an empty work folder
NEURON16_INPUTS = blocks/neuron16/neuron16.v blocks/neuron16/config.mk blocks/neuron16/constraint.sdc \
	$(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) $(GDS) lib/ucan_$(TYPICAL).lib
NEURON16_DONE = build/neuron16/results/ihp-sg13g2/neuron16/base/6_final.odb

neuron16: $(NEURON16_DONE) build/neuron16/neuron16.v

$(NEURON16_DONE): $(NEURON16_INPUTS)
	rm -rf build/neuron16/results build/neuron16/logs build/neuron16/objects build/neuron16/reports
	@mkdir -p build/neuron16
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/blocks/neuron16/config.mk \
		WORK_HOME=$(CURDIR)/build/neuron16 UCAN_ROOT=$(CURDIR) > build/neuron16/flow.log 2>&1 || \
		{ tail -n 30 build/neuron16/flow.log; exit 1; }
	@grep -A40 "^Log " build/neuron16/flow.log | grep -E "^(Log|[0-9]_[0-9a-z_]+ |Total)" || true

# ROW TEMPLATE
template: | $(VENV_READY)
	$(RUN) tech/measure_template.py --out tech/row_template.toml

template-check: | $(VENV_READY)
	@mkdir -p build
	$(RUN) tech/measure_template.py --out build/row_template.toml
	@cmp tech/row_template.toml build/row_template.toml || { \
		echo "tech/row_template.toml differs from a fresh measurement of the kit (make template)" >&2; \
		exit 1; }

# TESTS AND SIGNOFF
test: | $(VENV_READY)
	$(RUN) -m pytest -q tests

# The weak bench on ucan_fa14_1's schematic at every corner, against the specification's 10% of
# VDD at the single-stage rated period (3.45 ns), for design work; signoff's spec check runs the
# same bench on the extracted netlist.
WEAK_RUNS = $(ALL_CORNERS:%=build/weak/ucan_fa14_1/%.txt)
weak:
	@$(MAKE) --no-print-directory -j$(JOBS) $(WEAK_RUNS)
	@cat $(WEAK_RUNS)

build/weak/ucan_fa14_1/%.txt: cells/ucan_fa14_1/ucan_fa14_1.cdl benches/weak.py ucan/weak.py ucan/fanout.py | $(VENV_READY)
	@mkdir -p $(@D)
	$(RUN) benches/weak.py --cell ucan_fa14_1 --corner $* --period 3.45 --require 10 \
		--work build/weak/ucan_fa14_1/$* > $@.partial
	@{ echo "$*:"; cat $@.partial; } > $@ && rm $@.partial

# The chain bench on four extracted ucan_fa14_1 in series at every corner, for design work; signoff's
# spec check runs the same bench on its own extraction. CHAIN_PERIOD is chain_fa14's rated period of the
# specification (Rated period), in ns; `benches/chain.py --cell ucan_fa14_1 --rate` prints the
# computation from two Liberty files.
CHAIN_PERIOD ?= 2.35
CHAIN_RUNS = $(ALL_CORNERS:%=build/chain/ucan_fa14_1/%.txt)
chain:
	@test -n "$(CHAIN_PERIOD)" || { echo "chain: give CHAIN_PERIOD, the rated period in ns" >&2; exit 1; }
	@$(MAKE) --no-print-directory -j$(JOBS) $(CHAIN_RUNS)
	@cat $(CHAIN_RUNS)

build/chain/ucan_fa14_1/%.txt: build/extracted/ucan_fa14_1.spice cells/ucan_fa14_1/ucan_fa14_1.cdl benches/chain.py \
		benches/weak.py ucan/weak.py ucan/fanout.py | $(VENV_READY)
	@test -n "$(CHAIN_PERIOD)" || { echo "chain: give CHAIN_PERIOD, the rated period in ns" >&2; exit 1; }
	@mkdir -p $(@D)
	$(RUN) benches/chain.py --cell ucan_fa14_1 --corner $* --period $(CHAIN_PERIOD) --jobs 1 \
		--netlist build/extracted/ucan_fa14_1.spice --work build/chain/ucan_fa14_1/$* > $@.partial
	@{ echo "$* at $(CHAIN_PERIOD) ns:"; cat $@.partial; } > $@ && rm $@.partial

# The compare bench on every cell at each corner with Liberty, for design work; signoff's spec
# check runs the same bench on its own extraction.
COMPARE_RUNS = $(foreach corner,$(CORNERS),$(CELLS:%=build/compare/%/$(corner).txt))
compare:
	@$(MAKE) --no-print-directory -j$(JOBS) $(COMPARE_RUNS)
	@cat $(COMPARE_RUNS)

build/compare/%.txt: $(NETLISTS) $(KIT_NETLISTS) benches/compare.py | $(VENV_READY)
	@mkdir -p $(@D)
	$(RUN) benches/compare.py --cell $(*D) --corner $(*F) --jobs 1 \
		--netlist build/extracted/$(*D).spice --work build/compare/$* > $@.partial
	@{ echo "$(*D) at $(*F):"; cat $@.partial; } > $@ && rm $@.partial

# The history bench on every cell at the four corners of its rows, for design work; signoff's spec
# check runs the same bench on its own extraction.
HISTORY_CORNERS = typ_1p20V_25C slow_1p08V_125C slow_1p08V_m40C fast_1p32V_m40C
HISTORY_RUNS = $(foreach corner,$(HISTORY_CORNERS),$(CELLS:%=build/history/%/$(corner).txt))
history:
	@$(MAKE) --no-print-directory -j$(JOBS) $(HISTORY_RUNS)
	@cat $(HISTORY_RUNS)

build/history/%.txt: $(NETLISTS) benches/history.py | $(VENV_READY)
	@mkdir -p $(@D)
	$(RUN) benches/history.py --cell $(*D) --corner $(*F) --jobs 1 \
		--netlist build/extracted/$(*D).spice --work build/history/$* > $@.partial
	@{ echo "$(*D) at $(*F):"; cat $@.partial; } > $@ && rm $@.partial

# The settle bench on ucan_fa14_1 at the four Liberty corners, for design work; signoff's spec check runs the
# same bench on its own extraction.
SETTLE_RUNS = $(CORNERS:%=build/settle/ucan_fa14_1/%.txt)
settle:
	@$(MAKE) --no-print-directory -j$(JOBS) $(SETTLE_RUNS)
	@cat $(SETTLE_RUNS)

build/settle/ucan_fa14_1/%.txt: build/extracted/ucan_fa14_1.spice build/extracted/sg13g2_inv_1.spice lib/ucan_%.lib \
		benches/settle.py | $(VENV_READY)
	@mkdir -p $(@D)
	$(RUN) benches/settle.py --cell ucan_fa14_1 --corner $* --jobs 1 \
		--netlist build/extracted/ucan_fa14_1.spice --work build/settle/ucan_fa14_1/$* > $@.partial
	@{ echo "ucan_fa14_1 at $*:"; cat $@.partial; } > $@ && rm $@.partial

# The step bench on every cell at the four Liberty corners, for design work; signoff's spec check runs the same
# bench on its own extraction.
STEP_RUNS = $(foreach corner,$(CORNERS),$(CELLS:%=build/step/%/$(corner).txt))
step:
	@$(MAKE) --no-print-directory -j$(JOBS) $(STEP_RUNS)
	@cat $(STEP_RUNS)

build/step/%.txt: $(NETLISTS) $(CORNERS:%=lib/ucan_%.lib) benches/step.py | $(VENV_READY)
	@mkdir -p $(@D)
	$(RUN) benches/step.py --cell $(*D) --corner $(*F) --jobs 1 \
		--netlist build/extracted/$(*D).spice --work build/step/$* > $@.partial
	@{ echo "$(*D) at $(*F):"; cat $@.partial; } > $@ && rm $@.partial

# The verdict is kept in build/signoff.log, whose last line .ci/run reads.
signoff:
	@mkdir -p build
	@set -o pipefail; status=0; \
	signoff run signoff/ucan.toml 2>&1 | tee build/signoff.log || status=$$?; \
	echo; echo "Open items (signoff/pending):"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi; \
	exit $$status

# Each step's wall time is printed, and the steps stop at the first failure.
check:
	@times=(); status=0; \
	for step in layout liberty neuron16 template-check test signoff; do \
		start=$$SECONDS; \
		$(MAKE) --no-print-directory $$step || status=$$?; \
		times+=("$$step" "$$((SECONDS - start))"); \
		[ $$status -eq 0 ] || break; \
	done; \
	echo; echo "Step times (s):"; printf '  %-16s %6s\n' "$${times[@]}"; \
	exit $$status

clean:
	rm -rf build

# CELL WIDTHS
widths: | $(VENV_READY)
	$(RUN) -m ucan.widths $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
