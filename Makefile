# Geldub: regulated switched-capacitor doubler on IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all top sim test unit signoff pending heavy whole clean

all: top

# The top level is typed out by a script
top: spice/geldub.spice

spice/geldub.spice: spice/make_top.py
	$(PYTHON) spice/make_top.py > $@

# The doubler at typical, with its figures
# Without --at the load bench would also run the 125 C crossing of its own row
sim: top
	$(SIGNOFF) sim signoff/geldub.toml load --corner tt --at temp=27

# Whole-circuit benches at every corner, one run a core, outside sign-off, with
# the budgets of signoff/whole, so that the runs CI ends by their budget run whole
WHOLE_CONFIG := signoff/whole/geldub.toml
HEAVY ?= load idle step ramp restep en_toggle
CORNERS ?= tt slow_cold fast_hot
JOBS ?= 8

heavy: top
	@mkdir -p build
	@for bench in $(HEAVY); do for corner in $(CORNERS); do echo $$bench $$corner; done; done | \
		xargs -P $(JOBS) -n 2 sh -c '$(SIGNOFF) sim $(WHOLE_CONFIG) $$0 --corner $$1 --out build/heavy/$$0-$$1 > build/heavy-$$0-$$1.log 2>&1; tail -n 3 build/heavy-$$0-$$1.log'

# The step bench at every corner and the load run at slow devices and 125 C,
# which CI ends by their budget (hours, one run a core)
whole: top
	$(SIGNOFF) sim $(WHOLE_CONFIG) step load_hot -j 4 --out build/whole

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
