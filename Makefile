# Yansa column slice. `make column` runs the main job (the whole column writing
# and reading its pattern at typical); `make test` passes the measurement
# code's tests. Sign-off is `signoff run signoff/yansa.toml` (see README).
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG = signoff/yansa.toml

.PHONY: all test column netlists wlm-table layout layout-image signoff ci

all: test column

# the measurement code's tests (pytest)
test:
	$(PYTHON) -m pytest -q tests

# the main job: the column at typical (0101/1010 over all sixteen rows)
column:
	signoff sim $(CONFIG) column --corner tt

# generated netlist and decks (committed; the generator says so in each)
netlists:
	$(PYTHON) tools/gen_netlists.py

# the sense core's GDS (build/layout, never committed) and its picture in docs/
layout:
	$(PYTHON_EXE) layout/yansa_sense.py

layout-image:
	$(PYTHON_EXE) layout/yansa_sense.py --image

# WLm and alpha per corner from 100 samples each (outside CI, about 15 minutes)
wlm-table:
	$(PYTHON) tools/make_wlm_table.py

# the whole sign-off, as CI runs it
signoff: layout
	signoff run $(CONFIG)

ci:
	.ci/run
