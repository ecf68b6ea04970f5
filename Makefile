# akabiastree: simulation, sign-off and tests

CONFIG := signoff/akabiastree.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all sim test signoff plots headroom crossings clean

all: test signoff

sim:
	signoff sim $(CONFIG) power_up --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

plots:
	signoff sim $(CONFIG) power_up --corner tt
	signoff sim $(CONFIG) loop --corner ff_hot
	signoff sim $(CONFIG) compliance --corner ss_cold_rlow
	$(PYTHON) doc/plots.py

headroom:
	for corner in tt ss_cold ss_cold_rlow ff_hot fs_hot_lowv; do \
		signoff sim $(CONFIG) headroom --corner $$corner --schematic || exit 1; \
	done

# Crossings outside CI, nominal, schematic. Every run goes on after a failure,
# and the table counts a run that did not finish as a failure.
CROSSINGS_CONFIG := crossings/akabiastree_crossings.toml

crossings:
	rm -rf build/crossings
	for corner in $$($(PYTHON) crossings/table.py --corners); do \
		mkdir -p build/crossings/$$corner; \
		for bench in dc loop compliance headroom; do \
			signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --schematic --samples 0 -j 1 \
				--out build/crossings/$$corner/$$bench > build/crossings/$$corner/$$bench.log 2>&1; \
			echo $$? > build/crossings/$$corner/$$bench.rc; \
		done; \
	done
	$(PYTHON) crossings/table.py
