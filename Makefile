# ----------------------------------------------------------------------
# Makefile  Main job and tests of iffy-effort
# ----------------------------------------------------------------------
PYTHON  ?= python3
CELLS     ?= tests/cases/ci_sample.txt
COMMITTED ?= tests/cases/committed.txt
CORNERS   ?= tt,ss,ff
BENCH_JOBS ?= 5

.PHONY: install main test signoff medians histograms coefficients bench

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

main: install
	$(PYTHON) -m iffy_effort fit --cells $(CELLS) --committed $(COMMITTED) --corners $(CORNERS)
	for corner in $$(echo $(CORNERS) | tr , ' '); do \
	    $(PYTHON) -m iffy_effort emit-lib --corner $$corner -o build/ || exit 1; \
	done

test: install
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/iffy_effort.toml

# kit median of every written corner: a measurement, judged against signoff/pending by iffy-effort medians
medians:
	signoff run signoff/iffy_effort_corners.toml --only reference; status=$$?; \
	    if [ $$status -gt 1 ]; then echo "signoff stopped with status $$status"; exit 1; fi
	$(PYTHON) -m iffy_effort medians --corners $(CORNERS)

# error histograms of every corner, after make medians and the sign-off's held-out and whole-chain rows
histograms:
	$(PYTHON) -m iffy_effort histograms --corners $(CORNERS)

coefficients: install
	$(PYTHON) -m iffy_effort coefficients --cells $(COMMITTED) --corners $(CORNERS)

# full fit of the eight cells from an empty cache, then the same decks bare: a benchmark, not a test
bench: install
	$(PYTHON) tools/bench.py run --jobs $(BENCH_JOBS) --build build/bench --record build/bench.json
	$(PYTHON) tools/bench.py report reports/bench/*.json build/bench.json --checks build/bench -o reports/bench.md
