PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build layout layout-png stimulus sim test pytest signoff clean

all: build

# BUILD
# The stimulus files are committed; a build writes them afresh and fails if the committed ones are stale.
build: layout
	$(PYTHON) -m ricsel.prbs build/stimulus
	diff -r build/stimulus benches/stimulus
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

stimulus:
	$(PYTHON) -m ricsel.prbs benches/stimulus

# MAIN JOB
sim: build
	signoff sim signoff/ricsel.toml prbs --corner $(CORNER)

# TESTS
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Pending items (signoff/pending):"; cat signoff/pending
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# LAYOUT
# KLayout runs the script with the kit's technology folder, where the PCell library lives.
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT) -r layout/ricsel_driver.py

layout-png: layout
	$(KLAYOUT) -r layout/render.py \
		-rd gds=build/layout/ricsel_driver.gds -rd png=doc/layout.png
