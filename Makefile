# Tapro make targets
CONFIG ?= signoff/tapro.toml
BENCH ?= vco
CORNER ?= tt
PYTHON ?= python3
SETUP := build/.setup

.PHONY: setup test sim loop behavioural signoff datasheet layout extracted layout_plot clean

$(SETUP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(SETUP)

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# one bench at one corner, as sign-off runs it
sim: $(SETUP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# closed loop at typical, and the plot of its lock transient
loop: $(SETUP)
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/tapro.sim.loop/spec/loop/tt doc/lock_transient.png

# drawn oscillator core (tapro_ring, tapro_bands and tapro_bias), one Magic script a cell
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# layout/blocks.tcl holds procedures that the cell scripts source, and is no cell
DRAWN := $(filter-out blocks,$(basename $(notdir $(wildcard layout/*.tcl))))
# Magic leaves EXTBlock out of rppd and rhigh, and nSD out of rhigh, so the cells with resistors get them from a KLayout step
RESISTIVE := tapro_bands tapro_bias

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/blocks.tcl layout/resistor_block.py
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	$(if $(filter $*,$(RESISTIVE)),$(PYTHON_EXE) layout/resistor_block.py $@)
	test -s $@

# Magic's extraction of the drawn cells with each device's identical fingers folded into one,
# which the benches of signoff/tapro.toml simulate at about the cost of the schematics
extracted: layout
	signoff extract signoff/tapro_osc.toml $(DRAWN)
	for cell in $(DRAWN); do $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# picture of the drawn cells, with the kit's layer colours through KLayout's own Python
layout_plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout doc/layout.png

behavioural: $(SETUP)
	$(PYTHON) bench/behavioural/closed_loop.py

signoff: $(SETUP)
	signoff run $(CONFIG)

# datasheet and plots from the last whole sign-off run
datasheet: $(SETUP)
	$(PYTHON) scripts/datasheet.py build/signoff/tapro doc/datasheet.md build/signoff/tapro_osc
	$(PYTHON) scripts/plot_tuning.py build/signoff/tapro/spec/vco doc/tuning_curves.png
	$(PYTHON) scripts/plot_lock.py build/signoff/tapro/spec/loop/tt doc/lock_transient.png
	$(PYTHON) scripts/plot_phase_noise.py build/signoff/tapro/spec/model doc/phase_noise.png

clean:
	rm -rf build spec
