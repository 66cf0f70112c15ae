VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= sp
CORNER ?= tt
BENCHES := sp noise stab power pd wake startup tone twotone stage model
GDS := build/gds/lna_core.gds
OSDI := build/model/meisink.osdi
RUN ?= build/signoff/meisink

# the drawing runs under a Python that carries the klayout module, not the venv's
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/usr/bin/python3)

# every target runs with the project's own Python, so the benches' post
# scripts find scikit-rf on a fresh machine as well as in CI
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all build layout model plots views test signoff check pending sim typical crossings clean

all: build

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build: $(VENV)/installed layout model
	$(PYTHON) -m compileall -q meisink
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

layout: $(GDS)

model: $(OSDI)

$(OSDI): model/meisink.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

$(GDS): layout/draw_core.py
	@$(KLAYOUT_PYTHON) -c "import klayout.db" || { echo "$(KLAYOUT_PYTHON) has no klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) layout/draw_core.py $@

# plots and views read a whole sign-off run, RUN, and never start one
plots: $(VENV)/installed doc/lna_core_layout.png
	$(PYTHON) doc/plots.py $(RUN)

views: $(VENV)/installed
	$(PYTHON) doc/views.py $(RUN)

doc/lna_core_layout.png: layout/plot_core.py $(GDS)
	$(KLAYOUT_PYTHON) layout/plot_core.py $(GDS) $@

test: $(VENV)/installed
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

# every bench runs and prints its figures. A bench passes when its run ends
# cleanly or misses only rows that stand on signoff/pending; the target fails
# at the end, naming the benches, if any other row missed or a bench failed.
typical: build
	@mkdir -p build/typical; failed=""; pending=""; \
	for bench in $(BENCHES); do \
	  log=build/typical/$$bench.log; \
	  signoff sim signoff/meisink.toml $$bench --corner tt > $$log 2>&1; status=$$?; \
	  cat $$log; \
	  [ $$status -eq 0 ] && continue; \
	  missed=$$(sed -n 's/^row \([^,]*\), missed .*/\1/p' $$log); \
	  listed=yes; \
	  for row in $$missed; do \
	    grep -q "^meisink:spec:$$row[[:space:]]" signoff/pending || listed=no; \
	  done; \
	  if [ -n "$$missed" ] && [ $$listed = yes ] && ! grep -q ', not measured' $$log; then \
	    pending="$$pending $$(echo $$missed)"; \
	  else \
	    failed="$$failed $$bench"; \
	  fi; \
	done; \
	if [ -n "$$pending" ]; then echo "missed at tt, on signoff/pending:$$pending"; fi; \
	if [ -n "$$failed" ]; then echo "missed a row off signoff/pending or failed at tt:$$failed"; exit 1; fi

sim: $(VENV)/installed model
	signoff sim signoff/meisink.toml $(BENCH) --corner $(CORNER)

# outside CI: every bench once at the crossings of the ranges, about 10 min on 6 cores
crossings: build
	$(PYTHON) doc/crossings.py

clean:
	rm -rf build
