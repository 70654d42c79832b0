# ----------------------------------------------------------------------
# Makefile  Main job and tests of iffy-effort
# ----------------------------------------------------------------------
PYTHON  ?= python3
CELLS     ?= tests/cases/ci_sample.txt
COMMITTED ?= tests/cases/committed.txt
CORNERS   ?= tt

.PHONY: install main test signoff coefficients

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

main: install
	$(PYTHON) -m iffy_effort fit --cells $(CELLS) --committed $(COMMITTED) --corners $(CORNERS)
	$(PYTHON) -m iffy_effort emit-lib --corner tt -o build/

test: install
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/iffy_effort.toml

coefficients: install
	$(PYTHON) -m iffy_effort coefficients --cells $(COMMITTED) --corners $(CORNERS)
