# ----------------------------------------------------------------------
# Makefile  Main job and tests of iffy-effort
# ----------------------------------------------------------------------
PYTHON  ?= python3
CELLS     ?= tests/cases/ci_sample.txt
COMMITTED ?= tests/cases/committed.txt
# at ss and ff inv_1 (tau) and lpflow_clkinvkapwr_2 are fitted afresh; the other cells come from their committed fits
CORNER_CELLS     ?= tests/cases/ci_corners.txt
CORNER_COMMITTED ?= tests/cases/committed_corners.txt
CORNERS   ?= tt,ss,ff

.PHONY: install main test signoff medians coefficients

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

main: install
	$(PYTHON) -m iffy_effort fit --cells $(CELLS) --committed $(COMMITTED) --corners tt
	$(PYTHON) -m iffy_effort fit --cells $(CORNER_CELLS) --committed $(CORNER_COMMITTED) --corners ss,ff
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

coefficients: install
	$(PYTHON) -m iffy_effort coefficients --cells $(COMMITTED) --corners tt
	$(PYTHON) -m iffy_effort coefficients --cells $(CORNER_COMMITTED) --corners ss,ff
