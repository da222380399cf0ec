SIGNOFF ?= signoff
IVERILOG ?= iverilog
IVERILOG_FLAGS = -g2012 -Wall
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the benches' scripts call python3, so the environment leads the path
VENV = build/venv
PYTHON = $(VENV)/bin/python3
PYTHON_PACKAGES = numpy scipy pytest matplotlib cocotb~=2.1
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl typ mc corners ctrl ctrl-bench ctrl-flow enc photons linearity datasheet test check clean

all: rtl

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

rtl: build/rtl/chiq_ctrl_cosim.vvp

build/rtl/chiq_ctrl_cosim.vvp: rtl/chiq_ctrl_cosim.sv rtl/chiq_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s chiq_ctrl_cosim -o $@ $^

# prints the bench's failures, checks and unknown outputs, which sign-off judges
ctrl-bench: venv
	python3 -m chiq.logic

ctrl-flow: venv
	python3 flow/run.py

ctrl: ctrl-bench ctrl-flow

typ: rtl venv core
	$(SIGNOFF) sim signoff/chiq.toml typ --corner tt

# The threshold is highest at ss_hot in both slot lengths, so its spread is run there as well.
mc: rtl venv core
	$(SIGNOFF) sim signoff/chiq.toml threshold pump --corner tt --samples 30
	$(SIGNOFF) sim signoff/chiq.toml threshold --corner ss_hot --samples 30

# The project rows that CI runs only at their bounding corners, here at every corner, with their record.
CORNER_BENCHES = residue settle chain_code0 nearmiss

corners: rtl venv core
	$(PYTHON) -m chiq.corners --signoff $(SIGNOFF) $(CORNER_BENCHES)

# model records
enc: venv rtl core
	$(PYTHON) -m chiq.enc --signoff $(SIGNOFF)

photons: venv
	$(PYTHON) -m chiq.photons

linearity: venv rtl core
	$(PYTHON) -m chiq.linearity --signoff $(SIGNOFF)

# from the last sign-off run of signoff/chiq.toml, which a fresh clone makes first, and the model records
datasheet: venv rtl core
	test -f build/signoff/chiq/report.json || $(SIGNOFF) run signoff/chiq.toml
	$(PYTHON) -m chiq.datasheet

test: rtl venv
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, and each log is printed once all have ended.
check: test core
	@mkdir -p build/check && rm -f build/check/*.status
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/check/$$name.log; \
		[ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec

# drawn core
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_CELLS = chiq_preamp chiq_reset chiq_pump chiq_comparator
CORE_LAYOUTS = $(CORE_CELLS:%=build/layout/%.gds)

.PHONY: core pex

core:
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/magic.log 2>&1 \
		|| (tail -n 5 build/layout/magic.log; false)

pex: core
	$(SIGNOFF) extract signoff/core.toml

doc/core.png: core layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $@ $(CORE_LAYOUTS)
