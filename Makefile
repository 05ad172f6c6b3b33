# duitune_lc_pll

SHELL := /bin/bash
PYTHON ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/pll.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup gds pex layout-plot test check lock osc start crossings pump-groups \
	pump-slow-samples buffer-study datasheet doc-plots flow flow-reset clean

# install the Python packages into a project venv
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# the drawn block from its script, and its picture
gds:
	klayout -zz -r layout/tank_tuning.py -rd out=build/gds/tank_tuning.gds

# Magic's extraction of the drawn block, each transistor's fingers joined into one device again
pex: gds
	signoff extract signoff/tank_tuning.toml tank_tuning -D extracted= --out build/signoff/pex
	python3 layout/merge_fingers.py build/extracted/tank_tuning.spice build/pex/tank_tuning.spice

layout-plot: gds
	klayout -zz -r layout/tank_tuning.py -rd out=build/gds/tank_tuning.gds -rd png=doc/layout.png

# signoff starts a specification's runs in the order of its rows, which puts the loop bench, the
# longest chain, behind the pump samples (90 of them, 30 at each corner). With a job for every bench,
# corner and sample they all start at once, and the benches' ngspice runs then wait in
# benches/spice.py for a real core, the loop and model benches' first. At 64 jobs the loop bench
# waited behind the samples.
signoff-pll: SIGNOFF_FLAGS := -j 256

# measurement tests, then the whole sign-off of every configuration, side by side so that the
# drawn block's checks fill the cores that the PLL's last benches leave idle
test: setup pex
	mkdir -p build/ci
	start=$$(date +%s); python3 -m pytest -q tests; status=$$?; \
	echo "tests: $$(( $$(date +%s) - start )) s" > build/ci/tests.time; exit $$status
	$(MAKE) --no-print-directory --output-sync=target -k -j $(words $(CONFIGS)) \
	  $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

# one configuration's whole sign-off, with its wall time
signoff-%:
	mkdir -p build/ci
	set -o pipefail; start=$$(date +%s); signoff run $(SIGNOFF_FLAGS) signoff/$*.toml 2>&1 | tee build/ci/$*.log; \
	status=$$?; \
	echo "$*: $$(( $$(date +%s) - start )) s, exit $$status" > build/ci/$*.time; exit $$status

check: setup
	python3 -m pytest -q tests

# transistor loop at typ and its plot, on every core, with the bench's progress as it runs. The
# plot goes into build/plots, since the documents' plots come from a named CI run (make doc-plots).
CORES ?= $(shell nproc)
LOCK_RUN := build/signoff/pll.sim.loop
# signoff sim exits 1 for a missed row as for a failed run. So pass its exit code to
# sim_verdict.py, which prints every row and fails only when a run gave no value or signoff stopped.
# A row that the pending list gives as not built has no bench yet, and fails nothing.
lock: setup pex
	rm -rf $(LOCK_RUN)
	PLL_WORKERS=$(CORES) signoff sim -j $(CORES) $(CONFIG) loop --corner typ --out $(LOCK_RUN) & \
	sim=$$!; log=$(LOCK_RUN)/spec/loop/typ/command.log; \
	while [ ! -f $$log ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	[ -f $$log ] && tail -n +1 --pid=$$sim -f $$log >&2; \
	wait $$sim; status=$$?; \
	python3 benches/sim_verdict.py $(LOCK_RUN) $$status signoff/pending signoff/pll.limits.toml
	python3 doc/plots.py lock $(LOCK_RUN)/spec/loop/typ build/plots/lock_transient.png

osc: setup pex
	signoff sim $(CONFIG) osc --corner typ
	python3 doc/plots.py tuning build/signoff/pll.sim.osc/spec/osc/typ build/plots/tuning_curves.png

start: setup pex
	signoff sim $(CONFIG) start --corner slow --at temp=-40

# each block's shortest bench at the crossings, outside CI (osc on bands 0, 16 and 31)
CROSSING_BENCHES := start pump divider buffer cal model loop
crossings: setup pex
	status=0; \
	for bench in osc $(CROSSING_BENCHES); do \
	  OSC_BANDS=0,16,31 signoff sim $(CONFIG) $$bench --corner slow --at temp=-40 --samples 0 \
	    --out build/signoff/crossing_cold_$$bench || status=1; \
	  OSC_BANDS=0,16,31 signoff sim $(CONFIG) $$bench --corner fast --at temp=125 --at vdd=1.14 --samples 0 \
	    --out build/signoff/crossing_hot_$$bench || status=1; \
	done; exit $$status

# static phase allocation, 30 seeds at typ with mismatch on one device group at a time, and each
# group's spread by point
PUMP_GROUPS := detector_flops detector_outputs drivers_rails sources sinks_switches replica rest
pump-groups: setup
	mkdir -p build/pump
	status=0; for group in $(PUMP_GROUPS); do \
	  echo "pump-groups: $$group"; \
	  PUMP_MISMATCH_GROUP=$$group signoff sim $(CONFIG) pump --corner typ --samples 30 \
	    --out build/signoff/pump_group_$$group > build/pump/group_$$group.log 2>&1 || status=1; \
	done; \
	python3 benches/pump_spread.py \
	  $(foreach group,$(PUMP_GROUPS),$(group)=build/signoff/pump_group_$(group)) \
	  | tee build/pump/groups.txt || status=1; exit $$status

# the same 30 seeds at slow and at slow with -40 C
pump-slow-samples: setup
	mkdir -p build/pump
	status=0; \
	signoff sim $(CONFIG) pump --corner slow --samples 30 --out build/signoff/pump_samples_slow \
	  > build/pump/samples_slow.log 2>&1 || status=1; \
	signoff sim $(CONFIG) pump --corner slow --at temp=-40 --samples 30 \
	  --out build/signoff/pump_samples_slow_cold > build/pump/samples_slow_cold.log 2>&1 || status=1; \
	grep -h "mismatch:" build/pump/samples_slow.log build/pump/samples_slow_cold.log; \
	python3 benches/pump_spread.py slow=build/signoff/pump_samples_slow \
	  slow_cold=build/signoff/pump_samples_slow_cold | tee build/pump/samples.txt || status=1; \
	exit $$status

# buffer front ends and chains on the tank's own waveform at slow, slow with -40 C and typ
buffer-study: setup pex
	mkdir -p build/buffer
	status=0; \
	BUFFER_STUDY=1 signoff sim $(CONFIG) buffer --corner slow --samples 0 \
	  --out build/signoff/buffer_study_slow > build/buffer/study_slow.log 2>&1 || status=1; \
	BUFFER_STUDY=1 signoff sim $(CONFIG) buffer --corner slow --at temp=-40 --samples 0 \
	  --out build/signoff/buffer_study_slow_cold > build/buffer/study_slow_cold.log 2>&1 || status=1; \
	BUFFER_STUDY=1 signoff sim $(CONFIG) buffer --corner typ --samples 0 \
	  --out build/signoff/buffer_study_typ > build/buffer/study_typ.log 2>&1 || status=1; \
	grep -h "buffer study\|= " build/signoff/buffer_study_*/spec/buffer/*/command.log \
	  | tee build/buffer/study.txt || status=1; exit $$status

# the controller through the stock OpenROAD flow alone, as the flow bench runs it in CI
flow: setup
	python3 flow/run.py

# the logic bench's reset test on the flow's final netlist, gate level on Icarus, outside CI
FLOW_NETLIST := build/flow/results/ihp-sg13g2/pll_controller/base/6_final.v
flow-reset: setup
	status=0; \
	python3 tb/run.py reset --plant tests/cases/plant_typ.json --netlist $(FLOW_NETLIST) \
	  --result build/flow_reset/reset.json || status=$$?; \
	python3 -c 'import json; result = json.load(open("build/flow_reset/reset.json")); \
	  print("reset_unknowns =", result["reset_unknowns"], result["unknown_bits"])' || status=1; \
	exit $$status

# datasheet rows from the last whole sign-off run, named by RUN
datasheet: setup
	python3 doc/datasheet.py "$(RUN)"

# the documents' lock transient, tuning and phase noise plots from a whole sign-off run's folder,
# named by RUN (build/signoff/pll of a CI run)
doc-plots: setup
	python3 doc/plots.py lock "$(RUN)/spec/loop/typ" doc/lock_transient.png
	python3 doc/plots.py tuning "$(RUN)/spec/osc/typ" doc/tuning_curves.png
	python3 doc/phase_noise.py "$(RUN)/spec/model/typ/model/phase_noise_n25.csv" --out doc/phase_noise.png

clean:
	rm -rf build
