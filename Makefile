SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/pyro.toml
PULSE_RUN := build/signoff/pyro.sim.pulse/spec/pulse/tt
CROSSING_BENCHES := ac thd pulse stability startup isolation overload noise cellstep

.PHONY: sim test pytest venv crossings gmid clean

# Project packages live in a virtual environment, because the distribution's Python may refuse pip.
venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Main job: the pulse bench at typical, its figures and the datasheet's pulse plot.
sim: venv
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt --out build/signoff/pyro.sim.pulse
	$(PYTHON) tools/plot_pulse.py $(PULSE_RUN)/pulse.data doc/img/pulse.png

pytest: venv
	$(PYTHON) -m pytest -q tests

# Sign-off. The pending list is printed before signoff's verdict, which stays the last line.
test: pytest
	@$(SIGNOFF) run $(CONFIG) > build/signoff.log 2>&1; status=$$?; \
	head -n -1 build/signoff.log; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	tail -n 1 build/signoff.log; \
	exit $$status

# Shortest benches once at every crossing of the ranges, outside CI.
crossings: venv
	$(SIGNOFF) sim signoff/crossings.toml $(CROSSING_BENCHES) --out build/crossings --samples 0 -j $$(nproc) \
	  --corner $$($(PYTHON) tools/crossings.py corners signoff/crossings.toml) > build/crossings.log 2>&1; cat build/crossings.log
	$(PYTHON) tools/crossings.py table build/crossings.log signoff/crossings.toml \
	  --command "make crossings" > doc/crossings.md

gmid: venv
	$(PYTHON) tools/gmid.py --plot doc/img/gmid.png

clean:
	rm -rf build
