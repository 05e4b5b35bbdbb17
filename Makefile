# affixbuffer-cells: STSCL standard cells for SKY130.
#   make             install the Python deps, build every cell and its views into build/
#   make test        the whole check (what CI runs)
#   make test-quick  fast path for edits (no slow marker)
PYTHON ?= python3
STAMP  := build/.deps

.PHONY: all cells test test-quick clean
all: cells

$(STAMP): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

cells: $(STAMP)
	$(PYTHON) -m stscl.build
	$(PYTHON) -m stscl.library

test: cells
	$(PYTHON) -m pytest -q -ra

test-quick: $(STAMP)
	$(PYTHON) -m pytest -q -ra -m "not slow"

clean:
	rm -rf build

# further targets of the views/flow work
-include mk/*.mk
