SIGNOFF_CONFIG := signoff/odisyn.toml
TYPICAL := tt_1v20_27c
SLOW := ss_1v14_0c
FAST := ff_1v26_85c
RAMP_RUNS := build/signoff/odisyn.sim.ramp/spec/ramp

include logic.mk

.PHONY: all build generated check-generated test ramp plot sizing headroom resetlatch latch clean

all: ramp plot

build: logic generated

generated:
	python3 spice/odisyn_core.py > spice/odisyn_core.spice
	python3 sizing/tables.py

# generated files must equal the committed ones
check-generated: generated
	git diff --exit-code -- spice/odisyn_core.spice sizing/tables

test: logic
	python3 -m pytest -q -p no:cacheprovider tests

ramp: logic
	signoff sim $(SIGNOFF_CONFIG) ramp --corner $(TYPICAL) --at range_high=0,1

plot:
	python3 tools/linearity.py inl $(RAMP_RUNS)/$(TYPICAL)_range_high_1.0/ramp_end.txt --png doc/ramp_high_tt.png
	python3 tools/linearity.py inl $(RAMP_RUNS)/$(TYPICAL)_range_high_0.0/ramp_end.txt --png doc/ramp_low_tt.png

sizing:
	python3 sizing/unit.py
	python3 sizing/montecarlo.py

headroom:
	for corner in $(SLOW) $(TYPICAL) $(FAST); do \
		signoff sim $(SIGNOFF_CONFIG) headroom --corner $$corner --schematic --samples 2 --at range_high=0,1 || exit 1; \
	done

resetlatch:
	for corner in $(SLOW) $(FAST); do \
		signoff sim $(SIGNOFF_CONFIG) resetlatch --corner $$corner --samples 0 --at range_high=1 || exit 1; \
	done

clean: logic-clean
	rm -rf build
