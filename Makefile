PYTHON ?= python3
CONFIG := signoff/dac.toml
SPEC ?= build/signoff/dac/spec
PLOT ?= build/model/spectrum.png

.PHONY: all layout views test model

all: layout
	signoff run $(CONFIG)

layout:
	$(PYTHON) -m clinch.build build

views: layout
	cp build/spice/*.spice views/

model:
	$(PYTHON) -m clinch.model $(SPEC) --plot $(PLOT)

test:
	$(PYTHON) -m pytest -q
	$(MAKE) layout
	signoff run $(CONFIG); status=$$?; printf '\nsignoff/pending\n'; cat signoff/pending; exit $$status
