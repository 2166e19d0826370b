# bodrail: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all convert test pytest signoff pending cases clean

all: convert

# convert bench at the typical corner
convert:
	signoff sim signoff/bodrail.toml convert --corner tt --out build/convert
	@grep -hE '^(vout_v|efficiency_pct|fsw_mhz) = ' build/convert/spec/convert/tt/command.log

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
