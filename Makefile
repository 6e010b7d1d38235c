PYTHON ?= python3
CONFIG := signoff/dac.toml

.PHONY: all layout views test

all: layout
	signoff run $(CONFIG)

layout:
	$(PYTHON) -m clinch.build build

views: layout
	cp build/spice/*.spice views/

test:
	$(PYTHON) -m pytest -q
	$(MAKE) layout
	signoff run $(CONFIG); status=$$?; printf '\nsignoff/pending\n'; cat signoff/pending; exit $$status
