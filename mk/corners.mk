# Liberty corners (the request's next release: 1 nA, 0.7 / 1.8 V, temperature): stscl/characterize/corners.py.
#   make corners          every corner file of its POINTS (supply, temperature, process, 1 nA) into
#                         views/lib/, then reports/corners.md; CORNERS_JOBS cores, 2 ngspice workers a file
#   make corners-report   reports/corners.md from the committed files
#   make corners-unmet    print the reports/unmet.md rows of the failing corners
CORNERS_JOBS ?= $(shell nproc)

.PHONY: corners corners-report corners-unmet
corners: cells
	$(PYTHON) -m stscl.characterize.corners --jobs $(CORNERS_JOBS)

corners-report: $(STAMP)
	$(PYTHON) -m stscl.characterize.corners --report-only

corners-unmet: $(STAMP)
	$(PYTHON) -c "from stscl.characterize import corners; print('\n'.join(corners.unmet_rows()))"
