# affixbuffer-cells: STSCL standard cells for SKY130.
#   make             check the tools (stscl/verify/prereq.py), install the Python deps into
#                    build/venv, build every cell and its views into build/
#   make test        the whole check (what CI runs)
#   make test-quick  fast path for edits (no slow marker)
# The machine's python3 only makes build/venv and runs the tool check; every target runs the
# project's own Python in build/venv, where `pip install -e` puts this checkout (never into
# the machine's interpreter, where a second checkout would re-point `import stscl` at itself).
PYTHON3 ?= python3
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
STAMP   := $(VENV)/.deps

.PHONY: all cells test test-quick clean prereq
# `make` also installs the regenerated LEF and cells report into views/ and reports/;
# `make test` regenerates into build/ only and compares with the committed files
all: cells
	$(PYTHON) -m stscl.views.library --install

# every tool and variable of the build and the tests, before any work (apt-get installs what
# Debian packages and is missing; anything else: one line, exit status 2)
prereq:
	@$(PYTHON3) -m stscl.verify.prereq

$(PYTHON): | prereq
	$(PYTHON3) -m venv $(VENV)

$(STAMP): pyproject.toml | prereq $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

cells: $(STAMP)
	$(PYTHON) -m stscl.build
	$(PYTHON) -m stscl.views.library

# the cells and the library array rebuilt, then the tests in two pytest sessions side by side,
# and one summary line per stage (stscl/testrun.py)
test: $(STAMP)
	$(PYTHON) -m stscl.testrun

test-quick: $(STAMP)
	$(PYTHON) -m pytest -q -ra -m "not slow"

clean:
	rm -rf build

# further targets of the views/flow work
-include mk/*.mk
