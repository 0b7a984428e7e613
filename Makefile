PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/tiller.toml

.PHONY: all rtl venv test signoff track tables crossings ripple-phases timestep clean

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

# block benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_rc_low,ff_low_supply,ff_rc_high
CROSSING_BENCHES := comparator divider pump startup powerdown sense
crossings: all venv
	for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 --out build/crossings/$$bench || exit 1; \
	done

# ripple shift at eight phases of the square at every corner, outside CI
ripple-phases: all venv
	$(SIGNOFF) sim $(CONFIG) ripple --corner typical,slow_cold,fast_hot --at ripple_phase=0,1,2,3,4,5,6,7 --out build/ripple-phases

# held D_I at 20 uW against the largest time step, outside CI
timestep: all venv
	$(SIGNOFF) sim benches/timestep.toml timestep --corner typical --at tmax=20n,10n,5n --out build/timestep

tables: venv
	$(PYTHON) -m tiller.tables

clean:
	rm -rf build
