# ----------------------------------------------------------------------
# Makefile  Main job and tests of iffy-effort
# ----------------------------------------------------------------------
PYTHON  ?= python3
CELLS   ?= tests/cases/ci_sample.txt
CORNERS ?= tt

.PHONY: install main test signoff

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

main: install
	$(PYTHON) -m iffy_effort fit --cells $(CELLS) --corners $(CORNERS)
	$(PYTHON) -m iffy_effort emit-lib --corner tt -o build/

test: install
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/iffy_effort.toml
