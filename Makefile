# Geldub: regulated switched-capacitor doubler on IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all top sim test unit signoff pending clean

all: top

# The top level is typed out by a script
top: spice/geldub.spice

spice/geldub.spice: spice/make_top.py
	$(PYTHON) spice/make_top.py > $@

# The doubler at typical, with its figures
sim: top
	$(SIGNOFF) sim signoff/geldub.toml load --corner tt

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

# Every configuration, whole; SIGNOFF FAIL stops here
signoff: top pending
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build
