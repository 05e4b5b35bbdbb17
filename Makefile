# affixbuffer-cells: STSCL standard cells for SKY130.
#   make             install the Python deps, build every cell and its views into build/
#   make test        the whole check (what CI runs)
#   make test-quick  fast path for edits (no slow marker)
PYTHON ?= python3
STAMP  := build/.deps

.PHONY: all cells test test-quick clean
# `make` also installs the regenerated LEF and cells report into views/ and reports/;
# `make test` regenerates into build/ only and compares with the committed files
all: cells
	$(PYTHON) -m stscl.views.library --install

$(STAMP): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

cells: $(STAMP)
	$(PYTHON) -m stscl.build
	$(PYTHON) -m stscl.views.library

test: cells
	$(PYTHON) -m pytest -q -ra --durations=25

test-quick: $(STAMP)
	$(PYTHON) -m pytest -q -ra -m "not slow"

clean:
	rm -rf build

# further targets of the views/flow work
-include mk/*.mk
