PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/tiller.toml

.PHONY: all rtl venv test signoff track tables clean

all: rtl

rtl: build/rtl/mppt_ctrl.vvp

build/rtl/mppt_ctrl.vvp: rtl/mppt_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

signoff: all venv
	$(SIGNOFF) run $(CONFIG)

# whole circuit tracking at typical: P_IN/P_MPP and the final code
track: all venv
	$(SIGNOFF) sim $(CONFIG) settle --corner typical | grep -E 'track_pct|final_code|code every'

tables: venv
	$(PYTHON) -m tiller.tables

clean:
	rm -rf build
