# akabiastree: simulation, sign-off and tests

CONFIG := signoff/akabiastree.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all sim test signoff crossings clean

all: test signoff

sim:
	signoff sim $(CONFIG) power_up --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
