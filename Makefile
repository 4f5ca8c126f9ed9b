# stimcal build and checks

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/stimcal_registers.sv rtl/stimcal_ctrl.sv rtl/stimcal_ctrl_cosim.sv
JOBS ?= $(shell nproc)
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all rtl layout extract unit channel flow channel-mc crossings test signoff pending clean datasheet plots balance-budget

all: rtl

rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# The drawn blocks and their pictures; the GDS stays in build/.
layout: build/layout/cccs.gds doc/cccs_layout.png build/layout/dac.gds doc/dac_layout.png build/layout/comparator.gds doc/comparator_layout.png

# The kit's PCell library writes each device's preprocessed code into the temporary folder and
# deletes it after loading, so two builds at once (the planted faults build their copies together)
# took each other's files away. Each drawing gets a temporary folder of its own in build/.
PCELL_RUN = mkdir -p build/layout/tmp-$* && TMPDIR=$(CURDIR)/build/layout/tmp-$* KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz

build/layout/%.gds: layout/%.py layout/rows.py
	$(PCELL_RUN) -r layout/$*.py -rd gds=$@

doc/%_layout.png: build/layout/%.gds layout/picture.py
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$< -rd png=$@

# Magic's extraction of each drawn block through signoff: the core and the DAC with their parallel
# units merged for the benches, and the comparator as extracted.
extract: build/extracted/cccs_merged.spice build/extracted/dac_merged.spice build/extracted/comparator.spice

build/extracted/cccs_merged.spice: build/layout/cccs.gds spice/cccs.spice scripts/merge_parallel.py
	$(SIGNOFF) extract signoff/cccs.toml cccs
	python3 scripts/merge_parallel.py build/extracted/cccs.spice $@

build/extracted/dac_merged.spice: build/layout/dac.gds spice/dac.spice scripts/merge_parallel.py
	$(SIGNOFF) extract -D extracted= signoff/dac.toml dac
	python3 scripts/merge_parallel.py build/extracted/dac.spice $@

build/extracted/comparator.spice: build/layout/comparator.gds spice/comparator.spice
	$(SIGNOFF) extract signoff/comparator.toml comparator

unit:
	python3 -m pytest -q tests

channel: rtl
	$(SIGNOFF) sim signoff/stimcal.toml channel --corner tt

# The logic through the kit's ORFS flow, with the bench's figures. The whole run stays in build/flow.
flow:
	python3 scripts/flow.py --out build/flow

# Records outside CI: the whole channel over ten fixed-seed mismatch draws at slow_cold and at
# fast_hot, with the model of each draw and the same-draw check. The table is written whatever the
# run's verdict, so misses are recorded too.
channel-mc: rtl layout extract
	-$(SIGNOFF) sim -j $(JOBS) signoff/records/channel_mc.toml channel same_draw --corner slow_cold,fast_hot --samples 10 --out build/signoff/channel_mc
	python3 scripts/channel_mc_table.py build/signoff/channel_mc/spec/channel build/signoff/channel_mc/spec/same_draw doc/channel_mc.md "make channel-mc at commit $$(git rev-parse --short HEAD)"

# Records outside CI: each block's shortest bench once at every crossing of the ranges, and the whole
# channel at ff, -20 C and 3.6 V with bcs passives.
CROSSING_BENCHES := channel trim_step loop_stability settling compliance steer_hold startup comparator level_up integrator dvdd_good_block power_sequence model_mc
crossings: rtl layout extract
	-$(SIGNOFF) sim -j $(JOBS) signoff/records/crossings.toml $(CROSSING_BENCHES) --out build/signoff/crossings
	python3 scripts/crossings_table.py signoff/records/crossings.toml build/signoff/crossings/spec/values.csv doc/crossings.md "make crossings at commit $$(git rev-parse --short HEAD)"

# Every configuration runs whole; the verdict of each is its last line.
signoff: rtl layout extract
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The datasheet's table and curves from the last whole run in build/signoff/stimcal; RUN names it.
RUN ?= a run at commit $(shell git rev-parse --short HEAD)
datasheet:
	python3 scripts/datasheet_table.py build/signoff/stimcal/spec doc/datasheet.md "$(RUN)"

plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 scripts/plots.py build/signoff/stimcal/spec doc "$(RUN)"

# The charge mismatch of the worst model_mc draws split into its terms, in doc/balance_budget.md.
# The draws run once into build/signoff/mc, about 14 CPU-s each; remove that folder to run them again.
# MC_COMMIT names the commit at which they ran.
MC_RUN := build/signoff/mc
MC_ARGUMENTS := sim signoff/stimcal.toml model_mc --corner tt,slow_cold,fast_hot --samples 30 -j 2 --out $(MC_RUN)
MC_COMMIT ?= $(shell git rev-parse --short HEAD)
$(MC_RUN)/spec/values.csv: | build/extracted/cccs_merged.spice
	-$(SIGNOFF) $(MC_ARGUMENTS)

balance-budget: $(MC_RUN)/spec/values.csv
	python3 scripts/balance_budget.py $(MC_RUN)/spec/model_mc doc/balance_budget.md "signoff $(MC_ARGUMENTS)" $(MC_COMMIT)

# The channel's typical run is the critical path of a whole run, so stimcal's configuration starts
# first, and the project's tests and the drawn blocks' configurations run beside it at a lower
# priority. Its report is printed once it ends.
test: rtl layout extract
	@mkdir -p build; status=0; \
	$(SIGNOFF) run -j $(JOBS) signoff/stimcal.toml > build/stimcal-run.log 2>&1 & stimcal=$$!; \
	nice -n 10 python3 -m pytest -q tests || status=1; \
	for config in $(filter-out signoff/stimcal.toml,$(CONFIGS)); do nice -n 10 $(SIGNOFF) run -j 2 $$config || status=1; done; \
	wait $$stimcal || status=1; \
	cat build/stimcal-run.log; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
