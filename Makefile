# TICAL build, sizing and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
# signoff shares its cores among the planted faults, and the LO fault reruns the receiver bench at five
# corners, so make check asks for enough that each fault runs its corners at once
SIGNOFF_JOBS ?= 25
# runs side by side in the records and the crossings, outside CI; lower them to run both at once
RECORD_JOBS ?= 6
CROSSINGS_JOBS ?= 6
CONFIG := signoff/tical.toml
BENCHES := ac noise loop psr tran startup startup_slow step fullscale codechange off wakeup rx rx_loop rx_noise rx_bias rx_guard rx_startup rx_off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PY_PACKAGES := numpy scipy gdstk matplotlib pytest
MODEL := build/model/tical.osdi

.PHONY: all setup tools fit size size-core technique pair core feedback extract model model-gm1 im3-record rx-record datasheet typical crossings test check pending clean

all: size typical

# set-up and tool checks
setup: build/.setup

build/.setup:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PY_PACKAGES)
	@touch $@

tools:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: no kit at $$PDK_ROOT/sky130A"; exit 1; }
	@for tool in ngspice magic openvaf $(SIGNOFF) $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; \
	done

# layout-aware device model and pair sizing
fit: setup tools
	$(PYTHON) -m flow.fit

size: fit
	$(PYTHON) -m flow.size

# the same search with the fitted extrinsic terms and Rg set to zero
size-core: fit
	$(PYTHON) -m flow.size --layout off --out build/size_core

# copy a fresh sizing into the committed cell
pair: size
	cp build/size/tical_pair.spice cells/tical_pair.spice

# drawing of the op-amp and CMFB into build/gds/tical_core.gds
core: setup tools
	$(PYTHON) -m flow.core

# drawing of the switched feedback networks into build/gds/tical_feedback.gds
feedback: setup tools
	$(PYTHON) -m flow.feedback

# Magic's extraction of the core and of the feedback networks as signoff makes them, with each
# transistor's fingers merged for simulation
extract: core feedback
	$(SIGNOFF) extract -D merged= signoff/tical_core.toml tical_core
	$(PYTHON) -m flow.merge
	$(SIGNOFF) extract -D merged_feedback= signoff/tical_feedback.toml tical_feedback
	$(PYTHON) -m flow.merge --source build/extracted/tical_feedback.spice --merged build/extracted/tical_feedback_merged.spice

# behavioural op-amp for ngspice, fitted per corner by the model bench
model: tools $(MODEL)

$(MODEL): model/tical.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# both pairs drawn, extracted and simulated side by side, outside CI
technique: size size-core extract
	$(PYTHON) -m flow.technique

# the model's fitted gm1 against the sizing's, at the corner where make size holds gm1
model-gm1: model
	$(SIGNOFF) sim $(CONFIG) model --corner ss_hot --out build/model_gm1
	$(PYTHON) -m flow.model_gm1 build/model_gm1/spec/model/ss_hot/fit.json build/size/prediction.json ss_hot

# IM3 of the fitted model against blocker level at every corner, outside CI
im3-record: setup tools extract model
	$(SIGNOFF) sim $(CONFIG) model --out build/records/model -j 5
	$(PYTHON) benches/im3_record.py build/records/model/spec/model doc/im3_record.csv

# Receiver records at transistor level, outside CI: the power-up and en sequences at tt, ss_cold and
# fs_hot, blockers at every corner, image rejection over ten mismatch samples at tt and full scale at
# ss_hot and ss_cold. The CSV files are written even when runs or limits fail, and the target's status
# says so after.
rx-record: setup tools extract
	@$(SIGNOFF) sim benches/rx_records.toml rx_sequence rx_blockers rx_fullscale rx_image -j $(RECORD_JOBS) --out build/records/rx; \
	  status=$$?; echo; \
	  $(PYTHON) benches/rx_record.py build/records/rx doc || status=1; \
	  exit $$status

# datasheet and its plots from the last signoff runs of $(CONFIG) and of the core's and feedback networks'
# own configurations, make size's prediction, the last make crossings run and the IM3 and technique records
datasheet: setup
	$(PYTHON) -m flow.datasheet

# every bench once at typical, then the table of figures
typical: setup tools extract
	@rm -f build/typical.log
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt | tee -a build/typical.log || exit 1; \
	done
	@echo; echo "figures at tt (extracted core and feedback networks):"; grep -E '^[a-z_]+ tt' build/typical.log

# each block's shortest benches once at the crossings, outside CI. signoff sim exits non-zero when a
# row misses there too, so the table is shown first and its status returned after.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' benches/crossings.toml | paste -sd, -)

crossings: setup tools extract
	@rm -rf build/crossings
	@$(SIGNOFF) sim benches/crossings.toml ac loop startup step fullscale off wakeup rx rx_loop rx_bias rx_guard rx_startup --corner $(CROSSINGS) -j $(CROSSINGS_JOBS) --out build/crossings; \
	  status=$$?; echo; \
	  cat build/crossings/spec/table.md || status=1; \
	  exit $$status

test: fit
	$(PYTHON) -m pytest -q tests

# The tests and the three configurations run side by side, and each log is shown after.
check: fit size extract feedback model
	@rm -rf build/check && mkdir -p build/check
	@( $(PYTHON) -m pytest -q tests > build/check/tests.log 2>&1; echo $$? > build/check/tests.status ) & \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; \
	wait; status=0; \
	echo "== tests"; cat build/check/tests.log; \
	test "$$(cat build/check/tests.status 2>/dev/null)" = 0 || status=1; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/check/$$name.log; \
	  test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
