# ----------------------------------------------------------------------------
# Makefile : characterise, merge, test and sign off
# ----------------------------------------------------------------------------
PYTHON   ?= .venv/bin/python
CELLS    ?= cells/library.toml
CONFIG   ?= signoff/library.toml
OUT      ?= build
JOBS     ?=
RUN      ?= $(shell git describe --always --dirty 2>/dev/null || echo local)
CORNERS   = $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('$(CELLS)', 'rb'))['corners']))")
FRESH    ?=

.PHONY: all setup lib merge signoff test unit ci-lib pending bench clean

# ---- main job --------------------------------------------------------------
all: lib signoff

setup: .venv/lucap.stamp

.venv/lucap.stamp: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

lib: setup
	$(PYTHON) -m lucap characterise $(CELLS) --out $(OUT) $(if $(JOBS),--jobs $(JOBS)) --run $(RUN) $(FRESH)
	$(MAKE) merge CELLS=$(CELLS) CONFIG=$(CONFIG)

merge: setup
	for corner in $(CORNERS); do \
	    $(PYTHON) -m lucap merge $(CELLS) --corner $$corner --out $(OUT) --config $(CONFIG) \
	        --pending signoff/pending || exit 1; \
	done

signoff:
	signoff run $(CONFIG)

# ---- tests and CI sample ---------------------------------------------------
test: setup unit ci-lib
	signoff run signoff/lucap.toml
	$(MAKE) pending

unit: setup
	$(PYTHON) -m pytest -q tests

ci-lib: setup
	$(MAKE) lib CELLS=cells/ci.toml CONFIG=signoff/lucap.toml FRESH=--fresh

pending: setup
	$(PYTHON) -m lucap pending signoff/pending

# ---- benchmark -------------------------------------------------------------
bench: setup
	$(PYTHON) -m lucap bench --out $(OUT)
	$(PYTHON) -m lucap pool-bench cells/bench.toml --out $(OUT) --run $(RUN)

clean:
	rm -rf $(OUT)
