SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP ?= vvp
IVERILOG_FLAGS = -g2012 -Wall
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the benches' scripts call python3, so the environment leads the path
VENV = build/venv
PYTHON = $(VENV)/bin/python3
PYTHON_PACKAGES = numpy scipy pytest matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl typ mc ctrl-test test check clean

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

build/tests/tb_chiq_ctrl.vvp: tests/ctrl/tb_chiq_ctrl.sv rtl/chiq_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tb_chiq_ctrl -o $@ $^

# vvp exits non-zero through $$fatal when a check fails
ctrl-test: build/tests/tb_chiq_ctrl.vvp
	$(VVP) -n $<

typ: rtl venv core
	$(SIGNOFF) sim signoff/chiq.toml typ --corner tt

mc: rtl venv core
	$(SIGNOFF) sim signoff/chiq.toml threshold pump --corner tt --samples 30

test: rtl venv ctrl-test
	$(PYTHON) -m pytest -q tests

check: test core
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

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
