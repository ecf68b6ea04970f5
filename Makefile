# akabiastree: simulation, sign-off and tests

CONFIG := signoff/akabiastree.toml
CORNER ?= tt
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all sim test signoff plots headroom layout clean

all: test signoff

sim:
	signoff sim $(CONFIG) power_up --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# Magic exits 0 even when the script stops on an error, so the GDS is
# removed first and looked for afterwards.
layout:
	rm -f build/layout/akb_mirror.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/akb_mirror.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s build/layout/akb_mirror.gds || { tail -20 build/layout/magic.log; exit 1; }

plots:
	signoff sim $(CONFIG) power_up --corner tt
	signoff sim $(CONFIG) loop --corner ff_hot
	signoff sim $(CONFIG) compliance --corner ss_cold_rlow
	$(PYTHON) doc/plots.py

headroom:
	for corner in tt ss_cold ss_cold_rlow ff_hot; do \
		signoff sim $(CONFIG) headroom --corner $$corner --schematic || exit 1; \
	done
