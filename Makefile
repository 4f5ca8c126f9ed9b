# stimcal build and checks

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/stimcal_ctrl.sv rtl/stimcal_ctrl_cosim.sv
JOBS ?= $(shell nproc)

.PHONY: all rtl unit channel test signoff pending clean

all: rtl

rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

unit:
	python3 -m pytest -q tests

channel: rtl
	$(SIGNOFF) sim signoff/stimcal.toml channel --corner tt

# Every configuration runs whole; the verdict of each is its last line.
signoff: rtl
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: rtl unit signoff pending

clean:
	rm -rf build
