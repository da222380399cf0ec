PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP ?= vvp
IVERILOG_FLAGS = -g2012 -Wall
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl typ mc ctrl-test test check clean

all: rtl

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

typ: rtl
	$(SIGNOFF) sim signoff/chiq.toml typ --corner tt

mc: rtl
	$(SIGNOFF) sim signoff/chiq.toml threshold --corner tt --samples 30

test: rtl ctrl-test
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build spec
