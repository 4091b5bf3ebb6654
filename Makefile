PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build layout layout-png model stimulus sim test pytest signoff crossings mismatch array array-cases array-bench array-cathode eye figures circuit-eyes states clean

all: build

# BUILD
# The stimulus files are committed; a build writes them afresh and fails if the committed ones are stale.
build: layout model
	$(PYTHON) -m ricsel.prbs build/stimulus
	diff -r build/stimulus benches/stimulus
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

stimulus:
	$(PYTHON) -m ricsel.prbs benches/stimulus

# MODEL
model:
	mkdir -p build/model
	openvaf model/ricsel.va -o build/model/ricsel.osdi

# LAYOUT
# KLayout runs the script with the kit's technology folder, where the PCell library lives.
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT) -r layout/ricsel_driver.py

layout-png: layout
	$(KLAYOUT) -r layout/render.py \
		-rd gds=build/layout/ricsel_driver.gds -rd png=doc/layout.png

# MAIN JOB
# signoff sim exits non-zero when any row misses, the project's own open rows too. The log is read afterwards, so the
# command fails only when the bench could not run or a row of the specification missed.
SIM_OUT := build/sim/$(CORNER)

sim: build
	mkdir -p $(SIM_OUT)
	@echo "Running the prbs bench at $(CORNER) (signoff sim signoff/ricsel.toml prbs --corner $(CORNER))"
	signoff sim signoff/ricsel.toml prbs --corner $(CORNER) --out $(SIM_OUT) > $(SIM_OUT).log 2>&1 || true
	@cat $(SIM_OUT).log
	@$(PYTHON) -m ricsel.outcome $(SIM_OUT).log

# TESTS
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed whole when all have ended.
signoff:
	@echo "Pending items (signoff/pending):"; cat signoff/pending
	mkdir -p build/logs
	pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges, outside CI.
# The figures are copied to doc/crossings, where the note on the crossings reads them.
CROSSINGS := crossings/ricsel_crossings.toml
CROSSING_CORNERS = $(shell $(PYTHON) -c "import tomllib; print(','.join(corner['name'] for corner in tomllib.load(open('$(CROSSINGS)', 'rb'))['corner']))")
CROSSING_BENCHES := railloop anode wakeup sleep preamp
JOBS ?= 2
OUT ?= build/crossings

# A row missed at a crossing fails the target only after every figure is written.
crossings: build
	signoff validate $(CROSSINGS)
	mkdir -p $(OUT) doc/crossings
	status=0; \
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out $(OUT)/blocks > $(OUT)/blocks.log || status=1; \
	signoff sim $(CROSSINGS) prbs --corner $(CROSSING_CORNERS) --at swing=0.2,0.4 -j $(JOBS) --out $(OUT)/prbs > $(OUT)/prbs.log || status=1; \
	for part in blocks prbs; do \
		cat $(OUT)/$$part.log; \
		grep -v '^Not a sign-off' $(OUT)/$$part.log | sed 's|; see [^ ]*||' > doc/crossings/$$part.txt || status=1; \
		cp $(OUT)/$$part/spec/values.csv doc/crossings/$$part.csv || status=1; \
	done; \
	exit $$status

# MISMATCH
# match at 300 fixed-seed samples at the slowest and the fastest corner, outside CI. Each corner is a target of its
# own, so make -j 2 runs both at once; the figures are copied to doc/mismatch.
MISMATCH_CORNERS := ss_hot ff_hot
MISMATCH_SAMPLES ?= 300

mismatch: $(MISMATCH_CORNERS:%=mismatch-%)

mismatch-%: build
	mkdir -p build/mismatch doc/mismatch
	status=0; \
	signoff sim signoff/ricsel.toml match --corner $* --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch/$* > build/mismatch/$*.log || status=1; \
	cat build/mismatch/$*.log; \
	grep -v '^Not a sign-off' build/mismatch/$*.log | sed 's|; see [^ ]*||' > doc/mismatch/$*.txt || status=1; \
	cp build/mismatch/$*/spec/values.csv doc/mismatch/$*.csv || status=1; \
	exit $$status

# ARRAY
# The array's cases outside CI: the coherent pattern, the static victim and a disabled channel at the four sign-off
# corners, the array bench at the two corners that CI leaves out, and the static victim with the common cathode's
# inductance swept below the package model's 0.5 nH. Each run of the extracted array takes 12 to 30 core-minutes, so
# the three parts are targets of their own that make -j 3 runs side by side. A missed row fails a part only after
# every figure is written; the figures are copied to doc/array, where the note on the array reads them.
ARRAY := array/ricsel_array.toml
ARRAY_CASES := array_coherent array_victim array_disabled
ARRAY_CASE_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
ARRAY_BENCH_CORNERS ?= tt,ss_cold
ARRAY_CATHODE ?= 0.1n,0.2n
ARRAY_OUT ?= build/array

array: array-cases array-bench array-cathode

array-cases: ARRAY_RUN = $(ARRAY_CASES) --corner $(ARRAY_CASE_CORNERS)
array-bench: ARRAY_RUN = array --corner $(ARRAY_BENCH_CORNERS)
array-cathode: ARRAY_RUN = array_victim --corner $(ARRAY_CASE_CORNERS) --at cathode_inductance=$(ARRAY_CATHODE)

array-cases array-bench array-cathode: build
	signoff validate $(ARRAY)
	mkdir -p $(ARRAY_OUT) doc/array
	status=0; part=$(@:array-%=%); \
	signoff sim $(ARRAY) $(ARRAY_RUN) -j $(JOBS) --out $(ARRAY_OUT)/$$part > $(ARRAY_OUT)/$$part.log || status=1; \
	cat $(ARRAY_OUT)/$$part.log; \
	grep -v '^Not a sign-off' $(ARRAY_OUT)/$$part.log | sed 's|; see [^ ]*||' > doc/array/$$part.txt || status=1; \
	cp $(ARRAY_OUT)/$$part/spec/values.csv doc/array/$$part.csv || status=1; \
	exit $$status

# EYE
# The model alone on a whole PRBS15 and on the wake-up bench at tt, outside CI. Its parameters come from the model
# bench at tt, which also runs the whole circuit on the match pattern. The two pictures are written to doc/.
EYE_FIT := build/eye/fit

eye: build
	signoff sim signoff/ricsel.toml model --corner tt --out $(EYE_FIT)
	$(PYTHON) -m ricsel.eye $(EYE_FIT)/spec/model/tt build/eye/model doc

# AWAKE STATES
# The pattern benches start awake from nodesets of the settled macro at tt. A change of the circuit's nets calls for
# make states, and a test fails while a nodeset names a net that the schematics no longer have.
states: build
	signoff sim states/ricsel_states.toml state --corner tt --out build/states

# DATASHEET PICTURES
# The transistor eyes come from the prbs bench at tt and ss_hot, with the driver extracted, at 400 mVppd. The bench
# misses open rows of the project's own, so a missing waveform, not its exit status, fails the picture.
figures: eye layout-png circuit-eyes

circuit-eyes: build
	signoff sim signoff/ricsel.toml prbs --corner tt,ss_hot -j 2 --out build/figures > build/figures.log 2>&1 || true
	cat build/figures.log
	for corner in tt ss_hot; do \
		$(PYTHON) -m ricsel.circuit_eye build/figures/spec/prbs/$$corner/prbs_wave.txt benches/stimulus/prbs.inc doc/eye_$$corner.png --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
