PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= sp
CORNER ?= tt
BENCHES := sp noise stab power pd wake startup tone twotone

.PHONY: all build test signoff check pending sim typical clean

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

check:
	@for step in build test pending signoff; do \
	  start=$$(date +%s); \
	  echo "== make $$step"; \
	  $(MAKE) --no-print-directory $$step || exit 1; \
	  echo "== make $$step took $$(( $$(date +%s) - start )) s"; \
	done

typical: build
	for bench in $(BENCHES); do signoff sim signoff/meisink.toml $$bench --corner tt || exit 1; done

sim:
	signoff sim signoff/meisink.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
