# iron-vane builds and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all modulator test pytest signoff loop pending levels function-long

all: test

# whole modulator at typ
modulator:
	$(SIGNOFF) sim signoff/adc.toml function --corner typ

# loop coefficients
loop:
	$(PYTHON) -m scripts.loop_coefficients

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending (open rows, printed as unmet)"
	@cat signoff/pending

test: pytest pending signoff

# level netlists, generated
levels:
	$(PYTHON) scripts/make_levels.py

# whole modulator, 256-clock record, outside CI
function-long:
	$(SIGNOFF) sim signoff/adc.toml function_long --corner typ
