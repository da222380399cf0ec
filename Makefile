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

typ: rtl venv
	$(SIGNOFF) sim signoff/chiq.toml typ --corner tt

mc: rtl venv
	$(SIGNOFF) sim signoff/chiq.toml threshold --corner tt --samples 30

test: rtl venv ctrl-test
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build spec
