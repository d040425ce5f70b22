# Thoramp build and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/thoramp.toml
PYTHON ?= python3

.PHONY: all setup convert test pytest signoff clean

all: seq

-include flow/seq.mk
-include flow/records.mk
-include flow/layout.mk

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# one whole-column conversion at the typical corner
convert: seq
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
