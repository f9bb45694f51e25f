# ----------------------------------------------------------------------------
# Makefile : characterise, prove, merge, test and sign off
# ----------------------------------------------------------------------------
PYTHON   ?= .venv/bin/python
CELLS    ?= cells/library.toml
CONFIG   ?= signoff/library.toml
SIGNOFF  ?= build/signoff/library
OUT      ?= build
JOBS     ?=
RUN      ?= $(shell git describe --always --dirty 2>/dev/null || echo local)
CORNERS   = $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('$(CELLS)', 'rb'))['corners']))")
NAMES     = $(shell $(PYTHON) -c "from lucap.kit import read_cell_list, full_name; cells = read_cell_list('$(CELLS)'); print(' '.join(full_name(cells.library, short) for short in cells.cells))")
FRESH    ?=
CHARACTERISE = $(PYTHON) -m lucap characterise $(CELLS) --out $(OUT) $(if $(JOBS),--jobs $(JOBS)) --run $(RUN) $(FRESH)

.PHONY: all setup lib characterise prove merge map compare signoff test unit ci-lib pending bench clean

# ---- main job --------------------------------------------------------------
all: lib signoff compare

setup: .venv/lucap.stamp

.venv/lucap.stamp: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# A cell that fails (exit 1) has a failure marker and no Liberty file, and is left to the merge, which
# leaves it out and demands its pending row; any other code stops make.
lib: setup
	$(CHARACTERISE) || [ $$? -eq 1 ]
	$(MAKE) prove CELLS=$(CELLS)
	$(MAKE) merge CELLS=$(CELLS) CONFIG=$(CONFIG)
	$(MAKE) map CELLS=$(CELLS)

characterise: setup
	$(CHARACTERISE)

# A cell with a failure marker has no Liberty file of this run, so it is left to the merge. A proof
# exit of 1 (a missed point) goes on to the merge, which leaves the cell out; any other code stops make.
prove: setup
	libs=""; \
	for corner in $(CORNERS); do \
	    for name in $(NAMES); do \
	        cell=$(OUT)/cells/$$corner/$$name; \
	        if [ -f $$cell.lib ] && [ ! -f $$cell.failed ]; then libs="$$libs $$cell.lib"; fi; \
	    done; \
	done; \
	if [ -z "$$libs" ]; then echo "make prove: no cell of $(CELLS) is written under $(OUT)/cells" >&2; exit 2; fi; \
	$(PYTHON) -m proof $$libs --out $(OUT)/proof $(if $(JOBS),--jobs $(JOBS)) || [ $$? -eq 1 ]

merge: setup
	for corner in $(CORNERS); do \
	    $(PYTHON) -m lucap merge $(CELLS) --corner $$corner --out $(OUT) --config $(CONFIG) \
	        --pending signoff/pending || exit 1; \
	done

# Yosys maps the adder and the multiplexer onto every corner's merged library, and OpenSTA times them.
map: setup
	$(PYTHON) -m checks map $(CELLS) --out $(OUT) --run $(RUN)

# Pin capacitance against the kit, and the error histograms, which read signoff's reference tables.
compare: setup
	$(PYTHON) -m checks compare $(CELLS) --out $(OUT) --signoff $(SIGNOFF) --run $(RUN)

signoff:
	signoff run $(CONFIG)

# ---- tests and CI sample ---------------------------------------------------
test: setup unit ci-lib
	signoff run signoff/lucap.toml
	$(MAKE) compare CELLS=cells/ci.toml SIGNOFF=build/signoff/lucap
	$(MAKE) pending

unit: setup
	$(PYTHON) -m pytest -q tests

ci-lib: setup
	$(MAKE) lib CELLS=cells/ci.toml CONFIG=signoff/lucap.toml FRESH=--fresh

pending: setup
	$(PYTHON) -m lucap pending signoff/pending

# ---- benchmark -------------------------------------------------------------
bench: setup
	$(PYTHON) -m lucap study engine --out $(OUT)
	$(PYTHON) -m lucap study pool cells/bench.toml --out $(OUT) --run $(RUN)

clean:
	rm -rf $(OUT)
