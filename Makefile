# Yansa column slice. `make column` runs the main job (the whole column writing
# and reading its pattern at typical); `make test` passes the measurement
# code's tests. Sign-off is `signoff run signoff/yansa.toml` (see README).
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG = signoff/yansa.toml

.PHONY: all test column netlists wlm-table mc-1000 crossings layout layout-image read-plot docs signoff ci

all: test column

# the measurement code's tests (pytest), after the pinned packages they import
test:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

# the main job: the column at typical (0101/1010 over all sixteen rows). Like
# every target that simulates the column, it needs the drawn core's GDS first.
column: layout
	signoff sim $(CONFIG) column --corner tt

# generated netlist and decks (committed; the generator says so in each)
netlists:
	$(PYTHON) tools/gen_netlists.py

# the drawn blocks' GDS (build/layout, never committed) and their pictures in
# docs/: the sense core, and the bit cell with its mirrored 2x2 and 3x3 tiles
# and the sixteen-row array yansa_array16
layout:
	$(PYTHON_EXE) layout/yansa_sense.py
	$(PYTHON_EXE) layout/yansa_bitcell.py

layout-image:
	$(PYTHON_EXE) layout/yansa_sense.py --image
	$(PYTHON_EXE) layout/yansa_bitcell.py --image

# docs/read_ss.png: one read at ss, 85 C, with the drawn core extracted
read-plot: layout
	$(PYTHON) tools/plot_read.py

# WLm and alpha per corner from 100 samples each, on a draw disjoint from CI's
# (outside CI, about 14 minutes on 3 cores); JOBS=N limits the cores
JOBS ?= 8
wlm-table:
	$(PYTHON) tools/make_wlm_table.py -j $(JOBS)

# AWNM and conventional WNM of 1000 schematic cell samples at tt and sf, seeds
# 1-1000 (outside CI, docs/mc1000.md); 4 cores here, JOBS=N on the command line
mc-1000: JOBS = 4
mc-1000:
	$(PYTHON) tools/mc_1000.py -j $(JOBS)

# each block's shortest bench at the crossings of process, supply and
# temperature that the corners leave out (outside CI; docs/crossings.md)
CROSSINGS = ss:1.32:-40 ss:1.08:85 ff:1.08:85 ff:1.32:-40 sf:1.32:85 fs:1.32:-40
CROSSING_BENCHES = cell_margin read_timing read_self write_trip column
CORNER_POINTS = tt:1.2:27 ss:1.08:-40 ff:1.32:85 sf:1.08:-40 fs:1.08:85
CROSSING_JOBS ?= 3
crossings: layout
	mkdir -p build/crossings
	echo $(CROSSINGS) | tr ' ' '\n' | xargs -P $(CROSSING_JOBS) -I{} sh -c 'set -- $$(echo {} | tr : " "); \
	  signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner $$1 --at vdd=$$2 --at temp=$$3 --samples 0 \
	    -j 2 --out build/crossings/$$1_$$2_$$3 > build/crossings/$$1_$$2_$$3.log 2>&1 || true'
	# both read modes at the five corners too, for the split's eleven points
	echo $(CORNER_POINTS) | tr ' ' '\n' | xargs -P $(CROSSING_JOBS) -I{} sh -c 'set -- $$(echo {} | tr : " "); \
	  signoff sim $(CONFIG) read_timing read_self --corner $$1 --at vdd=$$2 --at temp=$$3 --samples 0 \
	    --out build/crossings/corner_$$1 > build/crossings/corner_$$1.txt 2>&1 || true'
	$(PYTHON) tools/crossings_table.py

# the result tables of README.md and docs/datasheet.md, from the run in docs/runs/
docs:
	$(PYTHON) tools/make_docs.py

# the whole sign-off, as CI runs it
signoff: layout
	signoff run $(CONFIG)

ci:
	.ci/run
