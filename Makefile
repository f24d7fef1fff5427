# Yansa column slice. `make column` runs the main job (the whole column writing
# and reading its pattern at typical); `make test` passes the measurement
# code's tests. Sign-off is `signoff run signoff/yansa.toml` (see README).
PYTHON ?= python3
CONFIG = signoff/yansa.toml

.PHONY: all test column netlists wlm-table signoff ci

all: test column

# the measurement code's tests (pytest), after the pinned packages they import
test:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

# the main job: the column at typical (0101/1010 over all sixteen rows)
column:
	signoff sim $(CONFIG) column --corner tt

# generated netlist and decks (committed; the generator says so in each)
netlists:
	$(PYTHON) tools/gen_netlists.py

# WLm and alpha per corner from 100 samples each, on a draw disjoint from CI's
# (outside CI, about 14 minutes on 3 cores); JOBS=N limits the cores
JOBS ?= 8
wlm-table:
	$(PYTHON) tools/make_wlm_table.py -j $(JOBS)

# the whole sign-off, as CI runs it
signoff:
	signoff run $(CONFIG)

ci:
	.ci/run
