# akabiastree: simulation, sign-off and tests

CONFIG := signoff/akabiastree.toml
LEAVES := akb_mirror akb_opamp akb_rtrim akb_bias akb_follower akb_enable
GDS := $(LEAVES:%=build/layout/%.gds)
CORNER ?= tt
PYTHON ?= python3
# a Python with the klayout module, for the picture of the drawn mirror
PYTHON_EXE ?= python3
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

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all sim test signoff model plots headroom crossings montecarlo edges layout logic flow clean

all: test signoff

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

sim: $(PACKAGES) $(GDS) build/logic/akb_trim.spice
	$(RUN) signoff sim $(CONFIG) power_up --corner $(CORNER)

model: $(PACKAGES) $(GDS) build/logic/akb_trim.spice
	$(RUN) signoff sim $(CONFIG) model --corner $(CORNER) -j 1

test: $(PACKAGES)
	$(RUN) python3 -m pytest -q tests

signoff: $(PACKAGES) $(GDS) build/logic/akb_trim.spice
	$(RUN) signoff run $(CONFIG)

clean:
	rm -rf build

# The drawn leaves, which every simulation of the whole IP reads. Magic exits
# 0 even when a script stops on an error, so the GDS is removed first and
# looked for afterwards. `make layout` always draws every leaf again.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/%.gds: layout/%.tcl layout/common.tcl
	rm -f $@
	mkdir -p $(dir $@)
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

layout:
	rm -f $(GDS)
	$(MAKE) $(GDS)

# The trim register's Icarus benches, and the SPICE of the flow's routed netlist.
# The routed netlist orders its ports by itself, so the subcircuit's order is
# given here.
logic:
	$(PYTHON) logic/run_benches.py

TRIM_PORTS := CLK RST_N EN LOAD $(foreach bit,0 1 2 3,CODE$(bit)) \
	$(foreach bit,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,SEL$(bit))

build/logic/akb_trim.spice: build/logic/akb_trim.v logic/netlist2spice.py
	$(PYTHON) logic/netlist2spice.py $< $@ --top akb_trim --ports "$(TRIM_PORTS)"

# The trim register through the stock OpenROAD flow (logic/flow.py), which
# starts every run afresh. The IP's gate netlist is the flow's routed one,
# which logic/flow.py copies to build/logic/akb_trim.v.
TRIM_SOURCES := logic/akb_trim.sv logic/flow.py logic/flow/config.mk \
	logic/flow/constraint.sdc logic/flow/tie_padding.tcl logic/flow/clock_gate.tcl
TRIM_GDS := build/logic/flow/results/sky130hd/akb_trim/base/6_final.gds

flow:
	python3 logic/flow.py

build/logic/akb_trim.v $(TRIM_GDS) &: $(TRIM_SOURCES)
	python3 logic/flow.py

plots: $(PACKAGES) $(GDS) $(TRIM_GDS) build/logic/akb_trim.spice
	$(RUN) signoff sim $(CONFIG) power_up --corner tt
	$(RUN) signoff sim $(CONFIG) loop --corner fs_hot_lowv
	$(RUN) signoff sim $(CONFIG) compliance --corner ss_cold_rlow
	$(RUN) signoff sim $(CONFIG) enable --corner ss_cold
	$(RUN) signoff sim $(CONFIG) lanes --corner tt
	# psrr misses its pending rows at ss_cold, so its exit status is not the
	# plot's; doc/plots.py fails if the run left no table
	-$(RUN) signoff sim $(CONFIG) psrr --corner ss_cold
	$(RUN) signoff sim $(CONFIG) model --corner tt -j 1
	$(RUN) signoff sim $(CONFIG) trim -j 5
	$(RUN) python3 doc/plots.py
	$(RUN) python3 doc/plot_noise.py build/signoff/akabiastree.sim.model/spec/model/tt/output_noise.txt \
		doc/noise_tt.png --corner tt
	for cell in akb_mirror akb_opamp akb_rtrim; do $(PYTHON_EXE) doc/plot_layout.py $$cell || exit 1; done
	$(PYTHON_EXE) doc/plot_trim_layout.py

headroom: $(PACKAGES)
	for corner in tt ss_cold ss_cold_rlow ff_hot fs_hot_lowv; do \
		$(RUN) signoff sim $(CONFIG) headroom --corner $$corner --schematic \
			--out build/headroom/$$corner || exit 1; \
	done
	$(RUN) python3 doc/tables.py headroom > build/headroom/table.rst

# Crossings outside CI, nominal, on the extracted leaves: the whole IP's
# benches and each drawn leaf's own, JOBS crossings at a time, each run on one
# thread in a folder of its own. Every run goes on after a failure, and the
# table counts a run that did not finish as a failure. BENCHES runs some of
# the benches alone (BENCHES="clock trim_reset").
JOBS ?= 6

crossings: $(PACKAGES) $(GDS) build/logic/akb_trim.spice
	rm -rf build/crossings
	$(RUN) python3 crossings/table.py --corners | tr ' ' '\n' | $(RUN) xargs -P $(JOBS) -I CORNER sh crossings/run.sh CORNER $(BENCHES)
	$(RUN) python3 crossings/table.py $(BENCHES)

# Long Monte Carlo outside CI: the model with a million draws at every corner,
# and 300 transistor samples of the dc bench at every corner. Every run goes
# on after a failure; the table script fails on any that did not finish.
# MIRROR=schematic runs the mirror from its schematic instead of its layout.
MONTECARLO_CONFIG := montecarlo/akabiastree_montecarlo.toml
MONTECARLO_JOBS ?= 3
MIRROR ?= extracted
ifeq ($(MIRROR),schematic)
MONTECARLO_VIEW := --schematic
MONTECARLO_GDS :=
else ifeq ($(MIRROR),extracted)
MONTECARLO_VIEW :=
MONTECARLO_GDS := $(GDS)
else
$(error MIRROR is extracted or schematic, not $(MIRROR))
endif

montecarlo: $(PACKAGES) $(MONTECARLO_GDS)
	rm -rf build/montecarlo
	mkdir -p build/montecarlo
	for corner in tt ss_cold ss_cold_rlow ff_hot fs_hot_lowv; do \
		$(RUN) signoff sim $(MONTECARLO_CONFIG) model_long --corner $$corner -j 1 $(MONTECARLO_VIEW) \
			--out build/montecarlo/model/$$corner > build/montecarlo/model_$$corner.log 2>&1; \
		echo $$? > build/montecarlo/model_$$corner.rc; \
	done
	for corner in tt ss_cold ss_cold_rlow ff_hot fs_hot_lowv; do \
		$(RUN) signoff sim $(CONFIG) dc --corner $$corner --samples 300 -j $(MONTECARLO_JOBS) \
			$(MONTECARLO_VIEW) --out build/montecarlo/dc_$$corner > build/montecarlo/dc_$$corner.log 2>&1; \
		echo $$? > build/montecarlo/dc_$$corner.rc; \
	done
	$(RUN) python3 montecarlo/compare.py

# The trim register alone with ever slower CLK edges, outside CI, at every
# locked corner. Every corner goes on after a failure; the table fails on any
# run that did not finish.
EDGES_CORNERS := tt ss_cold ss_cold_rlow ff_hot fs_hot_lowv

edges: $(PACKAGES) build/logic/akb_trim.spice
	rm -rf build/edges
	mkdir -p build/edges
	for corner in $(EDGES_CORNERS); do \
		$(RUN) signoff sim logic/edges.toml edges --corner $$corner --out build/edges/$$corner -j 1 \
			> build/edges/$$corner.log 2>&1; \
		echo $$? > build/edges/$$corner.rc; \
	done
	$(RUN) python3 benches/edges_table.py build/edges $(EDGES_CORNERS)
