PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= sp
CORNER ?= tt

.PHONY: all build test signoff check pending sim clean

all: build

build:
	$(PYTHON) -m compileall -q meisink
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: build test signoff pending

sim:
	signoff sim signoff/meisink.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
