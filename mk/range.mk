# Operating range (issue 12): benches on the extracted cells and bias cell over the grid of
# stscl/tech/oppoint.py (5 corners x VDD x temperature x IREF), Monte-Carlo (*_mm models),
# power-up, VDD step and ripple; see stscl/characterize/rangerun.py.
#   make range            all of them on RANGE_WORKERS ngspice workers -> reports/operating_range.md,
#                         build/range/*.png, build/range/unmet_rows.md (rows for reports/unmet.md)
#   make range-report     re-write the report from build/range/results.json
#   make range-expect     the CI subset -> tests/cases/range_expect.json (which points pass)
#   make range-unmet      replace the operating-range rows of reports/unmet.md by the last run's
RANGE_WORKERS ?= 2
RANGE_MC ?= 200

.PHONY: range range-report range-expect range-unmet
range: $(STAMP)
	$(PYTHON) -m stscl.characterize.rangerun --workers $(RANGE_WORKERS) --mc-samples $(RANGE_MC)

range-report: $(STAMP)
	$(PYTHON) -m stscl.characterize.rangerun --report-only

range-expect: $(STAMP)
	$(PYTHON) -m stscl.characterize.rangerun --expect --workers $(RANGE_WORKERS)

range-unmet: $(STAMP)
	$(PYTHON) -m stscl.characterize.rangerun --install-unmet
