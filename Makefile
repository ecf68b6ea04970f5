# akabiastree: simulation, sign-off and tests

CONFIG := signoff/akabiastree.toml
CORNER ?= tt
PYTHON ?= python3
VENV := .venv

# numpy, scipy and pytest from the Python on PATH where it has them, else
# from a virtual environment made here from requirements.txt
HAVE_PACKAGES := $(shell $(PYTHON) -c "import numpy, scipy, pytest" >/dev/null 2>&1 && echo yes)
ifeq ($(HAVE_PACKAGES),yes)
PACKAGES :=
RUN :=
else
PACKAGES := $(VENV)/installed
RUN := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"
endif

.PHONY: all sim test signoff plots headroom clean

all: test signoff

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

sim: $(PACKAGES)
	$(RUN) signoff sim $(CONFIG) power_up --corner $(CORNER)

test: $(PACKAGES)
	$(RUN) python3 -m pytest -q tests

signoff: $(PACKAGES)
	$(RUN) signoff run $(CONFIG)

clean:
	rm -rf build

plots: $(PACKAGES)
	$(RUN) signoff sim $(CONFIG) power_up --corner tt
	$(RUN) signoff sim $(CONFIG) loop --corner ff_hot
	$(RUN) signoff sim $(CONFIG) compliance --corner ss_cold_rlow
	$(RUN) python3 doc/plots.py

headroom: $(PACKAGES)
	for corner in tt ss_cold ss_cold_rlow ff_hot; do \
		$(RUN) signoff sim $(CONFIG) headroom --corner $$corner --schematic || exit 1; \
	done
