# Tapro make targets
CONFIG ?= signoff/tapro.toml
BENCH ?= vco
CORNER ?= tt
PYTHON ?= python3
SETUP := build/.setup

.PHONY: setup test sim loop behavioural signoff datasheet clean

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

behavioural: $(SETUP)
	$(PYTHON) bench/behavioural/closed_loop.py

signoff: $(SETUP)
	signoff run $(CONFIG)

# datasheet and plots from the last whole sign-off run
datasheet: $(SETUP)
	$(PYTHON) scripts/datasheet.py build/signoff/tapro doc/datasheet.md
	$(PYTHON) scripts/plot_tuning.py build/signoff/tapro/spec/vco doc/tuning_curves.png
	$(PYTHON) scripts/plot_lock.py build/signoff/tapro/spec/loop/tt doc/lock_transient.png
	$(PYTHON) scripts/plot_phase_noise.py build/signoff/tapro/spec/model doc/phase_noise.png

clean:
	rm -rf build spec
