SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_027C_1v80

.PHONY: all sim test unit signoff crossings records clean

all: build/haaxo_control.vvp

build/haaxo_control.vvp: rtl/haaxo_control.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# Whole oscillator at the typical corner, 25 MHz range
sim: all
	$(SIGNOFF) sim signoff/haaxo.toml startup_tt --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haaxo.toml system_25m --corner $(TYPICAL)

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Own tests, every configuration, then what stays open
test: all
	@passed=0; failed=0; start=$$(date +%s); \
	if $(PYTHON) -m pytest -q tests; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	for config in $(CONFIGS); do \
	  if $(SIGNOFF) run $$config; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	echo "Wall time: $$(( $$(date +%s) - start )) s"; \
	echo "$$passed passed, $$failed failed"; \
	test $$failed -eq 0

# Recorded runs outside CI
CROSSINGS := ss_n40C_1v98 ff_085C_1v62 ff_n40C_1v98 ss_n40C_1v62_cap_low ff_085C_1v98_cap_high
crossings: all
	for corner in $(CROSSINGS); do \
	  for bench in capacitor_cv regulator_drive squarer_drive ac_25m powerup; do \
	    $(SIGNOFF) sim benches/records.toml $$bench --corner $$corner --samples 0 --out build/records/$$bench.$$corner || exit 1; \
	  done; \
	done

records: all
	$(SIGNOFF) sim benches/records.toml handover --corner ss_085C_1v62 --at r1=180
	$(SIGNOFF) sim benches/records.toml handover --corner ss_085C_1v62 --at r1=240
	$(SIGNOFF) sim benches/records.toml quiet_crystal --corner $(TYPICAL)
	$(SIGNOFF) sim benches/records.toml quiet_bias --corner $(TYPICAL)

clean:
	rm -rf build spec
