# akabiastree: simulation, sign-off and tests

CONFIG := signoff/akabiastree.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all sim test signoff plots headroom clean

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
	for corner in tt ss_cold ss_cold_rlow ff_hot; do \
		signoff sim $(CONFIG) headroom --corner $$corner --schematic || exit 1; \
	done
