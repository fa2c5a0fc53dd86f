SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT := $(wildcard layout/*.py)
CORE_SCHEMATIC := spice/haaxo_amplifier.spice spice/haaxo_capacitors.spice spice/haaxo_regulator.spice spice/haaxo_bias.spice spice/haaxo_core.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_027C_1v80
SLOWEST := ss_085C_1v62
CORNERS := tt_027C_1v80,ss_n40C_1v62,ss_085C_1v62,ff_085C_1v98
comma := ,
# The corner with the least phase margin in the CI run named in README.md
LEAST_MARGIN := tt_027C_1v80

.PHONY: all gds extracted picture sim test unit signoff crossings records model-parameters datasheet clean

all: build/haaxo_control.vvp

build/haaxo_control.vvp: rtl/haaxo_control.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# Core layout, and its extraction with the parallel fingers merged for the transient benches
gds: build/gds/haaxo_core.gds
extracted: build/extracted/haaxo_core_merged.spice

build/gds/haaxo_core.gds: $(LAYOUT)
	$(PYTHON_EXE) layout/haaxo_core.py

build/extracted/haaxo_core_merged.spice: build/gds/haaxo_core.gds $(CORE_SCHEMATIC) layout/merge_fingers.py
	$(SIGNOFF) extract signoff/haaxo_core.toml haaxo_core
	$(PYTHON) layout/merge_fingers.py build/extracted/haaxo_core.spice $@

picture: build/gds/haaxo_core.gds
	$(PYTHON_EXE) layout/render.py

# Whole oscillator at the typical corner, 25 MHz range, and the model at the slowest start-up
sim: all extracted
	$(SIGNOFF) sim signoff/haaxo.toml startup_tt --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haaxo.toml system_25m --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haaxo.toml model_25m --corner $(SLOWEST) --samples 0 -j 1 --out build/sim/model_25m

unit:
	$(PYTHON) -m pytest -q tests

signoff: all extracted
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Minutes of each bench's runs under build/signoff/CONFIG. signoff keeps no run time of its own, so
# a run counts from its .cmd files, written as it starts, to its newest file. With one ngspice
# thread a run and no more runs than cores, that is its CPU time.
define RUN_MINUTES
import collections, pathlib, sys
total = collections.defaultdict(list)
for stem in sys.argv[1:]:
    out = pathlib.Path("build/signoff", stem)
    for run in {command.parent for command in out.glob("**/*.log.cmd")}:
        start = min(one.stat().st_mtime for one in run.glob("*.log.cmd"))
        end = max(one.stat().st_mtime for one in run.iterdir() if one.is_file())
        total[f"{stem}:{run.parent.relative_to(out)}"].append((end - start) / 60)
print(f"{'Bench':<40} {'runs':>5} {'minutes':>8} {'longest':>8}")
for bench, minutes in sorted(total.items()):
    print(f"{bench:<40} {len(minutes):>5} {sum(minutes):>8.1f} {max(minutes):>8.1f}")
print(f"{'Total':<40} {sum(map(len, total.values())):>5} {sum(map(sum, total.values())):>8.1f}")
endef
export RUN_MINUTES

# Own tests, every configuration, then what stays open and what each bench cost
test: all extracted
	@passed=0; failed=0; start=$$(date +%s); \
	if $(PYTHON) -m pytest -q tests; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	for config in $(CONFIGS); do \
	  if $(SIGNOFF) run $$config; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	$(PYTHON) -c "$$RUN_MINUTES" $(basename $(notdir $(CONFIGS))); \
	echo "Wall time: $$(( $$(date +%s) - start )) s"; \
	echo "$$passed passed, $$failed failed"; \
	test $$failed -eq 0

# Recorded runs outside CI
CROSSINGS := ss_n40C_1v98 ff_085C_1v62 ff_n40C_1v98 ff_n40C_1v62 ss_n40C_1v62_cap_low ff_085C_1v98_cap_high
crossings: all extracted
	@failed=0; \
	for corner in $(CROSSINGS); do \
	  for bench in capacitor_cv regulator_drive squarer_drive ac_25m ac_10m amplitude_25m amplitude_10m powerup; do \
	    $(SIGNOFF) sim benches/records.toml $$bench --corner $$corner --samples 0 -j 1 --out build/records/$$bench.$$corner || failed=$$((failed + 1)); \
	  done; \
	done; \
	echo "$$failed crossing runs failed"; test $$failed -eq 0

records: all extracted
	$(SIGNOFF) sim benches/records.toml handover --corner $(SLOWEST) --at r1=180 --out build/records/handover_180
	$(SIGNOFF) sim benches/records.toml handover --corner $(SLOWEST) --at r1=240 --out build/records/handover_240
	$(SIGNOFF) sim benches/records.toml quiet_crystal --corner $(TYPICAL) --out build/records/quiet_crystal
	$(SIGNOFF) sim benches/records.toml quiet_bias --corner $(TYPICAL) --out build/records/quiet_bias
	$(SIGNOFF) sim benches/records.toml settling_25m --corner $(TYPICAL) --at drive=1.07m --samples 0 -j 1 --out build/records/settling_25m.$(TYPICAL)
	$(SIGNOFF) sim benches/records.toml settling_25m --corner $(SLOWEST) --at drive=1.28m --samples 0 -j 1 --out build/records/settling_25m.$(SLOWEST)
	$(SIGNOFF) sim benches/records.toml settling_10m --corner $(TYPICAL) --at drive=0.39m --samples 0 -j 1 --out build/records/settling_10m.$(TYPICAL)
	$(SIGNOFF) sim benches/records.toml settling_10m --corner $(SLOWEST) --at drive=0.46m --samples 0 -j 1 --out build/records/settling_10m.$(SLOWEST)
	$(SIGNOFF) sim benches/records.toml loop_step_25m --corner $(LEAST_MARGIN) --at step=1n --samples 0 -j 1 --out build/records/loop_step_25m
	$(SIGNOFF) sim benches/records.toml model_records --corner $(CORNERS) --samples 0 -j 1 --out build/records/model_records
	$(SIGNOFF) sim benches/records.toml noise_25m --corner $(TYPICAL) --samples 0 -j 1 --out build/records/noise_25m
	@for corner in $(subst $(comma), ,$(CORNERS)); do \
	  for bench in overtone_25m overtone_10m; do \
	    $(SIGNOFF) sim benches/records.toml $$bench --corner $$corner --samples 0 -j 1 --out build/records/$$bench.$$corner || exit 1; \
	  done; \
	done

# The model's parameters at the typical corner, for the logic's bench
model-parameters: all extracted
	$(SIGNOFF) sim benches/records.toml model_parameters --corner $(TYPICAL) --samples 0 -j 1 --out build/records/model_parameters

# Datasheet tables and plots, from a whole signoff run of each configuration and the records above
RUN ?= build/signoff
datasheet:
	$(PYTHON) doc/datasheet.py $(RUN)/haaxo $(RUN)/haaxo_core build/records/noise_25m \
	  $(filter-out %.log,$(wildcard build/records/model_records build/records/overtone_25m.* build/records/overtone_10m.*))

clean:
	rm -rf build spec
